* follower fixture
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_trim_delay.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include spice/gf_buffer.spice
.include spice/gf_cal_sense.spice
.include spice/gf_follower.spice

* supply ramp, its length set by the bench
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vss vss 0 0

* source impedance and load
rsrc src inp 10k
xdut inp out cal trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 rst_n cal_done
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss gf_follower
cload out 0 20p

