# Gain step with the match held

`gain_lo` high lowers the gain by about 5 dB at 300 MHz and keeps the input match. LNA3's input conductance is gb whatever ga is, so ga is the control: the bleed is switched off and a second follower MA2, beside MA in MA's p-well, takes the bleed's current. MB's current, the stack's DC levels and the supply current stay where they are. No switch sits in the signal path, since every switch is at the DC end of a gate network. The budget behind the sizes is in "Gain step: budget from the core's y-parameters".

## Pin

| Pin | Direction | Description |
|---|---|---|
| gain_lo | input | static 1.8 V logic held by the receiver: low for high gain, high for about 5 dB less; the last pin of `virma` and `virma_analog` |

The trim search measures MB's replica alone, so a change of `gain_lo` needs no new search, and the search sets the same code in both settings. `gain_lo` is held through power-down at either level. The specification's rows apply with `gain_lo` low.

## Circuit

The gain-step section of the core schematic holds:

| Device | Size | Reason |
|---|---|---|
| MA2 | nfet W 30, L 0.25, 6 fingers of 5 um, drains inside | carries the bleed's 0.7 mA at MA's VGS, so core_out holds its level; MA's finger width so that it extends MA's p-well; L 0.25 halves the idle gate-to-well capacitance of an L 0.4 copy while the flicker noise keeps the NF rise under 0.7 dB |
| CC2 | MiM metal 4 to 5 (cap_mim_m3_2), 50 x 50 um, 5 pF | drawn beside the switches below the core's other capacitors, in space the core already had; 5 pF with RA2 as MA's CC with RA |
| RA2 | res_high_po W 0.35, L 13.5 (14 k) | as RA: 70 ns with CC2 and the same gate noise share |
| MSA1, MSA3 | pfet W 4 L 0.15, nfet W 1 L 0.15 | connect RA2's DC end to `vga` with `gain_lo` high; MSA1 is wide because near `vga` a minimum pMOS has little overdrive at ss_cold |
| MSA2 | nfet W 1 L 0.15 | holds RA2's DC end at vss with `gain_lo` low, so MA2 rests at VGS = -0.34 to -0.56 V |
| MSL1, MSL3 | pfet and nfet W 1 L 0.15 | connect the bleed filter's DC end (RLF) to `vbl` with `gain_lo` low |
| MSL2 | pfet W 0.42 L 2 | pulls RLF's DC end to vdd with `gain_lo` high; long, so the bleed fades over about 150 ns while MA2 comes on |
| MPI, MNI | W 2 / W 1, L 0.15 | inverter for `gain_high` |

MA2's six fingers widen MA's p-well from 60.4 to 92.6 um2 (perimeter 31.1 to 39.3 um), the sizes that the layout script prints, and the loads include carries that junction on core_out. MA2's source and well stay on core_out, its drain on vdd, as MA's.

The switches only move DC levels, so their size sets the timing of a change and nothing else. All new nodes sit inside the core leaf.

### Power-down

No new clamp is needed, so the power-down leaf is unchanged. In power-down the clamps hold `vga` at vss and `vbl` at vdd, so RA2's DC end goes to vss in either setting (through MSA2, or through MSA1 and MSA3 from the clamped `vga`) and the bleed's filter to vdd (through MSL2, or through MSL1 and MSL3 from the clamped `vbl`). The inverter draws no static current while `gain_lo` is held. The power-down bench at ff_hot (schematic) gives 0.196 uA with `gain_lo` low and 0.291 uA with `gain_lo` high, against 0.196 uA without the gain step. The whole-macro power-down bench (macro configuration, schematic, logic in transistors, `gain_lo` low) gives 0.196 uA.

## Figures

The figures in this section are from the schematic view (`signoff sim ... --samples 0 --schematic`), with the loads include and the estimated well, run before the core was drawn with the gain step; the drawn figures follow in "Drawn core". "Before" is the same bench on the schematics without the gain step.

### High-gain setting (gain_lo low)

ac bench: least gain and largest S11 from 50 MHz to 1 GHz over the searched code and its neighbours, largest NF from 100 MHz to 1 GHz, least K and B1 from 10 MHz to 10 GHz.

| Corner | code | gain, dB (before) | S11, dB (before) | NF, dB (before) | K (before) | B1 |
|---|---|---|---|---|---|---|
| tt | 13 | 12.44 (12.73) | -20.2 (-19.5) | 7.11 (7.10) | 3.68 (4.83) | 0.42 |
| ss_hot | 15 | 11.66 (12.04) | -19.4 (-19.2) | 7.70 (7.69) | 4.19 (5.49) | 0.46 |
| ss_cold | 9 | 11.40 (11.76) | -19.7 (-19.6) | 6.37 (6.36) | 4.11 (5.40) | 0.45 |
| ff_cold | 12 | 13.18 (13.38) | -16.4 (-16.0) | 6.42 (6.41) | 3.27 (4.34) | 0.39 |
| ff_hot | 18 | 13.19 (13.41) | -17.5 (-17.0) | 7.72 (7.70) | 3.28 (4.31) | 0.39 |

