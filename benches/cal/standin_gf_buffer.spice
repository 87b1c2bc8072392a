* gf_buffer stand-in with the calibration ports
* The trim is ignored. It goes once the trim delays land in spice/gf_buffer.spice.
.subckt gf_buffer inp inn out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss
* input offset for the decision runs, in series with the network's inp leg
voffset inpx inp {offset}
xnet inpx inn cmp xp xn vss gf_sum_network
xchp xp p pb vdd vss gf_chain
xchn xn n nb vdd vss gf_chain
xout p pb n nb out vdd vss gf_output_stage
xcm p pb n nb cmp vdd vss gf_cm_extractor

* calibration clock from chain p, with a dummy on chain n
xclk p clk vdd vss gf_inv
xclkd n clk_dummy vdd vss gf_inv

* wire loads
cwxp xp vss 5f
cwxn xn vss 5f
cwp p vss 3f
cwpb pb vss 3f
cwn n vss 3f
cwnb nb vss 3f
cwout out vss 20f
cwcmp cmp vss 10f
.ends
