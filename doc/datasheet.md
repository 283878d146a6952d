# VIRMA wideband LNA

VIRMA is a low-noise amplifier hard macro for a SKY130 multi-band receiver. It amplifies 50 MHz to 1 GHz from a 50 ohm source into the 250 fF gate of an on-chip mixer with at least 10 dB of voltage gain. Its 50 ohm input match is held over process, supply and temperature by a 5-bit bias trim, which an on-chip successive-approximation search sets at every release of power-down. In power-down it draws microamps.

The core is a common-gate device MB, which sets the input conductance gb, beside a source follower MA, which sets ga ("Systematic generation of wide band CMOS low-noise amplifier topologies", LNA3 in Table 6). The input conductance is gb and the unloaded gain is 1 + gb/ga. A scaled replica of MB is compared with a res_high_po reference resistor, and the search moves the bias DAC until the replica's transconductance meets the resistor's. Because MB tracks its replica, the trim holds both the match and the gain. A pMOS bleed carries 14/24 of MB's current, so the stack keeps its saturation margin at 1.62 V.

The static input `gain_lo` lowers the gain by about 5 dB and holds the match. When it is high, the bleed is switched off and a second follower MA2, beside MA, takes the bleed's current, so ga rises about 2.7 times while gb, MB's current and the supply current stay where they are. The switches sit at the DC ends of gate networks, none in the signal path. The specification's rows, the 10 dB gain among them, apply with `gain_lo` low.

## Block diagram

```
                  +-------------------------------------------------------+
 gain_lo ---------+--> gain step in virma_core: MA2 on, bleed off if high |
 rf_in  --||------+--> virma_core: MB, MA, MA2, sink, bleed, RO ----------+--> rf_out
 (<= 1 nF)        |     MB replica + R_ref      gate bias: virma_bias      |   (250 fF mixer gate)
                  |        | sense_p, sense_n        ^                     |
                  |        v                         |                     |
                  |   virma_comparator --> inv --> cmp                     |
                  |                                   |                    |
 clk, pd ---------+--> virma_search (routed) --> code[4:0] --> virma_dac   |
                  |          |                                             |
 done <-----------+----------+                                             |
 iref, pd --------+--> virma_powerdown: iref switch, clamps                |
                  +-------------------------------------------------------+
```

Each of the five analog leaves is entered in xschem and drawn by its own Magic script, and the search logic is routed by the stock flow. The top level places the leaves, the routed logic and the kit's inverter and code buffers in one hard macro, 531.05 by 186.18 um, and joins them with straight metal4 and metal5 wires.

No block is self-biased. Every bias current comes from `iref` through the DAC, so the macro has no start-up state.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| rf_in | input | RF input, about 0.3 V DC; AC-coupled with at most 1 nF |
| rf_out | output | to the mixer gate, about 0.5 V DC; held at vss in power-down |
| iref | input | 20 uA sourced into the pin, which sits at 0.61 V to 0.72 V when active (wake bench, five corners) |
| pd | input | power-down, active high; asynchronous reset of the search |
| clk | input | 50 MHz search clock; may run in power-down |
| done | output | high once the search has set the code, until the next power-down |
| gain_lo | input | gain setting, static 1.8 V logic held by the receiver: low for the specified gain, high for about 5 dB less with the match held |

## Views

| View | File | Made by |
|---|---|---|
| Layout | `build/layout/virma.gds`, top cell `virma` | `make layout` |
| Abstract | `build/layout/virma.lef`, `CLASS BLOCK` | `make lef` |
| Netlist | `spice/virma.spice` with `spice/virma_analog.spice`, the leaves' netlists from xschem and the flow's gate netlist | `make netlists flow` |
| Extracted netlist | `build/extracted/virma.spice`, flat, capacitance only | `signoff extract signoff/macro.toml virma` |
| Real-number model | `model/virma_model.sv`, the core's gain against frequency and code with its replica comparator | fitted by `make sweeps` |

## Layout and pin map

![The VIRMA macro: the DAC under the logic at the left, the bias leaf, the comparator column under the power-down leaf, and the core with its capacitors at the right](virma_layout.png)

The macro is 531.05 by 186.18 um (98,871 um2), the size of the abstract that `make lef` writes from the layout with the gain step drawn. In the CI run named under the electrical characteristics, before the gain step and its pin were drawn, the macro passed DRC in Magic and in the kit's KLayout deck, LVS of the whole layout, with the logic as its routed gate netlist, against `spice/virma.spice`, and signoff's check of the LEF abstract. The present layout has not been through `signoff/macro.toml` yet. The pins lie on the boundary:

