# gf_buffer layout

The whole buffer is drawn as one flat cell by `gf_buffer.tcl`, a Magic script that places the kit's device generators by coordinates and wires them with a few procedures. The MIM capacitors cover the whole block, and the circuit sits under them on Metal1 to Metal4, with Metal5 as the common bottom plate on `vss`. The plates of the trim delay need MIM of their own, so they stand in a strip under the block's bottom edge.

![layout](../doc/layout.png)

## Floorplan

The summing network fills the left edge. Its twenty rhigh segments (0.5 um x 169.16 um) stand in one line with a dummy at each end, in the common-centroid order `res_order`, and the leg ends are linked on metal2 tracks above and below the line. The `vss` track between the `xn` and `xp` tracks shields them from each other.

A bus of vertical wires separates the network from the rows. It holds the `vss` and `vdd` straps on metal2 and the nets between rows on metal4. `xp` and `xn` stay on metal2 from the network down to the logic row.

Each row has nMOS over a `vss` rail with a substrate tie, a gap of metal3 tracks, and pMOS under a `vdd` rail with an N-well tap. From the top:

| row | contents |
|---|---|
| logic | chain P, the input pair (ABBA with a dummy at each end, its long fingers turned upright), chain N, mirrored about the pair's axis |
| decoder | the four NOR2, centred under the pair's axis |
| tri0 and on | the tri-state units, three to a row, CM extractor units first, with their rhigh resistors above the `vdd` rail |
| LN | trim delay line n and the dummy clock buffer, with the starved stages' resistors above the `vdd` rail |
| LP | trim delay line p and the clock buffer |
| SW | the sign inverter and the 28 bank switches, each under its plate's line |

In the logic row, `xp` and `xn` run between `vss` shield tracks, and both tracks span the same length. The chain outputs drop to the decoder row on metal4 wires about the axis: `p` and `n` stand symmetrically, while `pb` and `nb`, which switch together, stand 6.6 um apart at -2.0 and +4.6 um, clear of the tri-state resistor drops.

C_cmp is one MIM over the network, and C_out is cut into columns of the block height, because one MIM may not exceed 5625 um2 (MIM.g). LVS compares the total plate area of each net, so the columns need not match the schematic's units. The plates of C_out share one TopMetal1 sheet. Each net reaches the circuit through a Metal5 island at the top edge, over the one column that ends below it. The islands sit at the top, so that the bottom edge stays free for the lines down to the trim strip.

## Trim delay

The three trim rows stand on the block's floor, under the tri-state rows, and the strip of plates lies under the bottom edge. Both delay lines are drawn by one procedure, so rows LP and LN hold the same columns in the same order. Row LN is shifted to the right, so that each slow node meets its tap at the same offset in both lines.

A starved stage is one column for its pMOS and switch nMOS, then nine turned fingers of the long stack. The stack's inner nodes `t` and `t2` are joined by Metal1 straps under the fingers, so only `t1` and `sn` need tracks. The stack's gates run up to the `vdd` rail in the column gaps. The three resistors from `sn` to `vss` stand above the `vdd` rail like those of the tri-state units, in columns that keep clear of every metal4 line passing the row. Each mux device has a column of its own, because both its contacts carry signals.

The strip holds four groups of plates, one for each slow node, in the order `lp_a lp_b ln_a ln_b` from the left. Line n's groups are mirrored. A group has three rows of Metal5 islands, one island for each bit's bottom plate: the small plates next to the block, then two rows of large plates. Each group's top plates share one TopMetal1 sheet, which reaches its slow node through a tap island and a metal4 line. Each bit's island takes a metal4 line straight up to its switch, whose drain stands under the line where the row leaves room, and the bottom plates take the switch row's lowest tracks.

The chain outputs `p pb n nb` continue on their metal4 lines from the decoder row down to the trim rows, and the delayed outputs `pd pbd nd nbd` come back beside them, 2.4 um from `p` (`n`) and 1.6 um from each other, since at 0.8 um `pd` and `pbd` coupled 15 fF and slowed the edges that the decoder sees. The lines of chain p reach down to row LP, and those of chain n are stretched to the same length. In the same way, line p's taps reach up as far as line n's. The offsets of these lines from the axis keep clear of the tri-state resistors and of the taps, and the script stops with an error when one of them would meet a resistor's drop or a tap.

## Building

You build the GDS and the LVS schematic with `make layout`, and the picture with `make layout-plot`:

| file | contents |
|---|---|
| `build/layout/gf_buffer.gds` | the flat cell, with nSD and EXTBlock added over every rhigh by `rhigh_layers.py` |
| `build/layout/magic.log` | Magic's log, with the row positions, block size and area |
| `build/lvs/gf_buffer.spice` | the hand-written levels and the leaf cells, without the `cw` wire loads |
| `doc/layout.png` | the picture above |

You check the layout with signoff:

```
signoff run signoff/gf_buffer.toml --only drc,lvs
signoff extract signoff/gf_buffer.toml gf_buffer
```

## Changing the design

Device sizes, unit counts and capacitor sizes are variables at the top of `gf_buffer.tcl`. The input pair is given per finger (`in_n_w`, `in_p_w`) with `in_fingers` fingers per device. The trim delay's sizes follow them: the mux and starved-stage devices, the stack finger (`starve_stack`) with `starve_fingers` fingers per level, the resistor length and count, the switch, and the three plate sides. The rows, tracks, MIM columns and plate groups follow from these values, so a resize needs only the new numbers. Each NOR2 of the decoder row is one line that names its two inputs and its output.

The script labels the ports `inp`, `inn`, `out`, `cmp`, `clk`, `trim6` to `trim0`, `half`, `vdd` and `vss`, and also the inner nets `xp`, `xn`, `pd`, `pbd`, `nd`, `nbd` and `xout_xu1_upb`, so that benches can probe them. The trim inputs are labelled on their tracks in row SW and `clk` on its track in row LP. The last one is the pull-up gate of the first output unit on Metal3. LVS cannot tell the two output units apart, so without the label neither gate net would keep a schematic name in the extracted netlist.

## Area and extraction

The network's 170 um segments set the block's height, and the MIM plates set its width once they need more than the circuit's 120 um. The Metal5 enclosures, the MIM and TopMetal1 spaces and the islands add about 1,200 um2 to the plate area. The trim strip adds 17.79 um to the height, and the cell grew from 160.20 um x 182.97 um (29,312 um2) to 160.20 um x 200.76 um (32,162 um2).

Magic extracts every rhigh body as a node of its own, with about 20 fF to `vss` for a 169 um segment and small couplings to its neighbours, and no device connects it. These nodes float in the extracted netlist. Note that ngspice stopped with "Timestep too small" at node `inp` in some follower runs on that netlist, and that removing a single small coupling capacitor on `inp` let the same run finish.

The trim delay's slow nodes carry 30 to 34 fF of extracted wiring, mostly the group's TopMetal1 sheet, the tap line and the tracks under the `vss` sheet, and each bank's bottom plates 4 to 12 fF, which a plate sees in series while its switch is off. Line p's taps are stretched to the length of line n's, which end one row higher. The design notes give the delays that follow from these loads.
