# Drawn core

## Design

The core is drawn by `layout/virma_core.tcl` with the kit's Magic generators (nfet_01v8, pfet_01v8, res_high_po, res_generic_po, cap_mim_m3_1 and the kit's guard ring). `make layout` writes `build/layout/virma_core.gds`, and `make layout-png` redraws the picture `doc/virma_core_layout.png`. The script holds every size in three tables at its top, one line a schematic device, so a new core is drawn by editing the tables and rerunning `make layout`.

The devices stand in eight rows, from the bottom up:

| row | kind | contents |
|---|---|---|
| sense_n | n, vss ring | MNM1 to MNM4, MN1D, MN1O, MN2D, MN2O, MNC1, MNC2 |
| sense_p | p, n-well with vdd ring | MPM0 to MPM3, MPC0 to MPC2 |
| loads | n, vss ring | RCM, RLP, RLN |
| sink | n, vss ring | RS1 to RS6, RG, RA |
| replica | n, vss ring | MB in four groups with M1 and M2A to M2D, dummies, RREF |
| follower | MA's own p-well in a deep n-well | MA |
| bleed | p, n-well with vdd ring | RO, MPL1 to MPL7 |
| bleed_load | n, vss ring | RL1 to RL7, RLF |

Each row has a channel above and below it with one metal3 track a net. Every source, drain and gate reaches its track on a metal2 stub: sources and top gate straps go up, drains and bottom gate straps go down. The tracks run left to a spine of metal4 trunks, one a net, which carry the port labels at their top ends. The trunks of the output pair (core_out, then rf_out) are nearest the rows and rf_in's farthest, so the output and the input never run side by side. The capacitors stand left of the spine as columns of equal kit units (the kit's cell stops at 30 um a side), and both plates reach their trunks on metal5 straps. CLF (31 um by 31 um in the schematic) is two units of 21.9 um, left of CC and CDEC.

The replica row is a one-dimensional common centroid:

    dummy | MB 12f | M2A | MB 12f | M2B | M1 | M2C | MB 12f | M2D | MB 12f | dummy | RREF1 | RREF2

All devices in the row have MB's finger (5 um) and length, so M1 and M2 see the same surroundings as MB. M1 is at the centre, M2's four units and MB's four groups are placed symmetrically about it, and the dummies (all terminals on vss) close both ends. R_ref's two units are beside the row, in the same ring.

MA sits in a deep n-well ringed by an n-well band with an n-tap ring at vdd. Its p-well is tapped by a p-tap ring that is strapped to core_out, MA's source, as in the schematic.

The bleed row is placed directly above MA, so its drains reach core_out in the channel next to MA's own core_out track and the core_out trunk grows by one row only. The degeneration resistors RL1 to RL7 stand in the row above the bleed, which keeps the shared source node sl short, and RLF sits at the end of that row.

The series output resistor RO (res_generic_po, W=5 L=1.65, about 16 ohm) stands at the spine end of the bleed row. Its lower head lands on the core_out track that the bleed drains already use, so core_out is wired as before, and its upper head is the only wire of rf_out: one short track in the channel above the bleed row and a stub of trunk that carries the label. RO has no body pin, so the row's n-well under it only adds a little capacitance to vdd. The heads of res_generic_po are plain poly of the same sheet resistance as the body, and the extraction sees the body only. The script therefore draws RO's contacts 0.48 um from the body (`generic_head`) instead of the kit's 1.9 um, which would add about 37 ohm to the 16 ohm. The remaining heads add about 10 ohm that no simulation sees.

The core measured 222 um by 186 um (41,428 um2, `virma_core.area_um2` of `signoff run signoff/core.toml`); with the gm replica at twice its width the replica row makes it 230.8 um wide (bounding box of the GDS, not rerun through signoff). The capacitors take about half of the width. The space under them is empty, and CLF or the sense rows could move there at a later pass.

## Sizes for a new core

