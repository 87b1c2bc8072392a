* gf_buffer
.subckt gf_buffer inp inn out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss
xnet inp inn cmp xp xn vss gf_sum_network
xchp xp p pb vdd vss gf_chain
xchn xn n nb vdd vss gf_chain
xtd p pb n nb pd pbd nd nbd trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss gf_trim_delay
xout pd pbd nd nbd out vdd vss gf_output_stage
xcm p pb n nb cmp vdd vss gf_cm_extractor

* calibration clock from chain p, and the same load on chain n
xck1 p ckb vdd vss gf_inv
xck2 ckb clk vdd vss gf_inv
xdm1 n dmb vdd vss gf_inv
xdm2 dmb dm vdd vss gf_inv

* wire loads
cwxp xp vss 5f
cwxn xn vss 5f
cwp p vss 3f
cwpb pb vss 3f
cwn n vss 3f
cwnb nb vss 3f
cwpd pd vss 3f
cwpbd pbd vss 3f
cwnd nd vss 3f
cwnbd nbd vss 3f
cwckb ckb vss 1f
cwclk clk vss 10f
cwdmb dmb vss 1f
cwdm dm vss 10f
cwout out vss 20f
cwcmp cmp vss 10f
.ends
