* gf_buffer
.subckt gf_buffer inp inn out vdd vss
xnet inp inn cmp xp xn vss gf_sum_network
xchp xp p pb vdd vss gf_chain
xchn xn n nb vdd vss gf_chain
xout p pb n nb out vdd vss gf_output_stage
xcm p pb n nb cmp vdd vss gf_cm_extractor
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