| Pin | Edge | Layer | Position along the edge (um) |
|---|---|---|---|
| vdd | left | metal5 | y 40.0 to 43.2 |
| vss | left | metal5 | y 44.8 to 48.0 |
| rf_in | bottom | metal4 | x 396.77 to 397.57 |
| gain_lo | bottom | metal3 | x 520.50 to 521.50 |
| rf_out | top | metal4 | x 359.32 to 359.82 |
| iref | top | metal4 | x 276.37 to 277.17 |
| pd | top | metal2 | x 57.79 to 58.07 |
| clk | top | metal2 | x 58.71 to 58.99 |
| done | top | metal2 | x 72.51 to 72.79 |

vdd and vss are metal5 straps across the whole macro at those heights, and the abstract gives each as a pin at the left edge.

The abstract does not cover the whole macro. `make lef` writes it with Magic's `lef write -hide`, which obstructs each layer only over the bounding box of that layer's own shapes, less the pins and a spacing around each. In that LEF, written from the layout with the gain step drawn:

| Layer | Obstructed (um) | Open inside the outline (um) |
|---|---|---|
| local interconnect | x 0.3 to 436.0, y 2.2 to 184.8 | x 436.0 to 531.05 at full height, and strips 0.3 to 2.2 wide along the other edges |
| metal1 | x 1.3 to 435.3, y 2.6 to 182.5 | x 435.3 to 531.05 at full height, and strips 1.3 to 3.7 wide along the other edges |
| metal2 | x 1.3 to 435.2, y 0.6 to 185.6 | x 435.2 to 531.05 at full height, and strips 0.6 to 1.3 wide along the other edges |
| metal3 | x 1.1 to 529.0, y 0.15 to 185.6 | strips 0.15 to 2.1 wide along the edges |
| metal4 | x 16.3 to 531.05, full height | x 0 to 16.3 at full height |
| metal5 | x 20.8 to 531.05, y 1.0 to 185.4 | x 0 to 20.8 at full height apart from the supply pins, and strips 1.0 and 0.8 wide along the bottom and top edges |

The layout has no shape of a layer where the abstract leaves that layer open, so a route there shorts nothing in the macro. But routes on local interconnect, metal1 and metal2 can pass through the right 95 um of the macro, under the core's MIM capacitors, and routes on metal4 and metal5 along the left edge beside the supply pins. A chip that must keep those layers out of the macro needs a routing blockage of its own over the outline.

The core's output trunk leaves at the top edge, so the macro's own wiring adds 8.5 fF to `rf_out` and 1.4 fF to `rf_in` (`make route-caps` with the gain step drawn; `rf_in`'s riser now overlaps the core's own trunk). The logic stands in the top left corner inside a vss-tied ring, at least 300 um from `rf_in`. `gain_lo` comes down the core's gain-step block and runs on metal3 along the bottom edge to its pin near the right corner, 123 um from `rf_in`.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current into `iref` | 18 | 20 | 22 | uA |
| Clock frequency | | 50 | | MHz |
| Source impedance | | 50 | | ohm |
| Load on `rf_out` | | 250 | | fF |
| Coupling capacitor on `rf_in` | | 1 | 1 | nF |

`pd` must be high while the supply rises and until the supply is valid, because it is the only reset of the search logic. A receiver that runs continuously must still pulse `pd` once after power-up. A coupling capacitor larger than 1 nF lengthens the recharge of `rf_in` after each release and with it the wake-up time.

## Electrical characteristics

The figures are the worst over the five locked corners of `signoff run signoff/virma.toml` in a clean-clone CI run (`.ci/run`) of commit 6177e1a. "Extracted" means that all five analog leaves run as Magic extracts them (capacitance only), with the well junctions that the extraction does not see at their drawn sizes, the kit's inverter and buffers from their SPICE netlists, and the top level's route capacitances, extracted from the drawn macro (`make route-caps`). signoff prints these rows "on the schematic" because the kit cells have no layout in the configuration. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with `iref` 10 % low at ss and 10 % high at ff. The last rows come from the whole macro as one extracted cell. The active power row alone comes from the wake bench of a later clean-clone CI run, on the circuits and layout of commit adc2603 (gain step drawn).

