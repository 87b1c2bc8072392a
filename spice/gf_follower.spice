* gf_follower
.subckt gf_follower inp out cal trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ rst_n cal_done trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* buffer
xbuf inp inn out cmp clk trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss gf_buffer

* calibration logic
xlogic clk rst_n cal trim_load trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 sense
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half fb_en short_en az sense_en cal_done vdd vss gf_cal

* local complements
xfbb fb_en fb_en_b vdd vss gf_inv
xshortb short_en short_en_b vdd vss gf_inv

* feedback and input short
xfb out inn fb_en fb_en_b vdd vss gf_cal_switch
xshort inp inn short_en short_en_b vdd vss gf_cal_switch

* network leg copy, out to cmp
* Switch it at the cmp end, so the leg's body capacitance stays on out (under 0.1 pF
* against 38.4 pF) and C_cmp, which sets the slope of xp, is unchanged outside decisions.
* Four of the leg's five segments, 4R/5: the search then leaves out above inp by
* (inp - V_T)/(4 R Gm), which is the 10 kOhm source's drop Rs (inp - V_T)/R where
* Gm = 1/(4 Rs) = 25 uS (branch Gm 22, 31 and 42 uS at slow_cold, tt and fast_hot).
xl1 out l1 vss rhigh w=0.5u l=169.16u
xl2 l1 l2 vss rhigh w=0.5u l=169.16u
xl3 l2 l3 vss rhigh w=0.5u l=169.16u
xl4 l3 leg vss rhigh w=0.5u l=169.16u
xleg leg cmp short_en short_en_b vdd vss gf_cal_switch

* sense
xsense out az sense_en sense vdd vss gf_cal_sense

* wire loads
cwinn inn vss 10f
cwcmp cmp vss 5f
cwleg leg vss 2f
cwclk clk vss 5f
cwsense sense vss 5f
cwfb fb_en vss 3f
cwfbb fb_en_b vss 3f
cwshort short_en vss 5f
cwshortb short_en_b vss 5f
cwaz az vss 3f
cwsen sense_en vss 3f
.ends
