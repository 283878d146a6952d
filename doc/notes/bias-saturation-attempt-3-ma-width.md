# Bias chain saturation, attempt 3: MA and its replica twice as wide, with attempt 2 and a wider sink

Attempts 1 and 2 (notes "Bias chain saturation, attempt 1: four times the pMOS mirror's width" and "attempt 2: the wider mirror and a bleed-replica sink of its own") stop at the MA stack. MPB2 feeds `vga`, which is `sar` plus MAR's VGS, and MAR copies MA in the core at the same density, so a lower MA VGS gives MPB2 the room that no size in the bias leaf can. This attempt doubles the width of MA in the core and of MAR in the leaf, which keeps the replica ratio and lowers `vga` at every code. It keeps attempt 2's mirror and bleed-replica sink, with the sink four times wider for MNL at the crossing.

## Budget

At code 30 at the ss-MOS, low-resistor, 85 C crossing (`ss_low_rc_hot`), vdd - vga is 39 mV with MAR at its full current (note "Bias chain against the trim range"). MPB2 at W 1280 has about 90 mV of vdsat there, so MA's VGS has to fall by about 100 mV. At ss_hot the same figure is -105 mV, so it has to fall by about 245 mV.

We swept one nfet_01v8 finger, W 5 L 0.4, as a diode at 2 Idac / k, which is MA's and MAR's density when both are k times wider. VGS falls by:

| corner, code 30 | k = 2 | k = 3 | k = 4 | k = 6 |
|---|---|---|---|---|
| ss, 85 C (Idac 85.5 uA) | 123 mV | 175 mV | 207 mV | 245 mV |
| tt, 27 C (Idac 95 uA) | 110 mV | 158 mV | 186 mV | 221 mV |
| ss, -40 C (Idac 85.5 uA) | 92 mV | 133 mV | 157 mV | 187 mV |

k = 2 covers the crossing with about 20 mV to spare, so MPB2 was expected near 70 mV at code 30 there. ss_hot would need k = 6, and at k = 2 MPB2 was expected to fall under 50 mV above about code 24. With attempt 1's mirror left out, MPB2's vdsat at W 320 (about 145 mV) would leave about 17 mV at the crossing, so the wider mirror stays.

The cost is in MA's transconductance. At the searched code gm/ID rises from 7.2 to 10.2 at tt (code 13) and from 9.6 to 13.1 at ss_cold (code 9), so ga at the same current grows 1.42 and 1.37 times. If ga were all of the conductance at `core_out`, the gain would fall by 3.1 and 2.7 dB. The bleed, MB's output conductance and the load share that node, so we expected less. MA's vdsat falls from 199 to 152 mV at tt, so IIP3 was expected to fall too.

MNL sits under `vbl`, which no size in the leaf moves. A W 5 L 0.5 finger at MNL's density gives these vdsat values at code 30 for the whole sink at W 200 and W 800: 84 and 61 mV (ss, 85 C), 71 and 51 mV (tt), 55 and 40 mV (ss, -40 C). From attempt 2's figures MNL was expected at about 61 mV at the crossing and 84 mV at tt, and near 0 mV at ss_cold, where `vbl` itself is about 40 mV.

## Sizes

| device | before | attempt |
|---|---|---|
| MA (core) | W 25 L 0.4 nf 5 | W 50 L 0.4 nf 10 |
| MAR | 2 units W 5 L 0.4 | 4 units W 5 L 0.4 |
| MPB0, MPB1, MPB2 | W 320 L 0.5 nf 64 | W 1280 L 0.5 nf 256 |
| MNL | 8 units W 4 L 0.5 on `vbn` | one W 800 L 0.5 nf 160 on a new node `vbw` |
| MPB3 (new) | | W 640 L 0.5 nf 128 on `pbias`, 2 Idac into `vbw` |
| MND (new) | | W 800 L 0.5 nf 160, diode on `vbw` |

MAR still holds 2/5 of MA's fingers at 4 Idac against MA's 10 Idac. Every other device is unchanged. The attempt was entered in the core and bias schematics, netlisted by the Makefile and run on the schematic view, then withdrawn. The leaf bench's probes were resized to match in a working copy (MPB3 added to the chain, MNL's probe on `vbw`). MAR's p-well junction in the bench was kept at the drawn leaf's size. Nothing was drawn in layout.

## Figures

Least vds - vdsat in mV over the bias chain (MPB3 included), leaf bench (`benches/leaves/bias.sp`, one operating point a code), schematic, without mismatch. The crossing ran through the leaf's configuration with that corner added in a working copy. The "before" columns are the present leaf on its schematic as recorded for attempts 1 and 2. A rerun of the present schematic gave the same least margins within 1 mV at tt, ss_hot, ss_cold and the crossing. The own window runs to two codes above the highest code that each corner's search reaches under mismatch (17 at tt, 19 at ss_hot, 14 at ss_cold, 16 at ff_cold, 22 at ff_hot, 30 at the crossing).