| Parameter | Condition | Limit | Worst | Corner | From |
|---|---|---|---|---|---|
| Voltage gain, `rf_in` to `rf_out` | 50 MHz to 1 GHz, after trim | at least 10 dB | 11.2 dB | ss_cold | extracted |
| Voltage gain, 30 mismatch samples | ss_hot, ss_cold, ff_cold | at least 10 dB | 10.7 dB | ss_cold | extracted |
| S11 | 50 MHz to 1 GHz, after trim | at most -9 dB | -15.1 dB | ff_cold | extracted |
| S11, 30 mismatch samples | tt | at most -9 dB | -17.2 dB | tt | extracted |
| S11, 30 mismatch samples | ss_hot, ss_cold, ff_cold | at most -9 dB | -14.6 dB | ff_cold | extracted |
| S11 before trim | reset code | none | -16.3 dB | ss_hot | extracted |
| Noise figure | 100 MHz to 1 GHz, .noise | at most 5 dB | 7.7 dB | ss_hot | extracted, **not met** |
| Rollett K | 10 MHz to 10 GHz | above 1 | 3.65 | ff_cold | extracted |
| B1 | 10 MHz to 10 GHz | above 0 | 0.41 | ff_cold | extracted |
| Rollett K of the core alone | codes 0 to 31 | above 1 | 2.06 | ss_hot | extracted (`signoff/core.toml`) |
| IIP3 | tones at 400 and 410 MHz | at least -12 dBm | -10.6 dBm | ss_cold | extracted |
| Gain in transient after the search | 300 MHz, whole circuit | at least 10 dB | 13.8 dB | ss_cold | extracted, logic in d_cosim |
| Wake-up | release of `pd` to gain within 1 dB of final | at most 1 us | 790 ns | ss_hot | extracted, logic in d_cosim |
| Active power | after wake-up, mean over 1.0 to 1.2 us after the release of `pd`; `clk` running at 50 MHz, into the search logic in d_cosim, whose supply current is not included | at most 16 mW | 5.01 mW | tt, code 15 | extracted, later CI run (above) |
| Power-down current | `pd` high, clock running | at most 5 uA | 0.207 uA | ff_hot | extracted, logic as its routed gate netlist |
| DAC step at the comparator | codes around the trip point | at least 40 mV | 131 mV | ss_hot | extracted |
| Comparator hysteresis over DAC step | | at most 0.25 | 0.084 | ss_hot | extracted |
| Search decision margin | | at least 0 ns | 16.6 ns | ss_cold | extracted |
| Logic's code against a settled search | | at most 1 | 1 | ss_cold | extracted |
| Model against transistors | gain at 300 MHz, trimmed code | at most 0.5 dB | 0.026 dB | ss_hot | model and extracted |
| Setup slack, slow and fast Liberty | 50 MHz, 5 % derate | at least 0 ns | 5.56 ns | slow | routed gate netlist |
| Hold slack, slow and fast Liberty | 5 % derate | at least 0 ns | 0.155 ns | fast | routed gate netlist |
| Power-down current of the whole macro | `pd` high, clock running | at most 5 uA | 0.207 uA | ff_hot | whole macro extracted as one cell, logic in transistors (`signoff/macro.toml`) |
| Wake-up of the whole macro | as above | at most 1 us | 670 ns | tt | whole macro extracted as one cell, logic in transistors (`make macro-wake`, recorded run, not in CI) |

IIP3 is specified on schematic transistors. Every bench runs on the same netlists, so the figure above is from the extracted leaves. At tt the gain is 12.3 dB (least over the band), S11 -17.7 dB and NF 7.1 dB, and the trim lands at code 13. The stock flow routes the search logic (96 cells) with no violation, and the logic's testbench and reset test pass in Icarus. The decision margin keeps a quarter of the sense nodes' settle time in hand; with 30 mismatch samples at ss_cold its least value is -0.35 ns (mismatch record), so in that sample the search decides inside that quarter.

The rows above apply with `gain_lo` low. The rows below hold the setting with `gain_lo` high and the change between the settings. They were run after the gain step was drawn, on commit 928ca21, with `signoff sim signoff/virma.toml BENCH --corner C --samples 0` at the five corners, one run at a time, and every leaf extracted as above. CI has not run them on this layout yet. After these runs R_ref was made 7.4 % lower, which moves the searched code up by about one (note "Gain under mismatch at ss_cold with the gain step drawn"); CI's `signoff run` judges every row on that final layout. The ac and linearity benches search the code with `gain_lo` high, and the gain_setting and gain_change benches keep the code searched with `gain_lo` low.

