# Gain margin at ss_cold, attempt 2: the gm replica at twice its width

At ss_cold the gain at 1 GHz follows the searched code at about 0.18 dB a code, and the code spreads by 1.0 to 1.7 codes (one sigma) under mismatch, while the gain at a fixed code scatters by only about 0.14 dB. The budget of the code spread in the note "Gain margin at ss_cold as the leaves were extracted", section "Code spread", puts 35 % of its variance in M1 alone and 9 % in M2, which are small devices (W 10 L 0.25) tied to MB's length and current density. This attempt keeps attempt 1 and doubles the replica at the same density.

## Budget

M1 and each unit of M2 go to W 20 (four fingers of 5 um), so that M1 takes 2 Idac and keeps MB's density. MPM1 is doubled to feed M1 with 2 Idac. MPC0, the diode of M2's current, is doubled too, so that MPC1 and MPC2 still copy half of it and the sense outputs keep their currents and their step. R_ref becomes two equal units in parallel, exactly half at every corner, so the gm target doubles with M1 and MB lands at the same current. The threshold sensitivities of the new replica, rerun on the schematic at ss_cold, give a code sigma of 1.13 against 1.35 (16 % less), because M1, M2, MPM1 and MPC0 halve their share of the variance. With 0.18 dB a code and a residual of 0.145 dB, the gain sigma falls from 0.29 to 0.25 dB, and the expected least of 30 samples rises by about 0.08 dB. The replica takes Idac and about Idac more (about 40 uA at ss_cold, 50 uA at tt).

## Sizes

| device | before | attempt 2 |
|---|---|---|
| M1 | W 10 L 0.25 nf 2 (MB/24) | W 20 L 0.25 nf 4 (MB/12), 2 Idac |
| M2[3:0] | 4 x W 10 L 0.25 nf 2 | 4 x W 20 L 0.25 nf 4 |
| MPM1 | W 10 L 1 nf 2 | W 20 L 1 nf 4 |
| MPC0 | W 10 L 1 nf 2 | W 20 L 1 nf 4 |
| R_ref | W 2 L 5.4 | two units W 2 L 5.4 in parallel |

The replica row keeps its common centroid, with M1 at its centre and M2's four units between MB's groups. It grows by 8.8 um towards the bias leaf, which leaves 11.8 um between them in the macro. Magic's full DRC (run on the built GDS outside signoff) finds no error in the core and in the whole macro, and `signoff extract` matches the core in both configurations and the whole macro. signoff's own DRC and LVS checks were not run. The block bench `benches/blocks/core_op.sp` follows the new M2 unit and names both R_ref units (run at tt, schematic: code 13, 2.46 mA from the supply).

## Figures

Extracted macro. Mismatch: `make gain-margin RUNS=/work/runs/margin/a2`, ac at ss_cold, 30 samples under each seed.

| seed | least gain (dB) | sample | mean (dB) | sigma (dB) | searched code | code sigma | dB a code | residual (dB) | worst S11 (dB) |
|---|---|---|---|---|---|---|---|---|---|
| project's | 10.437 | 22 | 11.095 | 0.235 | 5 to 10 | 1.24 | 0.162 | 0.125 | -15.88 |
| 7 | 10.623 | 70019 | 11.148 | 0.271 | 6 to 12 | 1.40 | 0.165 | 0.142 | -16.26 |

Nominal, `signoff sim signoff/virma.toml ac --corner C --samples 0`, run folders under /work/runs/margin/a2/checks:

| corner | code | gain, attempt 1 (dB) | gain (dB) | S11 (dB) | K |
|---|---|---|---|---|---|
| tt | 13 | 12.302 | 12.294 | -17.67 | 3.98 |
| ss_hot | 15 | 11.557 | 11.548 | -17.37 | 4.49 |
| ss_cold | 9 | 11.254 | 11.245 | -17.65 | 4.30 |
| ff_cold | 12 | 13.023 | 13.016 | -15.06 | 3.62 |
| ff_hot | 18 | 13.048 | 13.041 | -15.73 | 3.68 |

IIP3 at ss_cold is -10.66 dBm (-10.64 dBm on the drawn macro before attempt 1, linearity bench). K of the core alone is 2.062 at ss_hot and 3.479 at ss_cold, both at code 31, as before (`signoff sim signoff/core.toml core`). The sensor settles in 28.6 ns at ss_cold (27.6 ns before) and leaves 15.4 ns of decision margin (16.6 ns before), and 22.2 ns at ss_hot, because MPM1 adds gate capacitance on pmas. Over 30 samples of the project's seed at ss_cold (`signoff sim signoff/virma.toml sensor --corner ss_cold --samples 30`) the decision margin is 5.8 ns at least and the settle time 36.3 ns at most. The mismatch record, from an older set of draws before this attempt, has -0.35 ns and 35.0 ns. The wake bench gives 4.63 mW of active power at tt (4.4 mW in the datasheet before), wake-up in 680 ns at tt and 790 ns at ss_hot, and the logic's code equal to the settled search code at both.

## Result

Missed. Seed 7's least value rose from 10.348 to 10.623 dB and the project's fell from 10.667 to 10.437 dB, and both code sigmas (1.24 and 1.40) are inside the spread that the drawn macro and attempt 1, with the same replica, showed between sets of draws (1.00 to 1.68). The means did not move (11.10 and 11.15 dB). The nominal gain at ss_cold fell by 0.009 dB from attempt 1, because MB's groups stand further apart and core_out's track in the replica row is 5 um longer.
