* buffer block fixture, inn and out free, code 0
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include spice/gf_trim_delay.spice
.include spice/gf_buffer.spice

xdut inp inn out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss gf_buffer

* trim code 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vhalf half 0 0
