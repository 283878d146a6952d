# Comparator with hysteresis

## Design

`virma_comparator` decides the sign of `inp - inn` for the trim search. It is a continuous-time two-stage comparator. An nMOS differential pair works into pMOS diode loads, and a cross-coupled pMOS pair on the same drains gives the hysteresis. The second stage copies the two load currents into a common-source pull-up (M7) and into an nMOS mirror that pulls down (M9 to M11), so `out` swings from rail to rail and drives the kit sky130_fd_sc_hd__inv_2 that follows it in the assembly. `out` is high when `inp > inn`.

The tail is two separate units of the `vbc` diode (nfet_01v8 W=2 L=1), so it carries iref (20 uA at tt). The cross-coupled devices are 20 % wider than the diodes. A trip point is reached when the current of the side that is off exceeds 1.2 times that of the side that is on, which sets the hysteresis through the pair's gm/ID.

| device | type | W/L (um) | role |
|---|---|---|---|
| M0, M12 | nfet_01v8 | 2 / 1 | tail, one `vbc` unit each |
| M1, M2 | nfet_01v8 | 8 / 0.5 | input pair, moderate inversion for a low VGS at 1.0 V common mode |
| M3, M4 | pfet_01v8_lvt | 4 / 1 | diode loads |
| M5, M6 | pfet_01v8_lvt | 4.8 / 1 | cross-coupled loads, ratio 1.2 to the diodes |
| M7 | pfet_01v8_lvt | 2 / 1 | pull-up, half the M3 current |
| M8 | pfet_01v8_lvt | 2 / 1 | half the M4 current into the mirror |
| M9 | nfet_01v8 | 2 / 1 | mirror diode |
| M10, M11 | nfet_01v8 | 2 / 1 | pull-down, two units |

Every matched set is made of separate instances, and every device carries its junction areas from the kit symbol's formulas. The pull-down has twice the strength of the pull-up copy, so with the bias removed (`vbc` clamped in power-down) the equal leakage of M7 and M8 leaves `out` low rather than at mid-supply, where it would draw crowbar current in the inverter.

The loads are low-Vt devices because a standard pfet_01v8 diode drops 1.35 V at ss_cold (10 uA, W=4 L=1), which leaves the input pair in triode at 1.0 V common mode on a 1.62 V supply. The lvt diode drops 0.92 V there.

## Testbench

`comparator_hysteresis` loads the comparator with the kit inverter (2 fF of wire on `out`, 5 fF on `cmp`). `vbc` comes from iref/2 through a kit pMOS mirror on a bench supply into an nfet_01v8 W=2 L=1 diode, as in the DAC. Each input is driven through 60 kohm, the output resistance of the core's sense nodes. The run is one transient:

- 0 to 1 us, the difference is held at -100 mV and then -20 mV, so the latch starts in a known state;
- 1 to 5 us, the difference ramps from -20 mV to +20 mV, and back down from 5.5 to 9.5 us (10 mV/us);
- at 10.5 us and 11 us, the difference steps by 40 mV (-20 to +20 mV and back, 1 ns edges);
- from 11.5 us, one input is held at 0.3 V or at vdd while the other is at the common mode.

