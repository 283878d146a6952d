# Drawn comparator

## Design

`virma_comparator` is drawn by `layout/virma_comparator.tcl` with the kit's Magic generators (nfet_01v8, pfet_01v8_lvt and the kit's guard ring). `make build/layout/virma_comparator.gds` runs it. Every unit has one finger. Each device of a matched pair is drawn as two halves in parallel (M1 is M1A and M1B, W=4 each), so that the pair can stand in common centroid. LVS merges the halves back into the schematic's devices.

The cell has two rows. The loads stand directly over the input pair, and the output copies M7 and M8 over the mirror M9 and M10, so that each fast net crosses between the rows once.

| row | kind, gate contacts | units, left to right |
|---|---|---|
| loads | p in a vdd n-tap ring, contacts below | DP1, M4A, M5A, M6A, M3A, M3B, M6B, M5B, M4B, DP1, M8A, M7A, M7B, M8B, DP2 |
| pair | n in a vss p-tap ring, contacts below | DN2, M0A, M0B, DN1, M1A, M2A, M2B, M1B, DN1 |
| mirror | n in the same ring, contacts above | DN2, M10A, M9, M10B, DN2 |

Matching as drawn:

- The input pair is M1A M2A M2B M1B, with a pair-sized dummy at each end, and its centre stands under the centre of the loads.
- The four load pairs are mirrored about one centre (M4 outermost, then M5, M6 and M3), with a DP1 dummy at each end.
- M7 and M8 are mirrored about their own centre (M8A M7A M7B M8B), between DP1 and DP2.
- The pull-down halves M10A and M10B stand either side of M9.
- The two tail units only add, so they stand side by side at the pair's left.

## Wiring

The latch drains run on two metal1 lines under the loads' gate contacts, drain_p above drain_n. The loads are ordered so that the gates on drain_p (M3, M6, M7) lie between those on drain_n (M4, M5, M8). Every drain_p terminal then reaches its line on a short metal1 stub, and drain_n needs five metal2 drops across the drain_p line (the M6 drains and the gates of M5B, M4B and M8A). The pair's drains rise to the two lines on metal2. out runs on metal1 between the two rings, and mirror on the pull-downs' own gate contacts, which the drops from M8 land on. inp, inn and vbc run on metal1 under the pair, and tail on metal2 across the pair. The tail wire runs on over M1B to that unit's drain strip, so that it crosses each input's gates and each drain's strips equally often.

Three details of the drawing matter for the capacitance:

- A contact strip carries metal1 only over its last 0.5 um, at the end where it is joined. The gate contacts of the L=1 units are narrowed (polycov 40), so that a drain strip can pass its own contact on metal1.
- The ring carries metal1 only on the sides where supply strips land (both sides of the p-tap ring, the top of the n-tap ring). Elsewhere it stays in local interconnect, because metal1 there would lie along the drain lines and out.
- The drain lines stand 1.05 um apart. Closer lines would add to the drain-to-drain capacitance, which counts twice in the latch.

| port | layer | place |
|---|---|---|
| vdd | metal1 | top side of the n-tap ring |
| vss | metal1 | bottom side of the p-tap ring |
| inp, inn, vbc | metal2 | bottom edge, under M1A, M2A and M0A |
| out | metal2 | top edge, over M7A |

The comparator measures 31.1 um by 14.6 um (452.7 um2, `virma_comparator.area_um2` of `signoff run signoff/comparator.toml`).

## Wiring capacitance

The figures are the sums of the wiring capacitors of each net in the netlist of `signoff extract signoff/comparator.toml virma_comparator`, for the first layout and for the present one.

| net | first layout (fF) | present layout (fF) |
|---|---|---|
| drain_p | 29.84 | 9.33 |
| drain_n | 30.23 | 10.42 |
| mirror | 26.38 | 4.28 |
| out | 20.71 | 3.08 |
| inp | 8.45 | 2.04 |
| inn | 7.09 | 1.45 |
| tail | 19.83 | 2.87 |

About 4.9 fF of each drain figure lies in the kit cells themselves, in their contact strips and gate contacts (Magic extraction of the single cells as drawn here). The wires proper add about 4.4 fF on drain_p and 5.5 fF on drain_n, the largest part being the two drain lines (about 19 um and 23 um long) and the five drops. The coupling between the drains is 2.61 fF.

## Results

From `signoff run signoff/comparator.toml` on the extracted layout: DRC passes in Magic and KLayout, LVS matches 13 devices and 6 ports, and the hysteresis row is met at all five corners. The bench `benches/leaves/comparator.sp` ramps the difference from -40 mV to +40 mV and back at 10 mV/us, at 0.6 V under vdd, through 100 k on each input, with vbc from iref/2 into a W=2 L=1 diode and the kit inverter as the load. The row limit is 33 mV, a quarter of the least DAC step at the comparator (132 mV at ss_hot).