| Parameter | Condition | Limit | Worst | Corner | From |
|---|---|---|---|---|---|
| Gain step, `gain_lo` low less high | 300 MHz, code searched with `gain_lo` low | 4.5 to 6.0 dB | 4.83 dB, 5.23 dB | ss_hot, ff_cold | extracted, gain_setting bench |
| Code searched with `gain_lo` high less code with it low | | at most 0 | 0 | every corner | extracted, gain_setting bench |
| Noise figure rise, `gain_lo` high less low | largest from 100 MHz to 1 GHz, same code | at most 1 dB | 0.71 dB | ff_cold | extracted, gain_setting bench |
| Voltage gain, `gain_lo` high | 50 MHz to 1 GHz, after trim | none | 7.8 dB | ss_cold | extracted, ac bench |
| S11, `gain_lo` high | 50 MHz to 1 GHz, after trim | at most -9 dB | -14.3 dB | ff_cold | extracted, ac bench |
| Rollett K, `gain_lo` high | 10 MHz to 10 GHz | above 1 | 3.75 | ff_hot | extracted, ac bench |
| B1, `gain_lo` high | 10 MHz to 10 GHz | above 0 | 0.65 | ff_hot | extracted, ac bench |
| IIP3, `gain_lo` high | tones at 400 and 410 MHz | at least -12 dBm | -0.8 dBm | ss_cold | extracted, linearity bench |
| IIP2, `gain_lo` high | tones at 400 and 410 MHz | none | 1.9 dBm (5.7 dBm at tt) | ss_cold | extracted, linearity bench |
| Power-down current, `gain_lo` high | `pd` high, clock running | at most 5 uA | 0.303 uA | ff_hot | extracted, logic as its routed gate netlist, powerdown bench at ff_hot only |
| Settling after a change of `gain_lo` | either way, held code, gain at 300 MHz within 1 dB of its settled value | at most 500 ns | 380 ns | ss_cold | extracted, gain_change bench |

The step is 4.83 to 5.23 dB at 300 MHz over the corners and 2.9 to 4.1 dB at 1 GHz (same ac runs, plotted under Plots), because the high-gain setting alone loses gain to the output pole.

## Drawn leaves

Each leaf passes DRC in Magic and in the kit's KLayout deck and matches its xschem schematic in LVS, and each has its own configuration with one row on the leaf alone, judged on its extracted layout at the five corners (`signoff run signoff/LEAF.toml` in the same CI run). The areas are the `area_um2` figures of those runs.

| Leaf | Area (um2) | Own row | Limit | Worst | Corner |
|---|---|---|---|---|---|
| virma_core | 41,340 | Rollett K of the core alone, codes 0 to 31 | above 1 | 2.06 | ss_hot |
| virma_dac | 24,230 | DNL over codes 0 to 31 | at most 0.5 LSB | 0.00075 LSB | ff_hot |
| virma_bias | 11,066 | vdd less vga at code 20 | at least 130 mV | 155 mV | ss_hot |
| virma_comparator | 453 | hysteresis | at most 33 mV | 11.1 mV | ss_hot |
| virma_powerdown | 1,460 | leaf supply current, `pd` high | at most 250 nA | 52.7 nA | ff_hot |

With every leaf extracted and the top level's route capacitances, the least gain over 30 mismatch samples at ss_cold is 10.44 dB with the project's seed and 10.62 dB with a second fixed seed (`make gain-margin`, mismatch record). The note on the gain margin at ss_cold gives it after each leaf was drawn, with the drawn routes, and under both seeds.

## Modes

