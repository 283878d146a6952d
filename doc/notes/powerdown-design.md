# Power-down switches

## Design

`virma_powerdown` holds every bias node of the macro at its off rail while `pd` is high. It contains a transistor-level inverter that makes `pdb`, a series switch in the reference path, and one clamp a node. No node is clamped to both rails.

| device | type, W/L (um) | gate | job |
|---|---|---|---|
| MIP, MIN | pfet 1/0.15, nfet 0.5/0.15 | `pd` | inverter, gives `pdb` |
| MTN | nfet 8/0.3 | `pdb` | series switch from `iref` to `iref_int` |
| MTP | pfet 2/0.3 | `pd` | pMOS half of the same switch |
| MC_iref_int | nfet 0.42/0.15 | `pd` | `iref_int` to vss |
| MC_vmaster, MC_vbn, MC_vbc, MC_vga | nfet 1/0.15 | `pd` | node to vss |
| MC_vgb | nfet 2/0.15 | `pd` | `vgb` to vss, discharges Cdec through Rg |
| MC_rf_out | nfet 0.42/0.15 | `pd` | `rf_out` to vss |
| MC_vbp | pfet 1/0.5 | `pdb` | `vbp` to vdd |

When the switch opens, the bench mirror that feeds `iref` loses its compliance and its output rises to its own supply, so no reference current flows. `vbp` at vdd turns every DAC source off, and `vmaster`, `vbn` and `vbc` at vss turn off every nMOS mirror. The core's bias replicas are fed from `vbn`, so they stop too, and the `vgb` and `vga` clamps only hold the nodes.

The switch carries iref at about 0.6 to 0.7 V, where the nMOS half does almost all the work. The pMOS half is kept narrow, and both use L=0.3 to cut the off-state leakage from the `iref` pin.

The `rf_out` clamp is a minimum device. Its drain junction is 0.19 fF at ff_hot and 0.27 fF at ss_cold from the operating point, and its overlap capacitance is of the same order, so it adds well under 1 fF to the output node.

## Results

Figures are from a development testbench of `virma_dac` and `virma_powerdown` together, run through signoff sim on the schematic netlists at the locked corners. The bench feeds `iref` from a kit pMOS mirror on its own bench supply, drives the code pins (code 10) with sky130_fd_sc_hd__buf_2 on a separate supply, and stands in for the core with bias replicas fed from `vbn` on a third supply (pMOS mirrors into nMOS diodes and res_high_po at `vgb` and `vga`, 10 pF Cdec behind 5 kohm, 5 pF Cc, a source follower on `rf_out` and a 250 fF load). `pd` rises at 100 ns and falls at 3 us. Power-down figures are averages over 2.5 to 3 us of the transient.

| figure | ff_hot | ss_cold |
|---|---|---|
| DAC and switches, supply current with `pd` low, code 10 (uA) | 165.9 | 126.4 |
| DAC and switches, supply current with `pd` high (uA) | 0.159 | 0.002 |
| current still taken from the bench reference pin (nA) | 0.05 | 0.002 |
| `iref` pin voltage with `pd` high (V) | 1.98 | 1.62 |
| `iref` pin voltage with `pd` low (V) | 0.608 | 0.723 |
| drop across the closed switch (mV) | 6.9 | 31 |
| core stand-in supply current with `pd` high (nA) | 1.5 | 1.0 |
| all clamps together with `pd` low (nA) | 0.09 | below 0.001 |
| `vmaster` within 1 % of its value after release (ns) | 125 | 172 |
| `vmaster` within 0.8 mV (a quarter LSB) after release (ns) | 182 | 255 |
| reference current before and after power-down (uA) | 22.003, 22.003 | 17.889, 17.889 |

Clamp currents with `pd` high at ff_hot:

| clamp | current (nA) |
|---|---|
| `iref_int` | 0.05 |
| `vmaster` | 0.84 |
| `vbn` | 0.11 |
| `vbc` | 4.5 |
| `vgb` | 3.6 |
| `vga` | 2.3 |
| `rf_out` | 0.05 |
| `vbp` | 0.41 |

At ss_cold the device current probes of the clamps read up to 57 nA (`vbc`) while the whole supply current is 1.9 nA, so we do not use them there. The rest of the 0.16 uA at ff_hot is off-state leakage of the six minimum-length inverters (`pd` and the five code complements) and of the DAC sources. The clamps pull every node within 1 uV of its rail.

## Design failures

**Reference leaking through the open switch.** The first cut had no clamp on `iref_int` and a switch of nfet 4/0.15 and pfet 8/0.15. At ff_hot its off-state leakage from the `iref` pin, which sits at 1.98 V, charged the input diode to 0.33 V. The copy into the pMOS diode then pulled 194 nA through the `vbp` clamp, and the supply current in power-down was 0.354 uA. We added a minimum clamp on `iref_int` and moved the switch to L=0.3. The leakage from the pin fell to 0.05 nA and the supply current to 0.16 uA.

**Slow release.** With the DAC's first long-channel units (L=4) the `vbp` node carried about 14 pF of pMOS gate, and iref alone slewed it. `vmaster` took 366 ns at ff_hot and 486 ns at ss_cold to come within 1 % after `pd` fell, which is most of the wake-up budget. The DAC now uses L=2 units and a 2 x iref copy into its pMOS diode, which gives 125 ns and 172 ns. The filter charge that `vmaster` must supply through R1 sets most of what is left.
