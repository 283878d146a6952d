# Noise figure, attempt 1: bleed from vdd with MA in moderate inversion

The first circuit's noise factor was dominated by MA, which ran at gm/ID near 5 and carried 2.29 of F at 100 MHz, 0.88 of it flicker. A bleed from vdd to the output carries part of MB's current, so MA keeps its ga at a lower current density and a lower VGS. The cause and the analysis of the row are in the note "Core noise figure above the limit".

## Budget

Before the build, from the measured 100 MHz ratio S_id/(4kT gm) of MA alone (3.02 at W 30 L 0.5 and 1.12 mA, 2.43 at W 75 L 0.4 and 0.40 mA), MA's share falls from 2.29 to 2.29 x 2.43/3.02 = 1.83. A degenerated pMOS bleed of 0.9 mA adds its noise current at rf_out with MA's weight, about 0.76 x 1.6 mS/4.5 mS = 0.27. F - 1 = 3.76 - 2.29 + 1.83 + 0.27 = 3.57, or 6.6 dB at tt. The budget carries the first circuit's ratio of simulated to ideal excess (1.29).

## Sizes

| variant | bleed | MA | sink | rf_out |
|---|---|---|---|---|
| 1a | six pMOS units W 48 L 0.35, 1.8 k degeneration, 18/24 of the stack | W 75 L 0.4, 6/24 | 250 ohm | 2 rf_in |
| 1b | four pMOS units W 64 L 0.35, 1.1 k degeneration, 16/24 of the stack | W 60 L 0.4, 8/24 | 250 ohm | 2 rf_in |

1b brings K back from 1.11 to 1.36 at ss_cold. Both keep every device at 54 mV or more of saturation margin at the five corners and at the slow-MOS, low-resistor crossing.

## Figures

NF is the ac bench's nf_db (`signoff sim signoff/virma.toml ac --corner X --samples 0`, schematic, worst of the searched code and its neighbours, 100 MHz to 1 GHz).

| variant | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1a | 6.74 | 7.48 | 5.92 | 5.95 | 7.47 |
| 1b | 6.85 | 7.57 | 6.03 | 6.10 | 7.57 |

| variant | gain tt / ss_hot / ss_cold (dB) | S11 worst (dB) | K min |
|---|---|---|---|
| 1a | 11.77 / 10.69 / 10.66 | -17.4 | 1.11 |
| 1b | 11.68 / 10.78 / 10.67 | -16.9 | 1.36 |

Shares of F at 100 MHz from `benches/blocks/core_op.sp` (schematic, bench DAC, searched code):

| variant | corner | NF 100 MHz (dB) | MB | MA (flicker) | bleed | sink |
|---|---|---|---|---|---|---|
| 1a | tt | 6.68 | 1.36 | 1.52 | 0.39 | 0.20 |
| 1a | ss_hot | 7.40 | 1.85 | 1.84 | 0.47 | 0.21 |
| 1b | tt | 6.81 | 1.22 | 1.83 (0.40) | 0.37 | 0.20 |
| 1b | ss_hot | 7.50 | 1.69 | 2.16 | 0.44 | 0.21 |

## Result

The run agrees with the budget within 0.2 dB. Moderate inversion cuts MA's flicker share, but the bleed's noise current and the larger weight on MB take back most of the saving. The row misses by 1.7 dB at tt.