| table | entry | schematic device |
|---|---|---|
| mos | name, model, W, L, nf, drain gate source | every MOS of `virma_core`; W and nf as in the schematic |
| mos | DUMMY | the row-end dummies of the replica row, same finger and L as MB |
| resistors | name, kind, W, L, two nets, segments | every poly resistor, kind high_po or generic_po; L is split in equal series segments |
| capacitors | name, W, L, top and bottom net, columns, units | CC, CDEC and CLF; the area W x L is shared by columns x units squares; the top plate is the schematic's c0 |
| rows | row name, kind, device list | placement; MB:k is the k-th group of MB |
| ports | port list | the subcircuit's ports in order, each must have a wire |

A new device is one line in `mos` and its name in a row (a p row for a pMOS, an n row for a res_high_po, whose body is vss). A res_generic_po has no body pin and can stand in any row. A new port is appended to `ports`. MB's fingers must divide by its number of groups. A resistor is best kept near 15 um a segment, because each segment is a kit device with its own two heads (see below).

## Well junctions

Magic does not extract the p-well to deep n-well junction (pw2dn) at all, and extracts ps2dn only under the photodiode marker. LVS then found DPWA and DDNA in the schematic and not in the layout. The two diodes were moved out of `virma_core` into the assembly as the subcircuit `virma_core_wells`, at the drawn sizes that the script prints. With MA at W=25 L=0.4 and five fingers they are `well pw2dn area=60.4 perim=31.1` and `well ps2dn area=103.4 perim=40.7` (um2 and um), and `area=51.0 perim=28.7` and `area=91.2 perim=38.3` since MA's ring was drawn tight for the gain margin. MA at W=30 L=0.5 gave 70.4/33.7 and 116.6/43.3, and the first estimate was 80/36 and 200/60. The junctions stay in every bench that simulates the macro, and the core stability bench instantiates them beside the core.

## Results

All figures are from the layout extracted by signoff, with the other leaves as schematics. Magic's DRC and the kit's KLayout deck find no violation, and LVS matches 41 devices (after netgen merges parallel ones) and 10 ports (`signoff run signoff/core.toml -j 3`). RO is extracted as `sky130_fd_pr__res_generic_po w=5 l=1.65` between rf_out and core_out.

Least Rollett K of the core alone, 10 MHz to 10 GHz, 50 ohm ports and 250 fF load, over DAC codes 0 to 31 (`core.k_min`, same run):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| k_min | 3.438 | 2.069 | 3.471 | 3.081 | 3.282 |
| at code | 0 | 31 | 31 | 0 | 0 |
| b1_min | 0.359 | 0.342 | 0.358 | 0.349 | 0.354 |

On the schematic the same bench gives 2.01 at ss_hot, at code 31 (`signoff sim signoff/core.toml core --corner ss_hot --samples 0 --schematic`).

The ac bench gives, at the searched code (`signoff sim signoff/virma.toml ac --corner C --samples 0`):

| corner | code | gain (dB) | S11 (dB) | NF (dB) | K | B1 | headroom (mV) |
|---|---|---|---|---|---|---|---|
| tt | 12 | 12.23 | -18.1 | 7.17 | 3.65 | 0.41 | 98 |
| ss_hot | 13 | 11.32 | -17.2 | 7.85 | 4.03 | 0.43 | 92 |
| ss_cold | 7 | 10.83 | -16.7 | 6.53 | 3.86 | 0.42 | 92 |
| ff_cold | 10 | 12.84 | -16.0 | 6.49 | 3.39 | 0.39 | 102 |
| ff_hot | 16 | 12.94 | -16.4 | 7.79 | 3.43 | 0.40 | 100 |

The core in each of these decks is the extracted one, but signoff marks the rows "on the schematic" because the other leaves are schematics. NF misses its limit of 5 dB at every corner, as it did before RO. The mismatch run at ss_cold (30 samples) has not been repeated since RO was added.

The wiring and the devices' own strips add 82 fF on core_out (Magic's coupling capacitances in the extraction of the same signoff run, without the junctions that the device models carry): 17 fF to rf_in, 16 fF to vdd, 15 fF to vss, 13 fF to gb, 8 fF to blf, 7 fF to sl and 6 fF to other nets. Before RO the same node, then rf_out, carried 79 fF. rf_out itself carries 4 fF, all from RO's upper head and its short wire.

## Stability of the core alone