| Mode | pd | gain_lo | clk | Behaviour |
|---|---|---|---|---|
| Power-down | high | held low or high | running or stopped | Every bias node is clamped to its off rail, `iref` is opened, `rf_out` is held at vss, the code is the reset code (10) and `done` is low. The clock is gated by `pd` in the first cell on the clock input. The clamps also turn MA2 and the bleed off in either setting. |
| Wake-up and search | falling edge | held low or high | running | The bias settles for 10 clock cycles, then the search sets one bit every four cycles from bit 4 to bit 0 and raises `done`. The search measures MB's replica alone, so it sets the same code in either setting. |
| Active, high gain | low | low | stopped after `done` | The trimmed code is held until the next power-down. The specification's rows apply in this setting. |
| Active, low gain | low | high | stopped after `done` | As above, with about 5 dB less gain at 300 MHz and the match held, at the same code. |
| Gain change | low | changed | stopped after `done` | The code and `done` are kept and no search or power-down pulse is needed. The gain settles within 1 dB of its new value in at most 380 ns (ss_cold, extracted, gain_change bench). |
| Untrimmed | low | low or high | never started | The amplifier works at the reset code without a trim. The match then follows the process and temperature. |

Stop `clk` once `done` is high, because while it runs its harmonics reach `rf_out`.

`gain_lo` is a static input. A change moves only the DC ends of MA2's and the bleed's gate networks and leaves the code as it is. While the currents hand over, `core_out` drops by about 0.1 V (schematic, design note "Gain change slow at ss_cold") and the gain dips under its low-gain value in either direction. In the gain_change runs under the electrical characteristics, with the gain tracked over windows of three periods at 300 MHz, it fell as far as 3.4 dB under the low-gain value for about 110 to 150 ns after `gain_lo` rose (ss_hot stayed within 0.4 dB), and as far as 4.2 dB under it for about 50 to 90 ns after `gain_lo` fell, before it rose to the high gain. The receiver should therefore change `gain_lo` between bursts. Held high through power-down, `gain_lo` raises the power-down current at ff_hot from 0.207 uA to 0.303 uA (powerdown bench, extracted, each setting run alone on commit 928ca21). The wake-up figures above were taken with `gain_lo` low, and a wake-up with it high has not been run.

## Search timing

All times are from the falling edge of `pd`, at 50 MHz.

| Event | Clock cycles | Time (ns) |
|---|---|---|
| Release synchronised | 2 | 40 |
| Bias wait ends, code 16 applied | 10 | about 200 |
| Each bit decided | 4 per bit | 80 per bit |
| `done` rises | 30 | about 600 |

A bit is cleared when `cmp` is high, that is when the replica's transconductance is above its target. The search samples `cmp` four cycles (80 ns) after each code edge. The sensor's settle time with a quarter of it as margin, plus the comparator's delay, is at most 57.6 ns (ss_cold, sensor bench with the drawn routes). The wake bench at tt shows `done` at 586 ns after the release and the gain within 1 dB of its final value at 670 ns. The slowest corner is ss_hot, at 790 ns.

## Trim at the corners and crossings

The search brings the replica's transconductance to the reference resistor's, so the code it sets follows the reference current, the resistors and the MOS corner together. The table gives the ac bench at the five corners, at the six crossings and at tt with `iref` 25 % low and high, with every leaf extracted and the top level's extracted route capacitances (`make trim` on the drawn macro, which writes the ac sections and the Trim section of the crossing record). Gain is the least and S11 the largest from 50 MHz to 1 GHz. After the search they are the worse of the searched code and its two neighbours, and untrimmed they are at the reset code (10).

| Corner | MOS, R and C, supply, temperature, `iref` | Code | Gain (dB) | Gain untrimmed (dB) | S11 (dB) | S11 untrimmed (dB) |
|---|---|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C, 20 uA | 13 | 12.3 | 12.0 | -17.7 | -18.4 |
| ss_hot | ss, high R and C, 1.62 V, 85 C, 18 uA | 15 | 11.5 | 10.9 | -17.4 | -16.3 |
| ss_cold | ss, high R and C, 1.62 V, -40 C, 18 uA | 9 | 11.2 | 11.6 | -17.7 | -18.2 |
| ff_cold | ff, low R and C, 1.98 V, -40 C, 22 uA | 12 | 13.0 | 12.9 | -15.1 | -16.4 |
| ff_hot | ff, low R and C, 1.98 V, 85 C, 22 uA | 18 | 13.0 | 12.3 | -15.7 | -18.3 |
| tt_iref_low | tt, 1.80 V, 27 C, 15 uA | 20 | 12.3 | 11.1 | -17.7 | -17.3 |
| tt_iref_high | tt, 1.80 V, 27 C, 25 uA | 9 | 12.3 | 12.6 | -17.6 | -17.6 |
| ss_cold_high_supply | ss, high R and C, 1.98 V, -40 C, 18 uA | 10 | 12.0 | 12.1 | -18.4 | -18.6 |
| ff_hot_low_supply | ff, low R and C, 1.62 V, 85 C, 22 uA | 17 | 12.5 | 11.8 | -16.6 | -18.2 |
| ss_low_rc_hot | ss, low R and C, 1.62 V, 85 C, 18 uA | 23 | 12.2 | 10.8 | -16.3 | -17.2 |
| ss_low_rc_cold | ss, low R and C, 1.62 V, -40 C, 18 uA | 15 | 12.1 | 11.5 | -16.8 | -18.3 |
| ff_high_rc_hot | ff, high R and C, 1.98 V, 85 C, 22 uA | 11 | 12.3 | 12.3 | -18.4 | -18.6 |
| ff_high_rc_cold | ff, high R and C, 1.98 V, -40 C, 22 uA | 6 | 12.1 | 13.0 | -18.7 | -17.3 |

