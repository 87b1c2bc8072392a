* follower controls for a code loaded at reset
* The code is the parameter code (-63 to 63) that the rows set, loaded through
* trim_load while reset holds through the supply ramp.
vrst rst_n 0 pwl(0 0 {supply_ramp} 0 {supply_ramp + 1e-7} {vdd})
vcal cal 0 0
vtrim_load trim_load 0 {vdd}
vtrim_in6 trim_in6 0 {code < 0 ? vdd : 0}
vtrim_in5 trim_in5 0 {vdd * (floor(abs(code) / 32) - 2 * floor(abs(code) / 64))}
vtrim_in4 trim_in4 0 {vdd * (floor(abs(code) / 16) - 2 * floor(abs(code) / 32))}
vtrim_in3 trim_in3 0 {vdd * (floor(abs(code) / 8) - 2 * floor(abs(code) / 16))}
vtrim_in2 trim_in2 0 {vdd * (floor(abs(code) / 4) - 2 * floor(abs(code) / 8))}
vtrim_in1 trim_in1 0 {vdd * (floor(abs(code) / 2) - 2 * floor(abs(code) / 4))}
vtrim_in0 trim_in0 0 {vdd * (abs(code) - 2 * floor(abs(code) / 2))}