The idle MA2 costs 0.20 to 0.37 dB of least gain, more than the 0.1 dB that we set as the gain step's allowance at ss_cold. Both attempts are recorded ("Gain step, high-gain cost", attempts 1 and 2). Under mismatch (ac bench, 30 samples at ss_cold) the least gain is 10.85 dB with the project's seed and 10.52 dB with seed 7, against 11.17 and 10.84 dB without the gain step. The same 0.32 dB taken off the 10.67 and 10.35 dB recorded with every leaf extracted (Mismatch runs, ac at ss_cold) would leave about 10.35 and 10.03 dB for the 10 dB own row, so the output-node cuts of the core's layout must land before `gain_lo` (review of the plan for the modes, RM4). S11 and NF hardly move. IIP3 (linearity bench) is -5.71 dBm at tt (before -5.77), -5.17 at ss_hot (-4.97), -10.70 at ss_cold (-11.02), -7.78 at ff_cold (-7.92) and -2.54 dBm at ff_hot (-2.31). The wake bench at tt gives 640 ns, 14.37 dB and 4.44 mW, the sensor bench a decision margin of 40.9 ns and the model bench a gain error of 0.015 dB.

### Low-gain setting (gain_lo high)

ac bench with `--at gain_lo=1`, same figures; linearity bench with `--at gain_lo=1`.

| Corner | code | gain, dB | S11, dB | NF, dB | K | B1 | IIP3, dBm | IIP2, dBm |
|---|---|---|---|---|---|---|---|---|
| tt | 13 | 8.72 | -20.5 | 7.50 | 4.38 | 0.59 | 3.48 | 6.10 |
| ss_hot | 15 | 8.52 | -25.0 | 7.93 | 4.76 | 0.61 | 2.52 | 6.73 |
| ss_cold | 9 | 8.08 | -23.8 | 6.70 | 4.77 | 0.62 | -0.12 | 2.45 |
| ff_cold | 12 | 8.88 | -14.9 | 7.05 | 4.40 | 0.61 | 3.48 | 5.25 |
| ff_hot | 18 | 9.25 | -15.9 | 8.14 | 4.18 | 0.58 | 6.53 | 9.51 |

MA's gate-source swing falls with gb/ga, so IIP3 rises by 8 to 11 dB. The supply current is the same in both settings within 2 uA at every corner (budget bench).

### Both settings in one deck

gain_setting bench: the trim search with `gain_lo` low and high, then at the code of the high-gain search the gain at 300 MHz and the largest NF from 100 MHz to 1 GHz in each setting.

| Corner | code, gain_lo low / high | gain at 300 MHz, high / low, dB | step, dB | NF high / low, dB | NF rise, dB |
|---|---|---|---|---|---|
| tt | 13 / 13 | 14.37 / 9.26 | 5.11 | 7.07 / 7.48 | 0.41 |
| ss_hot | 15 / 15 | 14.11 / 9.24 | 4.87 | 7.65 / 7.90 | 0.25 |
| ss_cold | 9 / 9 | 13.97 / 8.81 | 5.16 | 6.31 / 6.68 | 0.37 |
| ff_cold | 12 / 12 | 14.53 / 9.25 | 5.28 | 6.39 / 7.04 | 0.65 |
| ff_hot | 18 / 18 | 14.60 / 9.64 | 4.96 | 7.68 / 8.13 | 0.45 |

### Change of gain_lo

gain_change bench: the code is searched once with `gain_lo` low and held, and `gain_lo` rises at 100 ns and falls at 1100 ns with a -40 dBm tone at 300 MHz. The gain is tracked over windows of three periods, with a quiet run subtracted, against the settled gain of the setting it goes to.

| Corner | to low gain, ns | to high gain, ns |
|---|---|---|
| tt | 220 | 180 |
| ss_hot | 130 | 220 |
| ss_cold | 350 | 220 |
| ff_cold | 180 | 140 |
| ff_hot | 180 | 150 |

During the hand-over core_out drops by about 0.1 V and the gain falls 1.5 to 3 dB under the low-gain value for about 100 ns ("Gain change slow at ss_cold"), so the receiver should change `gain_lo` between bursts.

### Stability of the core alone

The core stability bench now sweeps both settings over codes 0 to 31 (core configuration, schematic).

| Corner | least K, high / low | least B1, high / low |
|---|---|---|
| tt | 3.62 / 4.20 | 0.37 / 0.57 |
| ss_hot | 2.01 / 4.70 | 0.34 / 0.61 |
| ss_cold | 3.28 / 4.64 | 0.37 / 0.61 |
| ff_cold | 3.11 / 3.79 | 0.35 / 0.53 |
| ff_hot | 3.27 / 3.81 | 0.35 / 0.53 |

Without the gain step the same bench gives 4.75 at tt and 2.01 at ss_hot.

## Second-order products in both settings

