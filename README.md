# VIRMA

VIRMA is a wideband low-noise amplifier hard macro for a SKY130 multi-band receiver. It amplifies 50 MHz to 1 GHz from a 50 ohm source into the 250 fF gate of an on-chip mixer, holds its 50 ohm input match with a bias trim that a binary search sets at every power-down release, and draws microamps while powered down. A static pin, `gain_lo`, lowers the gain by about 5 dB with the match held.

The core is the two-VCCS topology of "Systematic generation of wide band CMOS low-noise amplifier topologies" (LNA3, Table 6): a common-gate device MB gives the input conductance gb and a source follower MA gives ga, so Zin = 1/gb and the unloaded gain is 1 + gb/ga. A scaled replica of MB is compared with a res_high_po reference resistor, and the search moves a 5-bit bias DAC until the replica's gm meets the target. Because gb tracks the replica, the trim holds both the match and the gain over process, supply and temperature.

A pMOS bleed from VDD to the output carries 14/24 of MB's current, so MA runs at a lower gate-source voltage and the stack keeps its saturation margin at 1.62 V. The bleed, MB and MA take their gate bias from replicas in the leaf `virma_bias`, which all follow the DAC, so the whole stack scales with the trimmed current. A 16 ohm poly resistor in series with the output damps the core near 10 GHz. With `gain_lo` high the bleed is switched off and a second follower MA2, in MA's well, takes its current, so ga rises while gb, MB's current and the search's code stay as they are.

Every analog leaf is drawn: its schematic is entered in xschem with wires, and its layout is drawn by its own Magic script. The search logic is placed and routed by the stock OpenROAD flow. The top level places the five leaves, the routed logic and the kit's interface cells in one hard macro of 531.05 by 186.18 um (98,871 um2), with `rf_in` and `gain_lo` on the bottom edge, `rf_out` on the top edge and the logic in the far corner.

```
                      virma hard macro, 531 x 186 um
  clk  pd  done                        iref                      rf_out
 +-^---^----v---------------------------^------------------------^-------+
 | virma_search [routed]  |            | virma_powerdown |       |        |
 | in a vss p-tap ring    |   bias     | [drawn], clamps |  virma_core    |
 | code[4:0] -> buf x5    |   routes   +-----------------+  [drawn]       |
 +------------------------+            | virma_comparator|  MB, MA, sink, |
 | virma_dac [drawn]      | virma_bias | [drawn] + inv   |  bleed, RO,    |
 | iref_int, vbn, vbp,    | [drawn]    | sense_p/sense_n |  gm replica    |
 | vbc, vmaster           |            |   -> cmp        |  MA2, switches |
 +-------------------------------------------------------------^-------^--+
                                                              rf_in gain_lo
                                                              (1 nF off-chip)
```

## Views

| View | File | Make target |
|---|---|---|
| layout (GDS, top cell `virma`) | `build/layout/virma.gds` | `make layout` |
| abstract (LEF) | `build/layout/virma.lef` | `make lef` |
| netlist | `spice/virma.spice`, `spice/virma_analog.spice`, `build/xschem/*.spice`, `build/flow/virma_search.spice` | `make netlists flow` |
| real-number model | `model/virma_model.sv` | `make sweeps` fits it at every corner |

The pin map, the area and the macro's picture are in the datasheet. `signoff run signoff/macro.toml` judges the macro as one cell: DRC, LVS of the whole layout against `spice/virma.spice` with the logic as its gate netlist, the LEF abstract, its extraction and the power-down current of the extracted macro.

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
| gain_lo | input | static 1.8 V logic held by the receiver, low for the specified gain and high for about 5 dB less with the match held; may be held at either level through power-down |

`pd` must be high while the supply rises and until it is valid, because it is the only reset of the search logic. The first trim follows its release. A receiver that runs continuously must still pulse `pd` once after power-up.

The code is held at the reset code (10) until the search runs, so the LNA amplifies, untrimmed, with no clock.

