# Bias chain saturation, attempt 1: four times the pMOS mirror's width

The bias leaf's own saturation row asks for 50 mV of vds - vdsat on every device of the chain at every code from 0 to 30. MPB2 is the device that misses it at the slow corners, because it feeds the MA replica's gate `vga` from vdd and its vdsat at 4 Idac is 125 to 145 mV at 85 C. Its current density follows the mirror's diode MPB0, so the attempt widens MPB0, MPB1 and MPB2 together and keeps their currents. The cause and the limit of the row are in the note "Bias chain against the trim range".

## Budget

From a sweep of one pfet_01v8 L 0.5 at 324 uA (4 Idac at code 28), ss, 85 C: vdsat is 138 mV at W 320, 87 mV at four times the width, 64 mV at 16 times and 56 mV at 64 times. At a fixed `vga` four times the width gains about 50 mV on MPB2. We expected less, because MPB2 at low vds gives only 0.84 of MPB0's current at code 28 at the ss-MOS, low-resistor, 85 C crossing, and `vga` rises as the wider device brings MAR closer to its full current.

## Sizes

| device | before | attempt |
|---|---|---|
| MPB0, MPB1, MPB2 | W 320 L 0.5 nf 64 | W 1280 L 0.5 nf 256 |

Every other device is unchanged. The attempt was run on the leaf's schematic netlist edited in a working copy, with the leaf bench's probes resized to match. It was not drawn.

## Figures

Least vds - vdsat in mV over the bias chain, from the leaf bench (`benches/leaves/bias.sp`, one operating point a code), schematic, without mismatch. The first pair is over codes 0 to 30, the row's window. The second pair is over codes 0 to two above the highest code that each corner's search reaches under mismatch (17 at tt, 19 at ss_hot, 14 at ss_cold, 16 at ff_cold, 22 at ff_hot, 30 at the crossing). The crossing is ss MOS, low resistors, 85 C and 1.62 V (`ss_low_rc_hot`).

| corner | codes 0 to 30, before | codes 0 to 30, attempt | own window, before | own window, attempt |
|---|---|---|---|---|
| tt | 33 (MNL) | 33 (MNL) | 227 (MNL) | 227 (MNL) |
| ss_hot | -74 (MPB2) | -42 (MNL) | 44 (MPB2) | 61 (MNL) |
| ss_cold | -44 (MNL) | -44 (MNL) | 52 (MNL) | 52 (MNL) |
| ff_cold | 175 (MNL) | 175 (MNL) | 391 (MNL) | 391 (MNL) |
| ff_hot | 141 (MPB2) | 187 (MPB2) | 306 (MPB2) | 347 (MPB2) |
| ss_low_rc_hot | -26 (MPB2) | -1 (MNL) | -26 (MPB2) | -1 (MNL) |

MPB2 alone at the crossing:

| code | before | attempt |
|---|---|---|
| 26 | 19 | 54 |
| 28 | -6 | 27 |
| 30 | -26 | 6 |

At twice the present width (W 640 nf 128, run at ss_hot and at the crossing only) MPB2 keeps 63 mV at code 19 at ss_hot and 40 mV at code 26 at the crossing.

## Result

The row stays missed. The wider mirror brings MPB2 to 50 mV at each of the five corners over its own window, where the present leaf misses only at ss_hot (44 mV at code 19), and to 54 mV at code 26 at the crossing. It leaves MNL where it was, since MNL's vdsat follows `vbn` and its drain follows the bleed replica, and it cannot reach code 28 or 30 at the crossing (see the stack limit in the note "Bias chain against the trim range"). Drawn, the mirror's two rows would grow to four times their area, which moves the leaf's ports and its neighbours in the top level.