| corner | codes 0 to 30, before | codes 0 to 30, attempt | own window, before | own window, attempt |
|---|---|---|---|---|
| tt | 33 (MNL) | 90 (MNL) | 227 (MNL) | 275 (MNL) |
| ss_hot | -74 (MPB2) | -4 (MPB2) | 44 (MPB2) | 119 (MNL) |
| ss_cold | -44 (MNL) | -1 (MNL) | 52 (MNL) | 113 (MNL) |
| ff_cold | 175 (MNL) | 229 (MNL) | 391 (MNL) | 421 (MNL) |
| ff_hot | 141 (MPB2) | 271 (MNL) | 306 (MPB2) | 400 (MNL) |
| ss_low_rc_hot | -26 (MPB2) | 62 (MNL) | -26 (MPB2) | 62 (MNL) |

The two least devices at the top codes:

| corner | device | code 26 | code 28 | code 30 |
|---|---|---|---|---|
| ss_low_rc_hot | MPB2 | 153 | 124 | 95 |
| ss_low_rc_hot | MNL | 105 | 82 | 62 |
| ss_hot | MPB2 | 43 | 17 | -4 |
| ss_hot | MNL | 33 | 18 | 7 |
| ss_cold | MPB2 | 133 | 103 | 76 |
| ss_cold | MNL | 9 | 3 | -1 |

At code 20, vdd - vga (the bench's `vga_headroom_mv`) rose from 345 to 425 mV at tt, from 152 to 227 mV at ss_hot, from 220 to 285 mV at ss_cold and from 242 to 327 mV at the crossing. With `sar` 4 to 12 mV higher, since the wider mirror brings MAR closer to its full current, MAR's VGS fell by 88, 88, 69 and 92 mV, 5 to 15 mV less than the sweep gives at tt and 85 C at that code. `vga_headroom` holds at 425, 227, 285, 641 and 580 mV at the five corners. `vbl` at code 30 is 37 mV at ss_cold and 68 mV at ss_hot.

## Cost

Macro ac bench (`benches/ac.sp`) and linearity bench at the searched code, every leaf on its schematic, without mismatch. The "before" columns are the present schematics, run alongside.

| corner | code | gain, dB | S11, dB | NF, dB | IIP3, dBm | Rollett K |
|---|---|---|---|---|---|---|
| tt, before | 13 | 12.73 | -19.50 | 7.10 | -5.77 | 4.83 |
| tt, attempt | 13 | 11.63 | -21.92 | 6.96 | -9.62 | 3.08 |
| ss_cold, before | 9 | 11.76 | -19.63 | 6.36 | -11.02 | 5.40 |
| ss_cold, attempt | 9 | 10.56 | -20.88 | 6.18 | -11.98 | 3.49 |

The gain falls by 1.1 and 1.2 dB, less than half of the ga budget. S11 improves by 1.2 to 2.4 dB and NF by 0.14 and 0.17 dB at the same codes. The noise was not split by device. IIP3 falls by 3.8 dB at tt and by 1.0 dB at ss_cold, where it lands 0.02 dB above the -12 dBm row. The present extracted leaves give 0.45 to 0.54 dB less gain than their schematics at these corners, so drawn, the attempt would sit near 10.0 dB at ss_cold against the 10 dB row. The ac bench's own saturation probes copy the present leaf, so its `headroom_mv` is not used here.

## Result

The leaf's `saturation_margin` row (50 mV) is met at tt, ff_cold, ff_hot and the crossing, and missed at ss_hot (-4 mV, MPB2 at code 30) and ss_cold (-1 mV, MNL at code 30). This is the best of the three attempts, and the first to hold the crossing over codes 0 to 30. It spends most of the gain and IIP3 margin at ss_cold.

Two limits remain. At ss_cold `vbl` falls to 37 mV at code 30, because RL0's drop and MPLR's VSG at -40 C take the rest of the supply, and a sink's vdsat stays near 35 mV even at W 1600. At ss_hot MPB2 needs about 55 mV more at code 30. By the sweep, k = 3 would give it about 50 mV, but at a ga about 1.6 times the present one, which by the same fraction as this attempt would cost about 1.8 dB of gain and take ss_cold under the 10 dB row. Drawn, MA's doubling moves the core's signal path, the mirror grows to four times its area, and MNL and MND take about 800 um of width each, so the leaf's ports and its neighbours in the top level would move. The bleed current's error from the second mirror (4 to 6 % in attempt 2) was not measured again.