Before RO, K of the extracted core missed its limit at tt, ss_hot and ss_cold, always at 10 GHz and code 0 (`signoff run signoff/core.toml -j 3` on the core without RO):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| k_min | 0.973 | 0.796 | 0.853 | 1.197 | 1.088 |
| b1_min | 0.085 | 0.073 | 0.077 | 0.104 | 0.095 |

K of the extracted core fell with the number of kit instances that MB is written as. The kit's nfet_01v8 has rbodymod = 1 with fixed body resistors (rbdb, rbsb and rbpb of 50 ohm) in every instance, whatever its width. The extraction writes MB as 48 one-finger instances, so MB's drain junctions see 48 of these networks in parallel and lose almost nothing at 10 GHz. The output node was then close to lossless there, and |S22| neared 1. We changed only MB in the extracted netlist, at ss_hot and code 0:

| MB in the extracted netlist | K at 10 GHz |
|---|---|
| 48 instances, W=5 nf=1 (as extracted) | 0.76 |
| 24 instances, W=10 nf=2 | 0.91 |
| 2 instances, W=120 nf=24 | 1.50 |
| 1 instance, W=240 nf=48 (as in the schematic) | 2.12 |

MA and the bleed units written back as single instances changed K by under 0.02. Removing every coupling capacitance on the output from the extracted netlist, with MB as extracted, gave 1.09 at ss_hot, 1.34 at tt and 1.38 at ss_cold, so wiring alone could not bring ss_hot over 1. The older core, in which MA carried the whole stack, passed with 1.05 at ss_hot. These were single-code ngspice runs of the decks that signoff wrote, not signoff rows, and they read 0.76 where the signoff row read 0.80, so only their differences count.

The fix is in the circuit. RO in series between the core's output node (now core_out) and the port rf_out gives the output a real part that does not depend on how MB is split. The least K of the extracted core is now 2.07 at ss_hot and at least 3.08 at the other corners (see results), against 2.01 on the schematic at ss_hot.

## Failures met

- Devices overlapped everywhere (about 4,000 DRC errors). The kit's cells are centred on their origin and were placed by their left edge. They are now placed by their centre.
- Magic refused every via1 and via2 for enclosure in one direction. A Magic contact larger than the minimum counts its whole area as the cut's surround, so the vias are now minimum squares with the metal painted 0.03 to 0.045 um longer along the wire.
- The kit's guard ring paints its well over the whole inside. The n-tap ring around MA's deep n-well filled it with n-well, which put MA's diffusion in n-well. The n-well is now cut back to a band before the p-well ring is drawn.
- Via4 on the MIM top plate is refused inside the kit's cell, and the first metal3 straps of the bottom plates crossed the row tracks in the spine. Both plates now leave the array on metal4 and metal3 to via4 landings outside it and run to the trunks on metal5.
- MB's rf_in to rf_out coupling was 33 fF with full-length metal1 on every strip. Source metal1 now covers only the top half of its strip and drain metal1 the bottom half, which gives 17 fF. Most of the rest is the local interconnect of the strips.
- LVS found DPWA and DDNA missing from the layout (see well junctions).
- The first core stability run gave the same K at every code. The kit's MOS ignores `mult`, so the bench's mirror uses `m` for its 8 and 8 + code units.
- MA at L=0.4 broke the metal1 area rule at its bottom poly contacts, which were left unstrapped (0.36 um by 0.23 um each). Unused bottom contacts of a multi-finger gate are now joined by a metal1 strap.

## Open points

- MA's p-well is on core_out, but the assembly's `virma_core_wells` still ties the pw2dn junction (60.4 um2) to rf_out, in `spice/virma_analog.spice` and in the core stability and core operating point benches. core_out is no port, so the junction can only move back into the core, where LVS does not see it, or get a port of its own.
- CLF's metal5 straps cross CDEC and CC on their way to the spine. In a trial extraction with CLF listed first (nearest the spine), blf's coupling fell from 19 to 6 fF to gb and from 11 to 6 fF to rf_in, but LVS then lost one of CDEC's bottom plates, so the order was kept. CLF below the other capacitors would avoid the crossings and shrink the core.
- RLP and RLN are drawn as seven segments of 14.3 um. The kit model adds each segment's heads, so the drawn load is 106 kohm against 100 kohm for one 100 um device. Fewer, longer segments lower the error at the cost of a taller row.
