# Core noise figure above the limit

The core's noise figure is 6.4 to 7.8 dB over the five corners (ac bench, schematic, worst of the searched code and its neighbours, 100 MHz to 1 GHz), against the specification's 5 dB. The worst point is 100 MHz at every corner. Three design changes were budgeted, built and run at the five corners. None reaches 5 dB, and the design that is kept is not the quietest of them, because the quieter ones lose IIP3 (see the note on IIP3 with MA in moderate inversion).

## Cause

LNA3's noise factor is F - 1 = w_a NEF_a + w_b NEF_b + Rs/R_sink + bias networks, with x = gb/ga, w_a = 4x/(1 + x)^2 and w_b = ((1 - x)/(1 + x))^2 ("Systematic generation of wide band CMOS low-noise amplifier topologies", Table 7). Since w_a + w_b = 1, the gain only moves weight between MA and MB. The kit's nfet_01v8 gives S_id/(4kT gm) of 1.6 to 2.2 at 2 GHz for the sizes that keep the gain, and flicker noise adds 0.3 to 0.9 of F at 100 MHz. In the first circuit both devices came out at an effective NEF near 3.4 at 100 MHz (MA 2.29 and MB 1.13 of F at tt), so F - 1 sits near 3.4 whatever x is.

We measured the 100 MHz ratio S_id/(4kT gm) of MA alone (single device, tt, Vds 1.2 V, body on source):

| MA | current | gm | Cgs | ratio at 100 MHz | ratio at 2 GHz |
|---|---|---|---|---|---|
| W=30 L=0.5 | 1.12 mA | 5.2 mS | 82 fF | 3.02 | 1.92 |
| W=60 L=0.4 | 0.40 mA | 5.1 mS | 112 fF | 2.53 | 1.87 |
| W=75 L=0.4 | 0.40 mA | 5.5 mS | 138 fF | 2.43 | 1.81 |
| W=60 L=0.5 | 0.40 mA | 4.6 mS | 145 fF | 2.44 | 1.79 |

Moderate inversion cuts MA's flicker share but barely its channel noise, and Cgs caps the area (about 145 fF).

Each budget below is F - 1 from these ratios, scaled from the measured shares of the circuit before it, so it carries the first circuit's ratio of simulated to ideal excess (1.29).

## Attempt 1: bleed from vdd, MA in moderate inversion

Budget before the build: MA's share falls from 2.29 to 2.29 x 2.43/3.02 = 1.83. A degenerated pMOS bleed of 0.9 mA adds its noise current at rf_out with MA's weight, about 0.76 x 1.6 mS/4.5 mS = 0.27. F - 1 = 3.76 - 2.29 + 1.83 + 0.27 = 3.57, or 6.6 dB at tt.

Built as 1a: six pMOS units W=48 L=0.35 with 1.8 k degeneration carry 18/24 of the stack, MA W=75 L=0.4 carries 6/24, 250 ohm sink, rf_out at 2 rf_in. Then 1b: four units W=64 L=0.35 with 1.1 k carry 16/24, MA W=60 L=0.4 carries 8/24, which brings K back from 1.11 to 1.36 at ss_cold. Both put every device at 54 mV or more of saturation margin at the five corners and at the ss-MOS, low-resistor crossing.

## Attempt 2: larger gb/ga

Budget: from 1b, MA narrowed to W=40 (ga 4.8 to 4.1 mS, x 3.9 to 4.5). MA's channel share scales with w_a (1.43 to 1.30), its flicker share with w_a gm/(W L) (0.40 to 0.55), the bleed with w_a/ga (0.37 to 0.39), MB with w_b (1.22 to 1.43). F - 1 = 4.10, or 7.1 dB at tt: worse, because MB's effective NEF is no lower than MA's. Built as budgeted: the gain rose 0.6 dB, NF rose 0.1 dB, and MA's higher VGS left the vga replica pMOS 29 mV of margin at the crossing.

## Attempt 3: larger sink

Budget: from 1b, the sink from 250 to 300 ohm (unit L 8.25 to 10 um) lowers its share from 0.20 to 0.17, so F - 1 = 3.81, -0.03 dB, at the cost of 20 % more rf_in and rf_out. Built on 1b it gave -0.14 dB but left MPB2 -5 mV at the crossing. With rf_out at 1.6 rf_in and the 3/4 bleed of 1a (3d: six units W=48 L=0.35 at 3 Idac with 1.5 k, MA W=60 L=0.4 at 6/24) every margin held (65 mV or more over 30 samples at ss_hot), but IIP3 fell to -15.3 dBm at tt and -17.0 dBm at ss_cold.

## Figures

