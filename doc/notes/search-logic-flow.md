# Search logic through the stock flow

## Flow

`virma_search` goes through the stock OpenROAD flow (ORFS under `$FLOW_HOME`, platform sky130hd) as part of the build. `make flow` calls `flow/run.sh`, which runs ORFS to the final stage with `flow/config.mk`, and every file that ORFS writes stays under `build/flow`. Yosys reads the SystemVerilog with its built-in read_slang. The flow repairs at two Liberty corners, and the SDC holds the 5 % derate, so the repair and the judged timing see the same constraints.

| setting | value |
|---|---|
| corners | slow: sky130_fd_sc_hd__ss_100C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 |
| derate | 0.95 early, 1.05 late, on cells and nets |
| clock | `clk`, 20 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| repair margins | 0.1 ns setup and hold |
| repair after the tree | SKIP_CTS_REPAIR_TIMING = 1, and POST_CTS_TCL sets `clock_tree_built`, reads the SDC again and repairs |
| floorplan | die 120.06 by 38.08 um, core 109.02 by 27.2 um in 10 rows |
| pins | clk, pd and done on the top edge, cmp and the code on the right edge (`flow/pins.tcl`) |
| power grid | cell rails and metal4 straps, pins on metal4 (`flow/pdn.tcl`) |
| cells not used | clkdlybuf4s15_1 and clkdlybuf4s15_2 |
| placement density | 0.5 |
| threads | NUM_CORES = 2 |

The die is a low strip that fits above the DAC in the macro's corner furthest from rf_in (the note on the macro layout). The routed design holds 96 cells, plus 42 tap cells and 286 fill cells. Hold repair uses clkdlybuf4s25_1 instead of clkdlybuf4s15_1, which Magic's full rules refuse (the note on standard cells in the macro).

| port | constraint |
|---|---|
| `cmp`, `pd` | driven by sky130_fd_sc_hd__inv_2, input delay 0.5 ns to 4 ns |
| `code[4:0]`, `done` | output delay 0 ns to 4 ns, 10 fF |
| `pd` | also at most 10 ns to any register, ignoring clock latency, and no hold check |

The neighbour is the analog macro, a few tens of microns away, so a fifth of the period covers each side, and 10 fF covers a kit buffer's input with its wire. `pd` is asynchronous and its release goes through the two-flop synchroniser, so its paths keep a bound of half a period instead of a single-cycle check.

## Clock gate

The design review (Power-down current with the clock running) requires that `clk` drives a static and-type gate alone, with no buffer ahead of it. The RTL names sky130_fd_sc_hd__and2b_1 for the gate when `SYNTHESIS` is defined, with `pd` on A_N and `clk` on B, and keeps the behavioural `clk & ~pd` for Verilator and d_cosim. B drives the cell's NAND stage directly. Before floorplanning, the flow marks the gate and the `clk` net dont_touch. buffer_ports then skips `clk` as a clock and `pd` because the gate is untouchable (RSZ-0085), and the clock tree starts at the gate's output. The converter that writes the gate netlist for the powerdown bench stops the build if `clk` reaches anything but one pin of an and2 or and2b cell.

## Gate netlist in the powerdown bench

`flow/run.sh` writes the routed netlist again from the final database with every cell, because ORFS's own final netlist leaves out the physical-only ones. `flow/netlist_to_spice.py` turns it into the subcircuit `virma_search` (ports vdd vss clk pd cmp code4 to code0 done), with the power pins on vdd and vss and each cell's ports in the order of its kit `.subckt` line. Cells without transistors (fill and tap) are left out, and the generated file lists them. This flow places no decap cells. The powerdown deck instantiates the subcircuit on the macro's own vdd, with the 50 MHz clock running, and signoff supplies the kit cells' transistor netlists as it does for the assembly's inverter and buffers.

## Results

The last flow run (`make flow`, which starts from an empty `build/flow`) took 101 s of wall time and 131 s of CPU time (117 s user, 14 s system). It gave the same gate netlist as the run before it. The `flow` bench times the routed database with the SPEF that the flow extracted (`signoff sim signoff/virma.toml flow --corner tt --samples 0 --out build/runs/flow`):

| figure | value |
|---|---|
| violations (detailed-route DRC plus nets that break the antenna rule) | 0 |
| setup_slack_slow_ns | 5.551 |
| hold_slack_slow_ns | 0.635 |
| setup_slack_fast_ns | 5.812 |
| hold_slack_fast_ns | 0.159 |

The worst setup paths are the bounded `pd` paths to the registers' asynchronous set and reset, and the worst clocked setup slack is 13.4 ns. Both slacks come from one SPEF, extracted with the platform's nominal rules, at each Liberty corner.

Power-down current from `signoff sim signoff/virma.toml powerdown --corner C --samples 0` (extracted core, other analog leaves schematic, logic as its routed gate netlist in kit transistors, clock running):

| corner | before, d_cosim logic (uA) | after, gate netlist (uA) |
|---|---|---|
| tt | 0.0021 | 0.0046 |
| ff_hot | 0.178 | 0.195 |

At ff_hot the logic's own supply current, from a copy of the run deck with the logic on a supply of its own, is 16.3 nA with the clock running and 13.4 nA with the clock held low, so the clock gate adds about 3 nA. The budget in the architecture (Power-down) allowed 0.4 uA of logic leakage and 0.8 uA for the gate. Those figures came from the Liberty files, which overstate the kit models' leakage: the cell_leakage_power of these 96 cells adds up to 0.66 uA at ff_100C_1v95, while two sky130_fd_sc_hd__inv_1 draw 0.09 nA at ff, 1.95 V and 85 C in ngspice against 3.9 nA each in that Liberty file.

## Flow traps

- ORFS writes into its own folder unless WORK_HOME is given, so `flow/run.sh` sets it to the build folder.
- The final report hung for 14 minutes while saving its images, after GUI-0111 (a clock tree dummy load, `clkload0`, has an unconnected output). The tree is now built with `-dont_use_dummy_load` in CTS_ARGS.
- The first synthesis mapped the clock gate to a cell with an inverter on `clk` (see the note on the clock gate mapping).

## Power-up

With `pd` high, every one of the 17 registers is held by its asynchronous reset or set, and the clock gate's output is low whatever `clk` does. This follows from reading the netlist and was not simulated.
