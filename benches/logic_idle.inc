* gf_cal at its reset levels
* With cal low the sequencer only holds its reset state, so the follow deck and the loop tones hold
* its outputs through 1 kOhm to the rails instead of running it through d_cosim. The A devices of
* the bridges would cut trtol from 7 to 1 for the whole run and cost about a third more CPU time,
* and xtrtol=7 with them stopped the follow deck at fast_hot with "timestep too small". The offset
* samples keep gf_cal, because one of them stopped at trtol 7 without it.
.subckt gf_cal clk rst_n cal trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sense
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half fb_en short_en az sense_en cal_done vdd vss
rtrim6 trim6 vss 1k
rtrim5 trim5 vss 1k
rtrim4 trim4 vss 1k
rtrim3 trim3 vss 1k
rtrim2 trim2 vss 1k
rtrim1 trim1 vss 1k
rtrim0 trim0 vss 1k
rhalf half vss 1k
rfb fb_en vdd 1k
rshort short_en vss 1k
raz az vss 1k
rsense sense_en vss 1k
rdone cal_done vss 1k
.ends
