* loop block fixture
.include spice/gf_sum_network.spice
.include spice/gf_chain.spice
.include spice/gf_output_stage.spice
.include spice/gf_cm_extractor.spice

* The network's cmp and the extractor's output are separate pins, so a bench
* can hold the network's cmp from a source or close the CM loop by joining them.
.subckt loop_block inp inn cmp cmx out vdd vss
xnet inp inn cmp xp xn vss gf_sum_network
xchp xp p pb vdd vss gf_chain
xchn xn n nb vdd vss gf_chain
xout p pb n nb out vdd vss gf_output_stage
xcm p pb n nb cmx vdd vss gf_cm_extractor

* wire loads as in gf_buffer
cwxp xp vss 5f
cwxn xn vss 5f
cwp p vss 3f
cwpb pb vss 3f
cwn n vss 3f
cwnb nb vss 3f
cwout out vss 20f
cwcmp cmp vss 10f
.ends
