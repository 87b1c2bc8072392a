* gf_cal
.subckt gf_cal clk rst_n cal trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sense
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half fb_en short_en az sense_en cal_done vdd vss

* The Icarus image sees its inputs, then its outputs, in the order of the
* module's ports, and each vector MSB first.
aclk [%vd(clk vss) %vd(rst_n vss) %vd(cal vss) %vd(trim_load vss)
+ %vd(trim_in6 vss) %vd(trim_in5 vss) %vd(trim_in4 vss) %vd(trim_in3 vss) %vd(trim_in2 vss) %vd(trim_in1 vss) %vd(trim_in0 vss)
+ %vd(sense vss) %vd(kick vss)]
+ [clk_d rst_n_d cal_d trim_load_d trim_in6_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d sense_d kick_d]
+ gf_cal_in

* Kick the reset at start
* The Icarus shim sets every input to 0 before the Verilog processes start,
* so a rst_n held low from t = 0 gives no falling edge and the registers
* stay unknown. rst_n is therefore held high for the first nanosecond.
vkick kick vss pwl(0 {vdd} 1n {vdd} 1.1n 0)
areset [rst_n_d kick_d] rst_kick_d gf_cal_or

alogic [clk_d rst_kick_d cal_d trim_load_d trim_in6_d trim_in5_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d sense_d]
+ [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d fb_en_d short_en_d az_d sense_en_d cal_done_d]
+ gf_cal_logic

aout [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d fb_en_d short_en_d az_d sense_en_d cal_done_d]
+ [%vd(trim6 vss) %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(half vss) %vd(fb_en vss) %vd(short_en vss) %vd(az vss) %vd(sense_en vss) %vd(cal_done vss)]
+ gf_cal_out

* One threshold at mid-supply leaves no unknown band, so a slow edge of
* sense is read as 0 or 1 as a flop would resolve it, never as x. The 100 ps
* delays and edges stand for the standard cells' own, where the 1 ns
* defaults would add to every path.
.model gf_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model gf_cal_or d_or rise_delay=100p fall_delay=100p
.model gf_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model gf_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gf_cal.vvp"]
.ends