It prints `trip_up_mv` and `trip_down_mv` (the difference at the pins when `cmp` crosses vdd/2), `hysteresis_mv`, `offset_mv`, `delay_up_ns`, `delay_down_ns` and `delay_ns` (their worst, from the middle of the input step to `cmp` at vdd/2), `far_errors` (wrong decisions with one input far away) and `idd_ua` (the comparator's own supply current, worst of both states). The common mode is the parameter `cm` (1.2 V by default).

## Results

All figures are from the schematic netlist, through `signoff sim --schematic` of `comparator_hysteresis` with the locked corners (process, supply, temperature, resistor and capacitor corner, iref). The common mode is 1.2 V unless stated.

| corner | trip up (mV) | trip down (mV) | hysteresis (mV) | delay up / down (ns) | idd (uA) | `vbc` (V) |
|---|---|---|---|---|---|---|
| tt | 2.13 | -3.11 | 5.25 | 19.0 / 15.6 | 28.2 | 0.784 |
| ss_cold | 1.89 | -3.13 | 5.01 | 19.7 / 17.6 | 24.9 | 0.816 |
| ss_hot | 2.68 | -3.54 | 6.22 | 21.7 / 17.7 | 25.0 | 0.778 |
| ff_cold | 1.59 | -2.67 | 4.26 | 16.7 / 14.0 | 31.4 | 0.793 |
| ff_hot | 1.58 | -1.83 | 3.41 | 17.7 / 12.8 | 31.4 | 0.759 |

`far_errors` is 0 in every run in this note.

Common-mode range, at the ends that the input range allows:

| corner | cm (V) | hysteresis (mV) | delay (ns) | idd (uA) |
|---|---|---|---|---|
| ss_cold | 1.0 | 5.41 | 20.3 | 24.0 |
| ss_cold | 1.32 | 4.53 | 19.4 | 25.2 |
| ss_hot | 1.0 | 6.72 | 22.2 | 24.2 |
| ss_hot | 1.32 | 5.74 | 21.4 | 25.3 |
| ff_cold | 1.0 | 4.41 | 17.0 | 30.4 |
| ff_cold | 1.68 | 3.65 | 16.2 | 32.8 |
| ff_hot | 1.0 | 3.56 | 18.0 | 30.4 |
| ff_hot | 1.68 | 2.89 | 17.3 | 32.6 |

At ss_cold and 1.0 V the tail sits at 0.24 V and loses about 1 uA, and the pair keeps 0.46 V from drain to source. At ff_hot and 1.68 V the pair's gate is 0.35 V above its drain, at the edge of saturation, and the hysteresis is the lowest of all runs.

Crossings of supply and process, with `--at`:

| corner | vdd (V) | cm (V) | hysteresis (mV) | delay (ns) |
|---|---|---|---|---|
| ff_hot | 1.62 | 1.32 | 2.84 | 17.2 |
| ss_hot | 1.98 | 1.0 | 7.05 | 22.7 |
| ss_cold | 1.98 | 1.68 | 4.70 | 19.2 |

Fixed-seed mismatch, 20 samples (`--samples 20`):

| corner | cm (V) | hysteresis (mV) | offset (mV) | delay (ns) |
|---|---|---|---|---|
| tt | 1.2 | 3.70 to 6.82 (sigma 1.06) | sigma 3.37 | 16.7 to 28.0 |
| ss_cold | 1.0 | 3.63 to 7.01 (sigma 1.15) | sigma 3.57 | 18.3 to 31.5 |
| ss_hot | 1.0 | 4.77 to 8.67 (sigma 1.32) | sigma 3.52 | 19.5 to 35.0 |
| ff_hot | 1.68 | 2.00 to 3.75 (sigma 0.55) | sigma 3.31 | 15.1 to 24.4 |

With the bias removed (`vbc` at 0 V) at ff_hot, `out` rests at 25 mV and the comparator and inverter draw 0.012 uA together, for inputs at 0 V, 0.9 V and 1.98 V (a 20 us transient from a development deck that is not committed).

## Delay in the sensor bench

The search timing uses the delay measured in the sensor bench (see the sensor notes): a copy of the comparator at the trip point's common mode, driven symmetrically through 100 kohm, loaded by the kit inverter, with each step ending a quarter DAC step past the comparator's own trip point. Referring the step to each sample's own trip point keeps the offset out of the overdrive. From `signoff sim signoff/virma.toml sensor`, schematic:

| corner | delay, nominal (ns) | delay over 30 mismatch samples (ns) | hysteresis over 30 samples (mV) |
|---|---|---|---|
| tt | 18.0 | | |
| ss_hot | 20.7 | 18.9 to 22.7 | 6.9 to 18.0 |
| ss_cold | 19.5 | 17.5 to 22.7 | 6.0 to 19.3 |
| ff_cold | 16.5 | | |
| ff_hot | 17.9 | | |

The hysteresis read there is larger than in this note's testbench (9.6 mV against 6.2 mV nominal at ss_hot) because it is read on the drive side of the 100 kohm resistors. The comparator's gate-drain capacitance works against its own switching through the high source resistance. Two speed-ups were tried at ss_hot in plain ngspice runs of the sensor bench's netlist, with the trip read at the pins and without the project's start-up file, and not kept: a third tail unit gave 20.2 ns against 21.6 ns, and loads of W x 0.75 at L=0.75 gave 18.6 ns but cut the hysteresis from 5.8 to 3.5 mV.

## Open points

- The hysteresis stays within 2.8 to 7.1 mV over the corners, common modes and crossings, so hysteresis over a 40 mV step is at most 0.18. With mismatch the samples reach 8.7 mV at ss_hot. The crossing at ss_hot and 1.98 V (7.05 mV nominal) was not run with mismatch, and its upper tail may come near 10 mV.
- Read at the drive side of the sense loads in the sensor bench, the hysteresis reaches 19.3 mV over 30 mismatch samples at ss_cold. The step there is at least 96.9 mV and the ratio at most 0.156, but a step near the 40 mV floor would not cover it.
- The delay test steps across the nominal trip point with about 17 mV of overdrive. A sample whose offset takes up most of that overdrive is slower, which is why the mismatch runs reach 31.5 ns at ss_cold and 35 ns at ss_hot. Only the nominal ss_cold delay (20.3 ns at the worst common mode) is held to 30 ns here.
- No layout, no extraction and no run with the DAC's own `vbc` were made. ff_cold was not run with mismatch.

## Design failures

- **Pair in triode at ss_cold.** With pfet_01v8 loads (W=4 L=1) the on-side drain sat at 0.31 V and the tail at 0.27 V at ss_cold, 1.0 V common mode, and the hysteresis fell to 1.4 mV. The diode drop of the standard pMOS (1.35 V) was the cause. The loads and the second-stage copies were changed to pfet_01v8_lvt, which puts the drain at 0.71 V.
- **Slow decision.** The first cut (one tail unit, 10 uA, and full-size copies M7 and M8) took 34 ns at tt and 36 ns at ss_cold with 1.0 V common mode. The drain on the side that is off sits near vdd and must slew about 0.6 V into the gates of M3, M6 and M7 with a small current difference. The tail was doubled to two units and the copies halved (W=2), which brought ss_cold to 20 ns. A third tail unit gained only 10 % more for 50 % more current, and shorter loads (W=3 L=0.75) gained 18 % but cut the hysteresis at ff_hot to 1.5 mV, so neither was kept.
- **Hysteresis low at ff_hot.** A cross-coupled ratio of 1.125 gave 1.6 to 3.1 mV over the corners, under the intended 3 to 6 mV. This is well under the square-law estimate, probably because the cross-coupled device is still in triode at the trip point. The ratio was raised to 1.2.
