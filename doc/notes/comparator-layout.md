# Drawn comparator

## Design

`virma_comparator` is drawn by `layout/virma_comparator.tcl` with the kit's Magic generators (nfet_01v8, pfet_01v8_lvt and the kit's guard ring). `make build/layout/virma_comparator.gds` runs it. Every unit has one finger. Each device of a matched pair is drawn as two halves in parallel (M1 is M1A and M1B, W=4 each), so that the pair can stand in common centroid. LVS merges the halves back into the schematic's devices.

The units stand in four rows, from the bottom up:

| row | kind | units, left to right |
|---|---|---|
| bias | n, vss ring | DN2, M10A, M0A, M9, M0B, M10B, DN2 |
| pair | n, vss ring | DN1, M1A, M2A, M2B, M1B, DN1 |
| loads | p, n-well with vdd ring | DP1, M5A, M3A, M4A, M6A, M6B, M4B, M3B, M5B, DP1 |
| output | p, n-well with vdd ring | DP2, M7A, M8A, M8B, M7B, DP2 |

Every row is mirrored about its centre, so the input pair, the diode loads, the cross-coupled loads and the copies M7 and M8 are each in common centroid, and within a row all pairs share one centroid. In the bias row the two tail units and the 1:2 mirror (M9 with the pull-down units M10) share the centre as well. A dummy of the neighbouring unit's size closes each row end, with all terminals on the row's supply.

As in the core, each row has a channel above and below it with one metal3 track a net, every terminal reaches its track on a metal2 stub, and the tracks run left to a spine of metal4 trunks that carry the port labels. The latch drains (drain_p, drain_n) have the trunks nearest the rows and 1.2 um of space beside their tracks and trunks, because their wiring capacitance sets the delay. The inputs have the trunks farthest from the output.

The comparator measures 42.2 um by 62.4 um (2,631 um2, `virma_comparator.area_um2` of `signoff run signoff/comparator.toml`). The channels and the spine take most of it.

## Results

From `signoff run signoff/comparator.toml` on the extracted layout: DRC passes in Magic and KLayout, LVS matches 13 devices and 6 ports, and the hysteresis row is met at all five corners. The bench `benches/leaves/comparator.sp` ramps the difference from -40 mV to +40 mV and back at 10 mV/us, at 0.6 V under vdd, through 100 k on each input, with vbc from iref/2 into a W=2 L=1 diode and the kit inverter as the load. The row limit is 33 mV, a quarter of the least DAC step at the comparator (132 mV at ss_hot).

| corner | trip up (mV) | trip down (mV) | hysteresis (mV) |
|---|---|---|---|
| tt | 5.51 | -5.27 | 10.78 |
| ss_hot | 6.03 | -5.76 | 11.78 |
| ss_cold | 5.47 | -5.31 | 10.77 |
| ff_cold | 4.87 | -4.65 | 9.52 |
| ff_hot | 3.49 | -2.81 | 6.30 |

The schematic gives 8.39 mV at tt in the same bench (`signoff sim --schematic`). Drawn as halves, the loads' narrow-width effect raises the cross-coupled to diode ratio, which gives 9.83 mV in the schematic netlist with the devices split (plain ngspice run of the same deck). The wiring adds the rest.

## In the sensor bench

The macro's sensor bench was run at tt with the extracted comparator added to a copy of `signoff/virma.toml`, beside the same bench with the schematic comparator (`signoff sim ... sensor --samples 0`, core extracted in both):

| comparator | corner | hysteresis (mV) | settle (ns) | delay (ns) | decision margin (ns) |
|---|---|---|---|---|---|
| schematic | tt | 8.44 | 19.71 | 17.85 | 33.05 |
| extracted | tt | 10.82 | 22.87 | 31.02 | 12.65 |
| extracted | ss_hot | 11.74 | 26.27 | 35.83 | 2.38 |
| extracted | ss_cold | 10.43 | 29.55 | 34.23 | 0.28 |

The delay grows by 13 ns at tt. The wiring of the extracted cell is 30 fF on each latch drain, 26 fF on the mirror and 21 fF on `out`, where the schematic has none, and the split into halves alone leaves the delay at 17.9 ns (schematic netlist with the devices split, same bench). The decision margin is still met at these three corners without mismatch, but it is close to zero at ss_cold, so the comparator should not be integrated extracted until its wiring is shorter or it is faster. A layout in which the rows share channels, or in which the drains of the latch run on short local metal1 straps, is the next step. Mismatch runs were not made.

## Design failures

- **Latch drains slow on long tracks.** The first layout put the drains' trunks in the middle of the spine with the core's 0.45 um track space. It passed DRC and LVS, but had 39 fF of wiring on each drain and a delay of 32.1 ns at tt in the sensor bench (decision margin 0.50 ns at ss_hot). The drains' trunks were moved next to the rows and given 1.2 um of space, which brought the wiring to 30 fF and the margin at ss_hot to 2.38 ns, at 15 % more area.

## Core schematic

The core's schematic `xschem/virma_core.sch` is now drawn by hand with wires, and its unit arrays are xschem bus instances (RS[6:1], RL[7:1], MPL[7:1], MNM[4:1], M2[3:0], MNC[2:1]). Its netlist is the typed-out one device for device, with the same models, sizes, junction areas and nets, and the drawn core passes LVS against it (`signoff run signoff/core.toml`).
