* buffer follower fixture with the code pins free
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include spice/gf_trim_delay.spice
.include spice/gf_buffer.spice

* The buffer sits in a wrapper under the name it has in gf_follower, so the
* benches probe the same nets in both fixtures.
.subckt follower_core inp out trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss
xbuf inp out out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss gf_buffer
.ends

* supply ramp
vdd vdd 0 pwl(0 0 {supply_ramp} {vdd})
vss vss 0 0

* source impedance and load
rsrc src inp 10k
xdut inp out trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss follower_core
cload out 0 20p
