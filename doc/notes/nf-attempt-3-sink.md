# Noise figure, attempt 3: a larger sink

The sink resistor from rf_in to vss adds Rs/R_sink to F - 1. The headroom that the bleed frees at MA can buy a larger sink. The cause and the analysis of the row are in the note "Core noise figure above the limit".

## Budget

From 1b of the first attempt, the sink from 250 to 300 ohm (unit L 8.25 to 10 um) lowers its share from 0.20 to 0.17, so F - 1 = 3.81, a gain of 0.03 dB, at the cost of 20 % more voltage on rf_in and rf_out.

## Sizes

| variant | bleed | MA | sink | rf_out |
|---|---|---|---|---|
| 3 on 1b | four pMOS units W 64 L 0.35, 1.1 k, 16/24 | W 60 L 0.4, 8/24 | 300 ohm | 2 rf_in |
| 3d | six pMOS units W 48 L 0.35 at 3 Idac, 1.5 k, 3/4 of the stack | W 60 L 0.4, 6/24 | 300 ohm | 1.6 rf_in |

3 on 1b left the vga replica pMOS MPB2 at -5 mV of saturation margin at the slow-MOS, low-resistor crossing. 3d held every margin (65 mV or more over 30 samples at ss_hot).

## Figures

NF is the ac bench's nf_db (`signoff sim signoff/virma.toml ac --corner X --samples 0`, schematic, worst of the searched code and its neighbours, 100 MHz to 1 GHz).

| variant | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 3 on 1b | 6.72 | 7.44 | 5.91 | 5.97 | 7.42 |
| 3d | 6.69 | 7.43 | 5.88 | 5.90 | 7.41 |

| variant | gain tt / ss_hot / ss_cold (dB) | S11 worst (dB) | K min | IIP3 |
|---|---|---|---|---|
| 3 on 1b | 11.74 / 10.82 / 10.73 | -17.4 | 1.29 | not run |
| 3d | 11.91 / 10.83 / 10.79 | -16.3 | 1.25 | -15.3 dBm at tt, -17.0 dBm at ss_cold |

Shares of F at 100 MHz from `benches/blocks/core_op.sp` (schematic, bench DAC, searched code):

| variant | corner | NF 100 MHz (dB) | MB | MA | bleed | sink |
|---|---|---|---|---|---|---|
| 3 on 1b | tt | 6.68 | 1.16 | 1.79 | 0.36 | 0.17 |
| 3 on 1b | ss_hot | 7.37 | 1.62 | 2.10 | 0.43 | 0.17 |
| 3d | tt | 6.63 | 1.35 | 1.41 | 0.46 | 0.17 |
| 3d | ss_hot | 7.33 | 1.85 | 1.67 | 0.55 | 0.17 |

## Result

3d is the quietest design of the three attempts, 6.69 dB at tt and 7.43 dB at ss_hot, but it misses the IIP3 row at ss_cold (-17.0 dBm against -12 dBm). The sink is a small term, and the run and the budget agree within 0.2 dB.
