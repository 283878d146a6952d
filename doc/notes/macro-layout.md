# Macro layout

## Floorplan

`layout/virma.tcl` draws the cell `virma`, 531.05 by 186.18 um (98,871 um2), from the GDS of the five drawn leaves, the stock flow's routed GDS of `virma_search` and the kit's standard cells. `make layout` builds it as `build/layout/virma.gds`. From left to right:

| Column | x (um) | Contents, bottom to top |
|---|---|---|
| DAC | 0 to 174 | `virma_dac`, mirrored so that its spine faces the bias leaf; above it the logic strip in a vss-tied p-tap ring, and the five code buffers |
| bias | 176 to 285 | `virma_bias`; the bias tracks between the leaves; the power-down leaf's left part |
| comparator | 285 to 305 | `virma_comparator`, turned a quarter so that its inputs face the core, with the cmp inverter above it; the power-down leaf's right part at the top |
| core | 305 to 531 | `virma_core`, mirrored so that its rows face the comparator and its capacitors stand at the right edge, with the gain step's block and CC2 under them |

rf_out leaves the core's output trunk straight up to the top edge, and the power-down leaf's rf_out clamp, at that leaf's lower right corner, joins it 57 um to the left. rf_in leaves the core's input trunk straight down to the bottom edge. The logic's strip is the top left corner, at least 300 um from rf_in. A vss line on metal4 stands between the logic's side and the power-down leaf, above the bias tracks.

## Routes

The leaves' ports are the top ends of their metal4 trunks in each leaf's spine. The top level reaches each one by a metal4 riser in that trunk's own column and a via to a metal5 track. Every track is straight and horizontal on a 3.2 um pitch:

- Under the core's replica row, across the DAC, the bias leaf and the core's sense rows: vbl, vmaster, vga and vgb between the bias leaf or the DAC and the core, then the vdd and vss straps from the left edge to the core's supply trunks, which land on the supply trunks of the DAC, the bias leaf and the core and stop short of the gain step's block. Above them run vbc from the DAC to the comparator and cmp from the inverter to a riser between the DAC and the bias leaf.
- sense_p and sense_n run on thin metal4 from the comparator's side over the core's sense rows, which carry no metal4, to the core's sense trunks; sense_n runs along the bottom edge and rises into the foot of its trunk, below the end of sense_p's.
- Between the bias leaf and the power-down leaf: vbn, vbl, vga, vgb, vbp, vmaster, vbc and iref_int to the power-down leaf's clamps, and the vdd and vss straps that feed it.
- Over the logic: a vss and a vdd strap on its metal4 rails, fed from the DAC's supply trunks, and pd along the top edge to the power-down leaf.

vbn joins the DAC and the bias leaf on the DAC's own metal5 strap, extended across the 2 um gap between them.

## Route capacitances

`make route-caps` extracts the macro and each leaf with signoff and takes, for each net between the leaves, the macro's capacitance less that of the same ports in the leaves' own extractions. The loads include (`spice/virma_loads.spice`) holds these figures, each to ground. From that run on the layout described here:

| Net | Route (fF) | Net | Route (fF) |
|---|---|---|---|
| rf_out | 8.5 | rf_in | 1.4 |
| sense_p | 8.3 | sense_n | 10.1 |
| vmaster | 84.1 | vbn | 36.7 |
| vbp | 35.3 | vbc | 70.8 |
| vgb | 77.8 | vga | 84.0 |
| vbl | 80.0 | iref_int | 48.6 |
| decision | 3.2 | bit0 to bit4 | 8.1 to 13.0 |

rf_out stays under its 10 fF budget and rf_in under 50 fF. The bias nets carry 35 to 100 fF, against the 10 to 20 fF that the estimates assumed, because their tracks cross the bias leaf and the core's spine.

## Pins

Signal pins are where their wires meet the boundary: rf_out, iref, pd, clk and done on the top edge (rf_out and iref on metal4, the logic's three on metal2), rf_in on the bottom edge on metal4, and gain_lo on the bottom edge on metal3, at the right end, far from rf_in (note "Gain step in the drawn core and macro"). vdd and vss are the metal5 straps, labelled at the left edge. `make lef` writes the LEF abstract.
