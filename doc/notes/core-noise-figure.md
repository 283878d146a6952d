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

Three design changes were budgeted from these ratios, built and run at the five corners, each recorded with its budget, sizes, figures and device shares at 100 MHz:

- "Noise figure, attempt 1: bleed from vdd with MA in moderate inversion" (1a and 1b below),
- "Noise figure, attempt 2: a larger gb/ga" (2),
- "Noise figure, attempt 3: a larger sink" (3 on 1b, and 3d).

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

The device shares at 100 MHz of each attempt are in its own note. On the kept design (`benches/blocks/core_op.sp`, schematic, bench DAC, searched code), MB carries 1.51 of F at tt and 2.04 at ss_hot, MA 1.81 (0.65 of it flicker) and 2.05, the bleed 0.36 and 0.43, and the sink 0.23 and 0.24.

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
