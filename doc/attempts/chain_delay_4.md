# chain_delay, attempt 4: twice the current units with twice the plates

Change: each starved stage of the trim delay with six current units instead of three (six 0.15 um fingers a level and six rhigh), and the plates scaled by 1.96 so that the LSB in time stays (half, LSB and eight-LSB plates of 1.86, 2.65 and 7.59 um), on top of the circuit of attempt 3. The slow node's wiring and the bottom plates' lines then weigh half as much against the current.

Runs:
- The step deck of the `delay` bench at slow_cold on a copy of the extracted netlist of c522e59 with attempt 3 and this change patched in (the stack devices repeated, the bank plates scaled), timed as in attempt 3.
- `make layout` with `starve_fingers 6`, `starve_res_n 6` and the three plate sides in `layout/gf_buffer.tcl`, with attempt 3's circuit and two gf_inv at each output.

Figures:
- t_d 99.10 ns at slow_cold on the falling edge (93.73 ns rising) in the patched netlist, about 99.7 ns by the bench's measure. With three times the units and plates, 97.55 ns.
- The layout script draws a block of 208.96 um x 205.89 um (43,023 um2) instead of 160.20 um x 200.76 um (32,162 um2). Row LP grows from 75 um to 119 um, because each stage gains nine stack columns, row LN is shifted by the wider plate groups, and the strip of the four wider groups no longer fits under the block.

Not kept. The patched netlist meets the row by 0.3 ns only, before the wiring of larger plates and longer rows is counted. The floorplan has no room for it: the plates alone would add about 1,000 um2 of MIM, while the trim delay (2,850 um2) and the cells of gf_cal (2,467 um2 from Yosys with the kit's typical library, before placement) already take 5,317 um2 of the calibration's 6,000 um2.