The search measures MB's replica alone and sets the same code in both gain settings, so a change of `gain_lo` needs no new search and leaves `done` high. The gain dips under its low-gain value for up to about 150 ns while the currents hand over, so the receiver should change `gain_lo` between bursts.

## Results

The datasheet (`doc/datasheet.md`) holds the pin map, the electrical table, the modes, the search timing and the plots. Every bench of `signoff/virma.toml` runs on the five analog leaves as Magic extracts them, with their wells at the drawn sizes, the kit's interface cells from their SPICE netlists and the top level's route capacitances as extracted from the drawn macro. From the clean-clone CI run that the datasheet names, at the worst of the five locked corners:

- gain 11.2 dB (ss_cold), S11 -15.1 dB (ff_cold), K 3.65, IIP3 -10.6 dBm (ss_cold), wake-up 790 ns (ss_hot), and power-down current 0.207 uA at ff_hot with the logic's routed gate netlist in kit transistors;
- active power 5.01 mW at tt (code 15), from the wake bench of a later clean-clone CI run on the circuits and layout of commit adc2603, with the gain step drawn; `clk` runs at 50 MHz into the search logic in d_cosim, whose supply current is not included;
- the least gain over 30 mismatch samples at ss_cold 10.7 dB (10.35 dB under a second fixed seed, in the mismatch record);
- the real-number model within 0.026 dB of the transistors at 300 MHz (ss_hot);
- the search logic's testbench and reset test pass, and the stock flow routes it with no violation and with 5.56 ns of setup and 0.155 ns of hold slack at its slow and fast corners;
- the whole macro, as drawn before the gain step, passes DRC, LVS and the check of its LEF abstract as one cell, and draws 0.207 uA in power-down at ff_hot as one extracted cell with its logic in transistors (`signoff/macro.toml`); its wake-up at tt as one extracted cell is 670 ns (`make macro-wake`, recorded in `doc/macro_wake.rst`, not in CI);
- the noise figure misses its 5 dB limit at every corner (7.7 dB at ss_hot, 7.1 dB at tt). The row is marked out of reach after three budgeted attempts, each recorded in its own note under `doc/notes/nf-attempt-*.md`.

The gain step and its pin were drawn after that run. The specification's rows apply with `gain_lo` low. The rows of the gain step hold the low-gain setting and the change between the settings: the step at 300 MHz, the same code in both settings, the rise of the noise figure, S11, IIP3, K and B1 with `gain_lo` high, and the settling of a change. The datasheet gives their figures from runs on the extracted leaves with the gain step drawn, made outside CI, and plots the gain in both settings.

Each leaf passes DRC in Magic and KLayout, matches its xschem schematic in LVS, and meets the rows of its own configuration on its extracted layout, except the bias leaf's saturation row. Every planted fault under `tests/faults/` is caught by `signoff run`. The open items in `signoff/pending` are the noise figure, printed as out of reach, and the bias leaf's saturation row over codes 0 to 30, which the MA stack's headroom at 1.62 V bounds (note "Bias chain against the trim range"). Mismatch, crossing and model sweep runs beyond CI are recorded in `doc/mismatch.rst`, `doc/crossings.rst` and `doc/sweeps.rst`. The mismatch record's ac sections at ss_cold and its sensor section at ss_cold, and the crossing record's ac sections, ran with the drawn routes; its other sections ran with the estimated wires that came before. `doc/sweeps.rst` has not been rerun since the leaves were drawn.

## Building and testing

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Magic, Netgen and KLayout, OpenROAD and Yosys (with read_slang) with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The layout picture needs the Python of `$PYTHON_EXE`, which has the klayout module, and `make plots` installs matplotlib (with NumPy) from the Python package index into a virtual environment under `build/`. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

```
mkdir -p ~/.xschem
make
```

