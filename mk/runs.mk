# Long runs outside CI

CROSSINGS := ss_hot_res_bcs,ff_lowv_hot,ss_cold_res_bcs,ff_res_wcs,sf,fs

.PHONY: crossings

# loop gain, margin and block design point at the crossings
crossings: cells
	signoff sim -j 4 signoff/extra/crossings.toml dc_gain loop $(BLOCKS) --corner $(CROSSINGS) --out build/signoff/crossings