At the five corners the reference current moves with the resistor and MOS corners, and the worst untrimmed S11 (-16.3 dB, ss_hot) is no worse than the worst trimmed one (-15.1 dB, ff_cold). The trim matters for gain where the current runs low against the resistor and the MOS. With `iref` 25 % low at tt, at ss_hot and at the ss, low-resistor, 85 C crossing, the reset code loses 0.6 to 1.4 dB (10.8 dB at worst), and the search brings the gain back to 11.5 dB or more. In these runs it matters little for S11, which is largest at 1 GHz in every run, trimmed or not (read from the runs' tables), and stays at -16.3 dB or better at the reset code. At the fast corners the searched code gives a worse S11 than the reset code (-15.7 against -18.3 dB at ff_hot).

## Plots

Each plot is made by `make plots` from the same benches that `signoff run` runs, with every leaf as Magic extracts it. They are not redrawn in CI.

![Gain and S11 after trim at the five corners](plots/gain_s11.png)

![Gain after trim in both settings at the five corners](plots/gain_settings.png)

The plot of both settings is from the ac runs at the five corners on commit 928ca21 (`signoff sim signoff/virma.toml ac --corner C --samples 0`, one corner at a time), with the gain step drawn and every leaf extracted. Solid lines are `gain_lo` low and dashed lines `gain_lo` high, each at the code that its own search sets, which is the same code in both settings at every corner. The other plots were drawn before the gain step was drawn and have not been redrawn since.

![Noise figure after trim at the five corners](plots/noise_figure.png)

The wake bench takes the tone at `rf_in` and `rf_out` as the difference between the toned run and a quiet replay of the same release, so the recharge of `rf_in` and the bias transients cancel and the track is a gain from the release on.

![Wake-up at tt: gain at 300 MHz and the code](plots/wake.png)

![Drawn core](virma_core_layout.png)

![Drawn DAC](virma_dac_layout.png)

![Drawn gate bias](virma_bias_layout.png)

![Drawn comparator](virma_comparator_layout.png)

![Drawn power-down switches](virma_powerdown_layout.png)

## Limits not met

| Parameter | Limit | Best figure | Corner |
|---|---|---|---|
| Noise figure, 100 MHz to 1 GHz | at most 5 dB | 7.7 dB (7.1 dB at tt, 6.4 dB at ss_cold) | ss_hot |
| Noise figure at tt (stretch) | at most 3.5 dB | 7.1 dB | tt |
| IIP2 at tt (stretch) | at least +15 dBm | -5.7 dBm | tt |

The noise figure misses its limit at every corner. The kit's nfet_01v8 channel noise (an excess factor of 1.1 to 2.2) and its flicker noise above 100 MHz put this topology's floor near 6.5 dB. Three budgeted changes of the core (a DAC-following bleed with MA in moderate inversion, a larger gb/ga, a larger sink), each recorded in its own note, reached at best 6.7 dB at tt and 7.4 dB at ss_hot on the schematic, and the best of them lost IIP3. The row is marked out of reach. Meeting 5 dB needs another architecture.

Beyond the locked corners, the model sweeps scale the replica's target alone. At ss_hot a target raised by about a quarter (R_ref and gb together about 20 % low) lands the search above code 24, where MB leaves saturation, and S11 rises to -7 dB in the model. The transistor run at slow MOS with low resistors at 85 C lands at a normal code with S11 of -16.4 dB (crossing record, every leaf extracted).
