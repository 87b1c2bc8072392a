* buffer block fixture, inn and out free, code 0
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice
.include spice/gf_buffer.spice

xdut inp inn out cmp clk vss vss vss vss vss vss vss vss vdd vss gf_buffer
