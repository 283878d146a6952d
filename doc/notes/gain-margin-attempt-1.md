# Gain margin at ss_cold, attempt 1: MA's p-well drawn tight

The least gain under mismatch at ss_cold is the thinnest margin of the design, and the aim is 11 dB under the project's seed and under seed 7 on the drawn macro. The capacitance on core_out and the code spread are budgeted in the note "Gain margin at ss_cold as the leaves were extracted", section "Capacitance on core_out". This attempt takes off the part that the layout alone can remove without moving a port of the core: MA's p-well, whose junction to the deep n-well hangs on core_out.

## Budget

MA's ring had 2.0 um of space on its left side inside the p-tap ring, as every row has for its ring tap, and 0.6 um on its right. The tap of MA's ring sits on the ring's top side, so the left space is not needed there. With 0.8 um the p-well shrinks from 60.4 to 51.0 um2 (perimeter 31.1 to 28.7 um). Removing the whole pw2dn junction gains 0.191 dB at 1 GHz, so 16 % of it gains about 0.03 dB, and a trial extraction gave 1.5 fF less wiring on core_out (0.01 dB). Expected: 0.04 dB on the nominal gain at ss_cold and about the same on the least value.

## Sizes

| item | before | attempt 1 |
|---|---|---|
| space inside MA's p-tap ring, left | 2.0 um | 0.8 um |
| MA's p-well to deep n-well (loads include) | area 60.4, perimeter 31.1 | area 51.0, perimeter 28.7 |
| deep n-well to substrate (loads include) | area 103.4, perimeter 40.7 | area 91.2, perimeter 38.3 |

No device changed size. Magic's full DRC (run on the built GDS outside signoff) finds no error in the core, and `signoff extract` matches the core in both configurations and the whole macro. signoff's own DRC and LVS checks were not run.

## Figures

Extracted macro, `make gain-margin RUNS=/work/runs/margin/a1` (ac at ss_cold, 30 samples under each seed). Mean, slope and residual come from the per-sample figures in the run folders: the slope is the fit of gain against searched code, the residual is the scatter about that fit.

| seed | least gain (dB) | sample | mean (dB) | sigma (dB) | searched code | code sigma | dB a code | residual (dB) |
|---|---|---|---|---|---|---|---|---|
| project's | 10.475 | 18 | 11.087 | 0.346 | 6 to 11 | 1.57 | 0.201 | 0.144 |
| 7 | 10.320 | 70010 | 11.117 | 0.349 | 5 to 12 | 1.68 | 0.190 | 0.145 |

Nominal, `signoff sim signoff/virma.toml ac --corner C --samples 0`, extracted macro, run folders under /work/runs/margin/a1/checks and, for the drawn macro before the change, /work/runs/margin/base:

| corner | code | gain before (dB) | gain (dB) | S11 (dB) |
|---|---|---|---|---|
| tt | 13 | 12.276 | 12.302 | -17.69 |
| ss_hot | 15 | 11.522 | 11.557 | -17.39 |
| ss_cold | 9 | 11.220 | 11.254 | -17.66 |
| ff_cold | 12 | 13.007 | 13.023 | -15.07 |
| ff_hot | 18 | 13.030 | 13.048 | -15.75 |

The worst S11 is -15.07 dB at ff_cold (-15.05 dB before), and -15.72 dB over the 30 samples at ss_cold.

## Result

Missed. The nominal gain rose by the budgeted 0.034 dB, but both least values fell (10.667 to 10.475 dB, 10.348 to 10.320 dB), because the new extraction lists the core's devices in another order and each fixed seed then draws another set of 30 samples. The code sigma of the project's seed went from 1.00 to 1.57 with no change to any device of the replica or the sense. A least value of 30 draws moves by 0.2 to 0.3 dB between such sets, so a change of a few hundredths of a decibel cannot be judged from it, only from the nominal gain and the budget.
