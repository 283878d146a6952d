# VIRMA

VIRMA is a wideband low-noise amplifier hard macro for a SKY130 multi-band receiver. It amplifies 50 MHz to 1 GHz from a 50 ohm source into the 250 fF gate of an on-chip mixer, holds its 50 ohm input match with a bias trim that a binary search sets at every power-down release, and draws microamps while powered down.

The core is the two-VCCS topology of "Systematic generation of wide band CMOS low-noise amplifier topologies" (LNA3, Table 6): a common-gate device MB gives the input conductance gb and a source follower MA gives ga, so Zin = 1/gb and the unloaded gain is 1 + gb/ga. A scaled replica of MB is compared with a res_high_po reference resistor, and the search moves a 5-bit bias DAC until the replica's gm meets the target. Because gb tracks the replica, the trim holds both the match and the gain over process, supply and temperature.

A pMOS bleed from VDD to the output carries 14/24 of MB's current, so MA runs at a lower gate-source voltage and the stack keeps its saturation margin at 1.62 V. The bleed, MB and MA take their gate bias from replicas in the schematic leaf `virma_bias`, which all follow the DAC, so the whole stack scales with the trimmed current. A 16 ohm poly resistor in series with the output damps the core near 10 GHz.

```
                    +----------------------------------------------+
   rf_in  ---||-----+--> virma_core: MB, MA, sink, bleed, RO --------+--> rf_out (250 fF mixer gate)
   (1 nF, off-chip) |     gm replica M1/M2 + R_ref, virma_bias       |
                    |        | sense_p/sense_n        ^ vbn, vmaster |
                    |        v                        |              |
                    |   virma_comparator --> inv --> cmp             |
                    |                                  |             |
   clk, pd ---------+--> virma_search (SystemVerilog) --> code[4:0] -+--> buf --> virma_dac
                    |                                                |        (iref_int, vbc)
   iref, pd --------+--> virma_powerdown: iref switch, clamps -------+
                    +----------------------------------------------+
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| rf_in | input | RF input, about 0.3 V DC; AC-couple with at most 1 nF |
| rf_out | output | to the mixer gate (250 fF), about 0.5 V DC; held at vss in power-down |
| iref | input | 20 uA (plus or minus 10 %) sourced into the pin from a supply with compliance |
| pd | input | power-down, active high; asynchronous reset of the search |
| clk | input | 50 MHz search clock; may run in power-down |
| done | output | high once the search has set the code, until the next power-down |

`pd` must be high while the supply rises and until it is valid, because it is the only reset of the search logic. The first trim follows its release. A receiver that runs continuously must still pulse `pd` once after power-up.

The code is held at the reset code (10) until the search runs, so the LNA amplifies, untrimmed, with no clock.

## Results

The table is the spec table of `signoff run signoff/virma.toml`, run on the commit that added it. `virma_core` is the drawn core as Magic extracts it (capacitance only), and the other leaves are transistor schematics with estimated wire loads between them. signoff labels every row "on the schematic" because not every leaf is drawn. The rows on the core alone are from `signoff run signoff/core.toml`. Each worst case is over the five locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot).

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Gain, 50 MHz to 1 GHz, after trim | at least 10 dB | 11.3 dB | ss_cold | met |
| Gain over 30 mismatch samples at ss_hot, ss_cold, ff_cold (own row) | at least 10 dB | 10.4 dB | ss_cold | met |
| S11, 50 MHz to 1 GHz, after trim | at most -9 dB | -15.1 dB | ff_cold | met |
| S11 after trim, 30 mismatch samples | at most -9 dB | -16.8 dB | tt | met |
| S11 over 30 mismatch samples at ss_hot, ss_cold, ff_cold (own row) | at most -9 dB | -13.8 dB | ff_cold | met |
| S11 at the reset code (printed only) | none | -16.5 dB | ss_hot | |
| NF, 100 MHz to 1 GHz | at most 5 dB | 7.8 dB | ss_hot | **missed** |
| NF at tt (stretch) | at most 3.5 dB | 7.1 dB | tt | missed |
| Rollett K, 10 MHz to 10 GHz | above 1 | 3.43 | ff_cold | met |
| B1, 10 MHz to 10 GHz | above 0 | 0.39 | ff_cold | met |
| Rollett K of the core alone, codes 0 to 31 | above 1 | 2.06 | ss_hot | met |
| IIP3, 400 and 410 MHz | at least -12 dBm | -10.9 dBm | ss_cold | met |
| IIP2 at tt (stretch) | at least +15 dBm | -5.7 dBm | tt | missed |
| DAC step at the comparator | at least 40 mV | 132 mV | ss_hot | met |
| Hysteresis over DAC step | at most 0.25 | 0.073 | ss_hot | met |
| Decision margin of the search (own row) | at least 0 ns | 22.7 ns | ss_cold | met |
| Gain at 300 MHz in transient with the logic, tt | at least 10 dB | 14.3 dB | tt | met |
| Gain at 300 MHz in transient with the logic | at least 10 dB | 13.9 dB | ss_cold | met |
| Wake-up to within 1 dB of the final gain | at most 1000 ns | 540 ns | ff_hot | met |
| Active power | at most 16 mW | 4.4 mW | tt | met |
| Power-down current, analog part only | at most 5 uA | 0.18 uA | ff_hot | met |
| Logic's code against the settled search (own row) | at most 1 | 1 | ss_cold | met |

The specification asks for IIP3 on schematic transistors. The linearity bench runs on the same netlists as the other benches, so the figure above is from the extracted core. The noise figure misses its limit at every corner. Three budgeted design changes are recorded in `doc/notes/core-noise-figure.md`, and none came below 6.6 dB at tt, because the kit's transistor noise puts this topology's floor near 6.5 dB. The power-down figure leaves out the search logic, whose gate netlist is not simulated yet. The drawn core passes DRC in Magic and KLayout and matches its schematic in LVS. The model, the logic bench, the reset test, the stock flow, two of the four planted faults and the datasheet are not built yet. Every open item is listed in `signoff/pending`. Mismatch and crossing runs beyond CI are recorded in `doc/mismatch.rst` and `doc/crossings.rst`.

## Building and testing

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Magic, Netgen and KLayout, OpenROAD and Yosys (with read_slang) with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The layout picture needs the Python of `$PYTHON_EXE`, which has the klayout module. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

```
mkdir -p ~/.xschem
make
```

`make` netlists the xschem leaves, builds the search logic for d_cosim and through the stock OpenROAD flow, draws the core and runs every bench at the typical corner. `make test` is the test command. It runs the build, the unit tests of the bench measurements, a lint of the logic, and `signoff run` on each configuration in `signoff/`. `.ci/run` installs what is missing and calls `make test`.

Runs too long for CI are make targets that rewrite their records: `make mismatch` (ac and sensor with 30 samples at every corner, wake with 10 at ss_hot and ff_cold, into `doc/mismatch.rst`) and `make crossings` (ac, linearity, sensor and powerdown at the crossings of the supply, temperature and process ranges in `benches/crossings/crossings.toml`, into `doc/crossings.rst`). `make layout-png` redraws `doc/virma_core_layout.png`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: `virma_comparator` drawn by hand, and `virma_core`, `virma_bias`, `virma_dac` and `virma_powerdown` typed out by `gen_core.py` and `gen_dac_powerdown.py` (`make schematics`) |
| `layout/` | `virma_core.tcl`, the Magic script that draws the core (`make layout`), and the script of its picture |
| `spice/` | the hand-written assembly `virma_analog` |
| `rtl/` | `virma_search` and its d_cosim wrapper |
| `flow/` | the stock OpenROAD flow of `virma_search` on sky130hd (`make flow`), the converter of its gate netlist for the powerdown bench, and the figures of the `flow` bench |
| `benches/` | the signoff decks (`ac`, `linearity`, `sensor`, `wake`, `powerdown`), their shared control includes and figure script, and block benches in `benches/blocks/` |
| `signoff/` | configurations (`virma.toml` for the macro, `core.toml` for the drawn core), locked limits and the list of open items |
| `tests/` | unit tests of the measurements and records, test cases, planted faults |
| `doc/` | design review, design notes, run times, mismatch and crossing records, the layout picture |
