* gf_cal through d_cosim
.include spice/gf_cal.spice
