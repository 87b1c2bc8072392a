* buffer block fixture, inn and out free, code 0
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include spice/gf_trim_delay.spice
.include spice/gf_buffer.spice

xdut inp inn out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss gf_buffer

.include benches/code_zero.inc