`make` netlists the xschem leaves, builds the search logic for d_cosim and through the stock OpenROAD flow, draws every leaf and runs every bench at the typical corner, side by side, each in its own folder under `build/sims/`. `make test` is the test command. It runs the build, the unit tests of the bench measurements, the model's fit and the flow's figures, a lint of the logic, and `signoff run` on each configuration in `signoff/`, side by side, the drawn macro's first. `make lef` writes the macro's LEF abstract from its GDS. `make logic` and `make reset` run the search logic's testbench and reset test in Icarus alone. `.ci/run` installs what is missing and calls `make test`.

Runs too long for CI are make targets that rewrite their records: `make mismatch` (ac and sensor with 30 samples at every corner, ac at ss_cold again under a second fixed seed, wake with 10 at ss_hot and ff_cold, into `doc/mismatch.rst`) and `make crossings` (ac, linearity, sensor and powerdown at the crossings of the supply, temperature and process ranges in `benches/crossings/crossings.toml`, and ac alone at the five corners and at tt with `iref` 25 % low and high, into `doc/crossings.rst`, with ac at `ss_low_rc_hot`, where the search reaches its highest codes, run with 30 mismatch samples under both seeds). `make gain-margin` reruns the two ac runs at ss_cold and `make trim` every ac run of the crossing record, and each puts its sections into the record in place of the older ones. `make macro-wake` runs the wake bench at tt on the whole extracted macro, with the search logic in kit transistors, into `doc/macro_wake.rst`, and `make route-caps` prints the capacitance that the top level's routes add to each net between the leaves, which the loads include takes. `make sweeps` fits the real-number model at every corner and records the gain at every code and the search's landing code against R_ref and gb spread in `doc/sweeps.rst`. `make plots` reruns the ac bench at the five corners, in both gain settings, and the wake bench at tt and redraws the datasheet's plots in `doc/plots/` and the pictures of the macro and its leaves, `doc/virma_layout.png` and `doc/virma_LEAF_layout.png` (`make layout-png`).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the five leaf schematics, drawn in xschem with wires; unit arrays are bus instances |
| `layout/` | one Magic script a leaf (`virma_core.tcl`, `virma_dac.tcl`, `virma_bias.tcl`, `virma_comparator.tcl`, `virma_powerdown.tcl`) and the top level's (`virma.tcl`), which `make layout` runs into `build/layout/`, the drawing procedures that they all source (`primitives.tcl`), the script of the macro's LEF abstract (`abstract.tcl`), the route capacitances of the top level (`route_caps.py`, `make route-caps`) and the script of the pictures |
| `spice/` | the macro's top subcircuit `virma` (the assembly and the search logic's gate netlist), the hand-written assembly `virma_analog` (connectivity only) and `virma_loads`, the well junctions that the extraction does not see and the wires between leaves, which every bench adds |
| `rtl/` | `virma_search` and its d_cosim wrapper |
| `model/` | `virma_model`, the real-number model of the core's gain against frequency and code, with its replica comparator |
| `flow/` | the stock OpenROAD flow of `virma_search` on sky130hd (`make flow`), the converter of its gate netlist for the powerdown bench, and the figures of the `flow` bench |
| `benches/` | the signoff decks (`ac`, `linearity`, `sensor`, `wake`, `powerdown`, `model`, and `macro_wake` and `macro_powerdown` on the whole macro), their shared control includes and figure scripts, the model's fit and sweeps, the logic's testbench and reset test in `benches/logic/`, the datasheet plots, block benches in `benches/blocks/`, and the benches of each drawn leaf alone in `benches/leaves/` |
| `signoff/` | configurations (`virma.toml` for the macro's rows, `macro.toml` for the drawn macro as one cell, and `core.toml`, `dac.toml`, `bias.toml`, `comparator.toml` and `powerdown.toml`, one for each drawn leaf with its own row), locked limits, the leaves' corners in `include/`, and the list of open items |
| `tests/` | unit tests of the measurements and records, test cases, planted faults |
| `doc/` | datasheet and its plots, design review, design notes, run times, mismatch, crossing, model sweep and whole-macro wake-up records, the layout pictures of the macro and its leaves |