| corner | hysteresis (mV), extracted |
|---|---|
| tt | 10.13 |
| ss_hot | 11.06 |
| ss_cold | 10.08 |
| ff_cold | 8.93 |
| ff_hot | 5.66 |

The halves' narrow-width effect raises the cross-coupled to diode ratio and so the hysteresis above the schematic's (8.44 mV at tt in the sensor bench).

## In the sensor bench

The macro's sensor bench was run with `signoff sim ... sensor --corner CORNER --samples 0` on a copy of `signoff/virma.toml` that gives the comparator its layout, so that both comparators in the bench are extracted. The core is extracted in every run. The schematic rows come from the same command on `signoff/virma.toml`.

| comparator | corner | step (mV) | hysteresis (mV) | settle (ns) | delay up (ns) | delay down (ns) | decision margin (ns) |
|---|---|---|---|---|---|---|---|
| extracted | tt | 148.86 | 10.16 | 18.73 | 21.17 | 18.88 | 30.13 |
| extracted | ss_hot | 131.06 | 11.01 | 17.60 | 24.59 | 21.72 | 27.26 |
| extracted | ss_cold | 133.75 | 9.79 | 24.38 | 23.09 | 21.47 | 20.67 |
| extracted | ff_cold | 155.43 | 8.99 | 17.94 | 19.05 | 17.34 | 33.77 |
| extracted | ff_hot | 149.83 | 5.77 | 16.65 | 20.83 | 17.44 | 33.15 |
| schematic | tt | 148.86 | 8.44 | 17.41 | 17.89 | 16.19 | 35.88 |
| schematic | ss_cold | 133.75 | 9.40 | 23.49 | 19.30 | 17.99 | 26.51 |

Under mismatch (`--corner ss_cold --samples 10`, fixed seeds, on the same two configurations) the decision margin runs from 4.59 ns to 23.34 ns with the extracted comparator (sigma 5.37 ns) and from 12.22 ns to 29.52 ns with the schematic one. The least margin comes from sample 8 in both runs. That sample draws a DAC step of only 90.16 mV at the trip point, so the quarter-step drive of the delay test is small. There the extracted comparator takes 29.30 ns and the sense nodes 31.02 ns, against 24.21 ns and 30.01 ns with the schematic. The other nine samples give 16.58 ns to 23.34 ns extracted. The locked row (at least 0 ns) holds in every sample, but the layout costs up to 7.6 ns of margin under mismatch.

ss_cold sets the margin. There the extracted comparator is 3.8 ns slower than the schematic, and the sense nodes settle 0.9 ns later. Note that the settle figure moves in steps of about 1 ns, because it is read on the 1 ns points of its transient. Runs with chosen wiring capacitors of the extracted netlist removed (plain ngspice on the deck of the ss_cold run) showed where the time goes. The input wiring costs most for its size, because every fF there slows the sense node through its 100 k and adds to the kickback of the latch. The latch drains, mirror and out follow at about 0.12 ns for each fF.

## Design failures

- **Latch drains slow on long tracks.** The first layout copied the core's channel-and-spine routing: every terminal rose on a metal2 stub to a metal3 track for its net, and the tracks ran to metal4 trunks that carried the ports. It passed DRC, LVS and the hysteresis row, but put 30 fF on each latch drain, 26 fF on mirror and 21 fF on out. In the sensor bench the comparator delay rose from 17.9 ns to between 31 and 36 ns, and the decision margin fell to 0.28 ns at ss_cold. The fix is the present layout, with the loads over the pair and every fast net on local metal1 and metal2.
- **Every terminal on a drop.** The first local layout kept the loads in the old order, so that both drain lines spanned the row and every terminal reached its line on a metal2 drop, with metal1 over the whole of each contact strip and on all four sides of each ring. It had 12.1 fF on drain_p and 14.9 fF on drain_n, and a decision margin of 19.0 ns at ss_cold. Reordering the loads, metal1 only at the joined end of each strip, ring metal only where supply strips land and a short vbc wire away from inp gave the figures above.

## Core schematic

The core's schematic `xschem/virma_core.sch` is now drawn by hand with wires, and its unit arrays are xschem bus instances (RS[6:1], RL[7:1], MPL[7:1], MNM[4:1], M2[3:0], MNC[2:1]). Its netlist is the typed-out one device for device, with the same models, sizes, junction areas and nets, and the drawn core passes LVS against it (`signoff run signoff/core.toml`).
