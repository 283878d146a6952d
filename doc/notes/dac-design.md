# Bias current DAC

## Design

The DAC turns the bench reference current into the master bias of the core. iref enters `iref_int` and is sunk by an nMOS diode of four units (nfet_01v8 W=8 L=2). Eight equal units copy twice iref into a pMOS diode of sixteen units (pfet_01v8 W=4 L=2), so each pMOS unit carries iref/8 (2.5 uA at tt). The pMOS gate is `vbp`. The copy is twice iref so that `vbp` slews fast enough after power-down.

Every unit source is its own instance and feeds the master device through its own small pMOS switch (W=1 L=0.15):

- 8 base units, each through a switch whose gate is tied to vss;
- bit k has 2^k units, each with a steering pair that sends its current to `vmaster` when the bit is high and to vss when it is low, so the source never turns off;
- one transistor-level inverter a bit makes the complement that drives the master-side switch;
- each pMOS diode unit also has a switch with its gate at vss, between its drain and `vbp`.

The switch that conducts sets the unit drain at about |Vth| above its gate. Every unit, the diode units included, therefore sees nearly the same drain voltage whatever the code, which keeps DNL and the diode-to-unit error small without a cascode that would not fit at 1.62 V.

Idac(code) = (8 + code) * iref / 8 flows into four separate diode-connected nfet_01v8 W=4 L=0.5, the unit that the core mirrors. `vbn` is `vmaster` through two RC sections of res_high_po and cap_mim_m3_1. `vbc` is an nfet_01v8 W=2 L=1 diode fed by four more pMOS units, so it carries iref/2 whatever the code.

| part | devices | value at tt |
|---|---|---|
| input diode | 4 x nfet W=8 L=2 | 20 uA into `iref_int` |
| copy into pMOS diode | 8 x nfet W=8 L=2 | 40 uA |
| pMOS diode | 16 x pfet W=4 L=2, each with a fixed switch | `vbp` |
| unit sources | 8 base + 31 steered + 4 for `vbc`, pfet W=4 L=2 | 2.5 uA each |
| switches | 16 + 8 fixed, 62 steering, pfet W=1 L=0.15 | |
| code inverters | 5 x (pfet W=1, nfet W=0.5), L=0.15 | |
| master | 4 x nfet W=4 L=0.5, diode | 0.66 to 0.77 V |
| filter section 1 | R1 W=0.35 L=28 (31 kohm), C1 15.5 x 15.5 um (0.49 pF) | tau 15 ns |
| filter section 2 | R2 W=0.35 L=14 (14.9 kohm), C2 15.5 x 15.5 um (0.49 pF) | tau about 11 ns with the gate bias replicas' 16 units |
| comparator bias | nfet W=2 L=1, diode | 10.0 uA |

R and C values are from an operating point and an ac run of the kit models at tt. The second section counts on the 16 master units of the gate bias replicas on `vbn`. Without that load its time constant is 7.3 ns.

R1 is about 15 times the master diode's 1/gm at code 10, so the current that charges the filter after a code step takes little from the master diode and `vmaster` settles in a few ns. The trim sensor is fed from `vmaster` and needs that (see the sensor notes).

## Results

All figures are from the dac_codes testbench on the schematic netlist, run through signoff sim at the locked corners (process, supply, temperature, resistor and capacitor corner, and iref of 18, 20 or 22 uA from a bench pMOS mirror). Code pins are driven by sky130_fd_sc_hd__buf_2. `vbn` carries the gate load of the 16 gate bias replica units (W=64 L=0.5), `vmaster` that of the gm replica's four units and the sense common-mode pair (W=24 L=0.5), and `vbc` two comparator units. Error is measured against (8 + code) / 8 times the iref that the bench mirror actually delivers.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| iref delivered (uA) | 19.95 | 17.90 | 17.93 | 21.97 | 22.00 |
| Idac at code 0 (uA) | 19.88 | 17.13 | 17.74 | 22.03 | 22.48 |
| Idac at code 10 (uA) | 44.72 | 38.54 | 39.91 | 49.57 | 50.58 |
| Idac at code 31 (uA) | 96.89 | 83.49 | 86.46 | 107.39 | 109.55 |
| error at code 0 and 31 (%) | -0.36, -0.38 | -4.28, -4.30 | -1.06, -1.09 | +0.30, +0.28 | +2.18, +2.12 |
| worst error (LSB of iref/8) | 0.15 | 1.68 | 0.43 | 0.11 | 0.83 |
| worst DNL (LSB) | 0.0002 | 0.0007 | 0.0004 | 0.0008 | 0.0006 |
| monotonic | yes | yes | yes | yes | yes |
| `vmaster`, code 0 to 31 (V) | 0.663 to 0.769 | 0.717 to 0.806 | 0.642 to 0.757 | 0.693 to 0.786 | 0.619 to 0.741 |
| `vbc` current (uA) | 9.97 | 8.62 | 8.89 | 11.05 | 11.25 |
| filter loss at 100 MHz (dB) | 36.3 | 39.2 | 40.0 | 32.4 | 33.2 |
| `vmaster` to 90 % after 10 to 18 (ns) | 0.5 | 0.6 | 0.6 | 0.4 | 0.5 |
| `vmaster` to 1/4 LSB (ns) | 5.3 | 3.8 | 8.2 | 3.2 | 6.8 |
| `vbn` to 90 % (ns) | 105 | 123 | 130 | 82 | 87 |
| `vbn` to 1/4 LSB (ns) | 155 | 182 | 192 | 122 | 129 |

