# Bias chain saturation, attempt 2: the wider mirror and a bleed-replica sink of its own

Attempt 1 (note "Bias chain saturation, attempt 1: four times the pMOS mirror's width") left MNL as the least device of the chain at tt, ss_cold and the ss-MOS, low-resistor, 85 C crossing. MNL's drain is `vbl`, which the bleed replica sets, and its vdsat follows `vbn`, where eight W 4 L 0.5 units carry 2 Idac like the DAC's master units. This attempt keeps attempt 1's mirror and gives the bleed replica a sink of its own in moderate inversion, fed from the pMOS mirror.

## Budget

At code 28 at the crossing `vbl` is 171 mV and MNL's vdsat 154 mV. An nMOS sink at a sixth of MNL's current density was expected near 100 mV of vdsat, about 50 mV more margin at the same `vbl`. The second mirror adds its own error to the bleed current.

## Sizes

| device | before | attempt |
|---|---|---|
| MPB0, MPB1, MPB2 | W 320 L 0.5 nf 64 | W 1280 L 0.5 nf 256 |
| MNL | 8 units W 4 L 0.5 on `vbn` | one W 200 L 0.5 nf 40 on a new node `vbw` |
| MPB3 (new) | | W 640 L 0.5 nf 128 on `pbias`, 2 Idac into `vbw` |
| MND (new) | | W 200 L 0.5 nf 40, diode on `vbw` |

The attempt was run on the leaf's schematic netlist edited in a working copy, with the leaf bench's probes changed to match. It was not drawn.

## Figures

Least vds - vdsat in mV over the bias chain (MPB3 included), leaf bench, schematic, without mismatch, over codes 0 to 30 and over each corner's own window (two codes above the highest code that its search reaches under mismatch: 17 at tt, 19 at ss_hot, 14 at ss_cold, 16 at ff_cold, 22 at ff_hot). The "before" columns are the present leaf on its schematic.

| corner | codes 0 to 30, before | codes 0 to 30, attempt | own window, before | own window, attempt |
|---|---|---|---|---|
| tt | 33 (MNL) | 64 (MNL) | 227 (MNL) | 256 (MNL) |
| ss_hot | -74 (MPB2) | -40 (MPB2) | 44 (MPB2) | 76 (MPB2) |
| ss_cold | -44 (MNL) | -15 (MNL) | 52 (MNL) | 99 (MNL) |
| ff_cold | 175 (MNL) | 200 (MNL) | 391 (MNL) | 404 (MNL) |
| ff_hot | 141 (MPB2) | 187 (MPB2) | 306 (MPB2) | 347 (MPB2) |
| ss_low_rc_hot | -26 (MPB2) | 6 (MPB2) | -26 (MPB2) | 6 (MPB2) |

At the crossing, MNL keeps 81, 58 and 38 mV at codes 26, 28 and 30 (37, 16 and -1 before), and MPB2 54, 27 and 6 mV, as in attempt 1.

`vbl` falls by 13 to 24 mV at tt and at the crossing (166.9 against 190.2 mV at code 28 at tt). With about 3 kohm for RL0 and MPLR's 1/gm together, the new sink draws 4 to 6 % more than the present MNL, and the bleed in the core would carry that much more. The ratio of MPB3 to MPB0 would have to be trimmed for it.

## Result

The row stays missed at ss_hot, ss_cold and the crossing. Over each corner's own window every device keeps 76 mV or more at the five corners, and at the crossing the chain keeps 54 mV up to code 26, the highest code under the project's seed. Codes 28 and 30 at the crossing stay out of reach on MPB2, whose drain `vga` is bounded by the MA stack (note "Bias chain against the trim range").
