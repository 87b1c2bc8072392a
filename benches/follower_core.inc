* follower fixture without the trim code
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include spice/gf_trim_delay.spice
.include spice/gf_buffer.spice

* supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0

* source impedance and load
rsrc src inp 10k
xdut inp out out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss gf_buffer
cload out 0 20p