Block bench `im2_shares` at tt, code 13, two tones of -30 dBm at 400 and 410 MHz (`--at gain_lo=1` for the low-gain setting). MA2 is now among the devices whose generated current is fitted and carried to rf_out. Gain is the tone at rf_out over the tone at rf_in.

| | high gain | | low gain | |
|---|---|---|---|---|
| gain at 400 to 410 MHz | 14.18 dB | | 9.23 dB | |
| product | 10 MHz (dBc, deg) | 810 MHz (dBc, deg) | 10 MHz (dBc, deg) | 810 MHz (dBc, deg) |
| MA | -25.7, -2 | -27.4, 97 | -42.9, -1 | -43.2, 139 |
| MA2 | idle | idle | -36.9, -1 | -37.2, 139 |
| MB | -44.7, 6 | -37.5, 66 | -43.5, -171 | -43.1, 1 |
| bleed | -79.8, 179 | -81.2, -64 | off | off |
| sum of the shares | -24.8 | -25.2 | -36.5 | -35.8 |
| measured at rf_out | -24.1 | -25.0 | -37.3 | -37.6 |

In the low-gain setting the followers' gate-source swing falls and the measured products drop by about 13 dB. MA2, with 1.5 times MA's current, makes most of them. MB's difference product is now in antiphase with the followers' and takes about 3 dB off their sum. IIP2 at tt is -5.9 dBm in the high-gain setting and 6.1 dBm in the low-gain one (linearity bench).

## Rows

| Row | Figure | Limit | Worst on the schematic |
|---|---|---|---|
| gain_step | gain_setting.step_db | 4.5 to 6.0 dB | 4.87 dB (ss_hot), 5.28 dB (ff_cold) |
| gain_step_code | gain_setting.code_difference | at most 0 | 0 |
| nf_low_gain | gain_setting.nf_rise_db | at most 1 dB | 0.65 dB (ff_cold) |
| s11_low_gain | ac.s11_db, gain_lo = 1 | at most -9 dB | -14.9 dB (ff_cold) |
| iip3_low_gain | linearity.iip3_dbm, gain_lo = 1 | at least -12 dBm | -0.12 dBm (ss_cold) |
| stability_k_low_gain | ac.k_min, gain_lo = 1 | at least 1 | 4.18 (ff_hot) |
| stability_b_low_gain | ac.b1_min, gain_lo = 1 | at least 0 | 0.58 (ff_hot) |
| gain_change_settling | gain_change.settle_ns | at most 500 ns | 350 ns (ss_cold) |

The step window is the budget's 4.9 to 5.3 dB with room for mismatch and for the drawn output node. The planted fault `core_ma2_switch_polarity` gives MSA1 and MSA2 `gain_lo` in place of `gain_high`. At tt the gain_setting bench then gives a step of 12.2 dB (high-gain gain 12.2 dB at 300 MHz, low-gain gain near 0 dB), which the gain_step row catches.

## Drawn core

The layout is described in "Gain step in the drawn core and macro". The figures below were taken before R_ref was made 7.4 % lower (note "Gain under mismatch at ss_cold with the gain step drawn"), from the extracted core with the other leaves extracted too, one bench at one corner (`signoff sim signoff/virma.toml BENCH --corner C --samples 0`, run folders kept outside the repository).

| Corner | gain high / low, dB | S11 high / low, dB | NF high / low, dB | K low | step at 300 MHz, dB | NF rise, dB | IIP3 low, dBm | settling, ns |
|---|---|---|---|---|---|---|---|---|
| tt | 11.94 / 8.52 | -17.4 / -18.7 | 7.12 / 7.55 | 3.83 | 5.06 | 0.46 | 3.02 | 240 |
| ss_hot | 11.11 / 8.27 | -16.7 / -20.2 | 7.72 / 7.97 | 4.15 | 4.83 | 0.28 | 2.14 | 240 |
| ss_cold | 10.81 / 7.83 | -16.9 / -19.6 | 6.39 / 6.75 | 4.05 | 5.12 | 0.40 | -0.76 | 380 |
| ff_cold | 12.76 / 8.71 | -15.1 / -14.3 | 6.42 / 7.10 | 3.88 | 5.23 | 0.71 | 3.02 | 190 |
| ff_hot | 12.77 / 9.06 | -15.7 / -15.2 | 7.71 / 8.19 | 3.75 | 4.91 | 0.51 | 6.21 | 200 |

Gain, S11, NF and K come from the ac bench, the step and the NF rise from the gain_setting bench, IIP3 from the linearity bench and the settling from the gain_change bench. The search sets the same code in both settings at every corner. The model bench at tt gives a gain error of 0.016 dB, the worse of the two settings, and the core stability bench a least K of 2.07 at ss_hot (code 31, high-gain setting) and 3.92 in the low-gain setting. On the drawn core the idle MA2 takes 0.41 dB of high-gain gain at ss_cold (10.81 dB against 11.22 dB before the gain step), 0.04 dB more than on the schematic.

## Not run

- Mismatch in the low-gain setting, and the crossings in either setting.
- The whole-macro wake-up with the gain step.