NF is the ac bench's nf_db (`signoff sim signoff/virma.toml ac --corner X --samples 0`, schematic). Gain and S11 are the same runs. The first circuit is the committed design before these changes.

| design | tt | ss_hot | ss_cold | ff_cold | ff_hot | IIP3 ss_cold (dBm) |
|---|---|---|---|---|---|---|
| first circuit | 6.82 | 7.40 | | | | -6.3 (worst corner) |
| 1a | 6.74 | 7.48 | 5.92 | 5.95 | 7.47 | not run |
| 1b | 6.85 | 7.57 | 6.03 | 6.10 | 7.57 | not run |
| 2 | 6.94 | 7.65 | 6.16 | 6.22 | 7.62 | not run |
| 3 (on 1b) | 6.72 | 7.44 | 5.91 | 5.97 | 7.42 | not run |
| 3d | 6.69 | 7.43 | 5.88 | 5.90 | 7.41 | -17.0 |
| kept | 7.12 | 7.78 | 6.39 | 6.45 | 7.75 | -11.5 |

| design | gain tt / ss_hot / ss_cold (dB) | S11 worst (dB) | K min |
|---|---|---|---|
| 1a | 11.77 / 10.69 / 10.66 | -17.4 | 1.11 |
| 1b | 11.68 / 10.78 / 10.67 | -16.9 | 1.36 |
| 2 | 12.33 / 11.35 / 11.17 | -17.0 | 1.72 |
| 3 (on 1b) | 11.74 / 10.82 / 10.73 | -17.4 | 1.29 |
| 3d | 11.91 / 10.83 / 10.79 | -16.3 | 1.25 |
| kept | 12.61 / 11.77 / 11.55 | -16.8 | 2.77 |

Shares of F at 100 MHz from `benches/blocks/core_op.sp` (schematic, bench DAC, searched code):

| design | corner | NF 100 MHz (dB) | MB | MA (flicker) | bleed | sink |
|---|---|---|---|---|---|---|
| first circuit | tt | 6.78 | 1.13 | 2.29 (0.88) | | 0.20 |
| 1a | tt | 6.68 | 1.36 | 1.52 | 0.39 | 0.20 |
| 1a | ss_hot | 7.40 | 1.85 | 1.84 | 0.47 | 0.21 |
| 1b | tt | 6.81 | 1.22 | 1.83 (0.40) | 0.37 | 0.20 |
| 1b | ss_hot | 7.50 | 1.69 | 2.16 | 0.44 | 0.21 |
| 2 | tt | 6.89 | 1.38 | 1.73 | 0.39 | 0.20 |
| 2 | ss_hot | 7.57 | 1.89 | 2.01 | 0.47 | 0.21 |
| 3 (on 1b) | tt | 6.68 | 1.16 | 1.79 | 0.36 | 0.17 |
| 3 (on 1b) | ss_hot | 7.37 | 1.62 | 2.10 | 0.43 | 0.17 |
| 3d | tt | 6.63 | 1.35 | 1.41 | 0.46 | 0.17 |
| 3d | ss_hot | 7.33 | 1.85 | 1.67 | 0.55 | 0.17 |
| kept | tt | 7.06 | 1.51 | 1.81 (0.65) | 0.36 | 0.23 |
| kept | ss_hot | 7.69 | 2.04 | 2.05 (0.58) | 0.43 | 0.24 |

The bleed's share is its four to seven pMOS units with their degeneration resistors; its replica and filter add 0.02 to 0.04 more. Every other source is under 0.04.

## Status

The budgets and the runs agree within 0.2 dB: the bleed's noise current and the larger weight on MB take back what moderate inversion saves in MA, and a larger x trades MA for an equally noisy MB. The lowest figure of the three attempts is 6.69 dB at tt and 7.43 dB at ss_hot (3d), which misses IIP3 at ss_cold. The kept design trades 0.4 dB of NF at tt for IIP3 (-11.5 dBm at ss_cold), gain at the lowest searched codes and headroom. The NF row stays unmet with that figure. Closing it needs a change of architecture (a noise-cancelling variant or a quieter device class), which must go through design review first.

## On the drawn core

The kept design was then drawn with a 16 ohm series output resistor (see the core layout note), its bias replicas were written finger by finger, and R_ref was shortened from L = 5.8 to 5.4 um for gain at ss_cold under mismatch. `signoff run signoff/virma.toml` on the extracted core gives:

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| NF (dB) | 7.12 | 7.78 | 6.38 | 6.42 | 7.72 |

The best of the three attempts stays 6.69 dB at tt and 7.43 dB at ss_hot (3d, schematic). The row is unmet after these three attempts.

## Bench note

The deck makes the source resistor noiseless and adds its 290 K noise in the control block, for the reason given in the note "Source resistor noise in .noise".
