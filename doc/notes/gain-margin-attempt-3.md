# Gain margin at ss_cold, attempt 3: the sense output mirrors at four times their area

After attempt 2 the largest share of the code variance that the floorplan can still reach is in the sense output mirrors MN1D, MN1O, MN2D and MN2O (W 4 L 1), which copy I1 and I2 onto the sense outputs. The budget is in the note "Gain margin at ss_cold as the leaves were extracted", section "Code spread". This attempt keeps attempts 1 and 2 and quadruples their area at the same W/L. The wider pMOS mirrors (MPM0, MPM2, MPM3, MPC1, MPC2) were not taken: at four times their area the sense_p row would reach the comparator in the macro.

## Budget

At W 8 L 2 the four mirrors keep their current density and overdrive, and their share of the code variance falls from 0.31 to 0.08 codes squared. The threshold sensitivities rerun on the schematic at ss_cold give a code sigma of 1.03 against 1.13 for attempt 2 and 1.35 before attempt 2. With 0.18 dB a code and a residual of 0.145 dB, the gain sigma falls from 0.25 to 0.235 dB, and the expected least of 30 samples rises by about 0.03 dB over attempt 2. The gate capacitance on n1 and n2 grows four times at the same transconductance, so the sensor settles later.

## Sizes

| device | attempt 2 | attempt 3 |
|---|---|---|
| MN1D, MN1O, MN2D, MN2O | W 4 L 1 nf 1 | W 8 L 2 nf 2 (4 um fingers) |

The sense_n row grows by 13 um and keeps its height, so no port of the core moves. Magic's full DRC (run on the built GDS outside signoff) finds no error in the core, and `signoff extract` matches the core in both configurations and the whole macro.

## Figures

Extracted macro. Mismatch: `make gain-margin RUNS=/work/runs/margin/a3`, ac at ss_cold, 30 samples under each seed.

| seed | least gain (dB) | sample | mean (dB) | sigma (dB) | code sigma | dB a code | residual (dB) | worst S11 (dB) |
|---|---|---|---|---|---|---|---|---|
| project's | 10.360 | 30 | 11.112 | 0.303 | 1.38 | 0.192 | 0.149 | -15.76 |
| 7 | 10.498 | 70021 | 11.118 | 0.307 | 1.41 | 0.196 | 0.137 | -15.78 |

The nominal ac bench (run folders under /work/runs/margin/a3/checks) gives exactly the figures of attempt 2 at the five corners, since the mirrors are off the signal path: 12.294, 11.548, 11.245, 13.016 and 13.041 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot, worst S11 -15.06 dB at ff_cold. The sensor at ss_cold settles in 31.4 ns (28.6 ns in attempt 2) and leaves 12.2 ns of decision margin (15.4 ns).

## Result

Missed, and worse than attempt 2 under both seeds (10.360 and 10.498 dB against 10.437 and 10.623 dB), with a larger code sigma in both sets of draws than attempt 2 had. The change is again inside the spread between sets of draws, and it costs 3.2 ns of the sensor's decision margin at ss_cold, which has little to spare under mismatch. Attempt 3 was therefore not kept, and the design stays at attempt 2.
