* follower controls at rest
* Reset holds through the supply ramp, so the loop is closed and the code is 0
vrst rst_n 0 pwl(0 0 {supply_ramp} 0 {supply_ramp + 1e-7} {vdd})
vcal cal 0 0
vtrim_load trim_load 0 0
vtrim_in6 trim_in6 0 0
vtrim_in5 trim_in5 0 0
vtrim_in4 trim_in4 0 0
vtrim_in3 trim_in3 0 0
vtrim_in2 trim_in2 0 0
vtrim_in1 trim_in1 0 0
vtrim_in0 trim_in0 0 0