The error is a gain error. It changes by less than 0.07 % from code 0 to code 31 at every corner, so the pMOS sources keep their compliance with `vmaster` at 0.81 V and 1.62 V. Most of it comes from the nMOS copy, whose drain is `vbp` (about 0.34 V at ss_cold, against 0.69 V on the input diode). The trim loop absorbs a gain error, which only moves the trimmed code (by less than two codes at ss_cold).

Ten fixed-seed mismatch samples at tt (seeds 1 to 10, plain ngspice on the same deck with the kit's mismatch switch on, operating points only) gave a worst DNL of 0.39 LSB, a worst error of 2.6 % and a monotonic DAC in every sample. The worst step of the worst sample is the one from code 15 to 16. A DNL of -0.39 LSB shrinks the comparator step at that code by the same fraction, which the sensor bench must still cover.

The code step in the testbench is 10 to 18, which switches bit 3 off and bit 4 on at the same edge. `vmaster` reaches 90 % within 1 ns and a quarter LSB within 3 to 8 ns. `vbn` follows the two sections. The filter loss drops to 32 to 33 dB at the fast corners, where res_high_po and the MIM capacitor are low. The first filter (7.9 kohm and 1.94 pF in the first section), with the heavier MS gate load that the testbench then carried, gave 34.6 to 42.1 dB and 95 to 149 ns to a quarter LSB.

## Design failures

**Slow `vbn` settling with equal filter sections.** The first cut used 15 kohm and 1 pF in both sections. With the MS gate on the second capacitor the sections load each other, and the slow pole of the ladder sat near 2.6 RC. `vbn` took 190 ns to reach a quarter LSB at tt. We moved the second section to a higher impedance (7.5 kohm with 2 pF, then 15 kohm with 0.5 pF), which gave 120 ns. The lower R1 draws more filter current from `vmaster`, so its quarter-LSB time rose from 26 ns to 37 ns.

**`vmaster` loaded by the filter.** With 7.9 kohm and 1.94 pF in the first section, the filter's charging current after a code step came from the master diode (1/gm about 1.8 kohm), and `vmaster` kept about 15 % of its step for tens of ns. `vmaster` took 33 to 48 ns to reach a quarter LSB, and the trim sensor, which is fed from `vmaster`, took 61 to 63 ns to settle at the ss corners. The first section became 31 kohm and 0.49 pF with the same time constant, and `vmaster` now settles in 3 to 8 ns. A 62 kohm, 0.25 pF section settles the sensor faster still at low codes, but slows `vbn` after power-down and cost another 90 ns of wake-up at ss_hot, so it was not kept.

**Gain error of -6.4 % at ss_cold.** With the nMOS pair at W=4 L=1, the pMOS units at W=4 L=2 and a plain pMOS diode, every code was 6.4 % low at ss_cold. `vbp` sits at 0.32 V there because the pMOS needs 1.3 V of gate drive, so the nMOS copy runs at 0.32 V while the input diode sits at 0.69 V. The pMOS diode also ran at 1.3 V against 0.5 V on the output units. Lengthening everything to L=4 brought the error to -3.4 %, but made the release from power-down too slow (see the power-down notes). The final design keeps L=2, gives each pMOS diode unit the same fixed switch as the output units so both sit at the same drain voltage, and ends at -4.3 % at ss_cold and +2.2 % at ff_hot. A cascode on the nMOS copy would remove the rest but needs a bias that 1.62 V leaves no room for.

## Testbench notes

- In an ngspice control block, `>` is taken as output redirection, so comparisons are written with `gt`.
- Every `op` opens a new plot, so the sweep keeps its results in the `const` plot and passes each value through a string variable.
