# gf_buffer layout

The whole buffer is drawn as one flat cell by `gf_buffer.tcl`, a Magic script that places the kit's device generators by coordinates and wires them with a few procedures. The MIM capacitors cover the whole block, and the circuit sits under them on Metal1 to Metal4, with Metal5 as the common bottom plate on `vss`.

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

In the logic row, `xp` and `xn` run between `vss` shield tracks, and both tracks span the same length. The chain outputs drop to the decoder row on metal4 wires placed symmetrically about the axis.

C_cmp is one MIM over the network, and C_out is cut into columns of the block height, because one MIM may not exceed 5625 um2 (MIM.g). LVS compares the total plate area of each net, so the columns need not match the schematic's units. The plates of C_out share one TopMetal1 sheet. Each net reaches the circuit through a Metal5 island at the bottom edge, under the one column that starts above it.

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

Device sizes, unit counts and capacitor sizes are variables at the top of `gf_buffer.tcl`. The input pair is given per finger (`in_n_w`, `in_p_w`) with `in_fingers` fingers per device. The rows, tracks and MIM columns follow from these values, so a resize needs only the new numbers. Each NOR2 of the decoder row is one line that names its two inputs and its output.

The script labels the ports `inp`, `inn`, `out`, `vdd` and `vss`, and also the inner nets `xp`, `xn`, `cmp` and `xout_xu1_upb`, so that benches can probe them. The last one is the pull-up gate of the first output unit on Metal3. LVS cannot tell the two output units apart, so without the label neither gate net would keep a schematic name in the extracted netlist.

## Area and extraction

The network's 170 um segments set the block's height, and the MIM plates set its width once they need more than the circuit's 120 um. The Metal5 enclosures, the MIM and TopMetal1 spaces and the islands add about 1,200 um2 to the plate area.

Magic extracts every rhigh body as a node of its own, with about 20 fF to `vss` for a 169 um segment and small couplings to its neighbours, and no device connects it. These nodes float in the extracted netlist. Note that ngspice stopped with "Timestep too small" at node `inp` in some follower runs on that netlist, and that removing a single small coupling capacitor on `inp` let the same run finish.
