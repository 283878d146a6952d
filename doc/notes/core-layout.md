# Drawn core

## Design

The core is drawn by `layout/virma_core.tcl` with the kit's Magic generators (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1 and the kit's guard ring). `make layout` writes `build/layout/virma_core.gds`, and `make layout-png` redraws the picture `doc/virma_core_layout.png`. The script holds every size in three tables at its top, one line a schematic device, so a new core is drawn by editing the tables and rerunning `make layout`.

The devices stand in six rows, from the bottom up:

| row | kind | contents |
|---|---|---|
| sense_n | n, vss ring | MNM1 to MNM4, MN1D, MN1O, MN2D, MN2O, MNC1, MNC2 |
| sense_p | p, n-well with vdd ring | MPM0 to MPM3, MPC0 to MPC2 |
| loads | n, vss ring | RCM, RLP, RLN |
| sink | n, vss ring | RS1 to RS6, RG, RA |
| replica | n, vss ring | MB in four groups with M1 and M2A to M2D, dummies, RREF |
| follower | MA's own p-well in a deep n-well | MA |

Each row has a channel above and below it with one metal3 track a net. Every source, drain and gate reaches its track on a metal2 stub: sources and top gate straps go up, drains and bottom gate straps go down. The tracks run left to a spine of metal4 trunks, one a net, which carry the port labels at their top ends. rf_out's trunk is nearest the rows and rf_in's farthest, so the two never run side by side. The capacitors stand left of the spine as columns of equal kit units (the kit's cell stops at 30 um a side), and both plates reach their trunks on metal5 straps.

The replica row is a one-dimensional common centroid:

    dummy | MB 12f | M2A | MB 12f | M2B | M1 | M2C | MB 12f | M2D | MB 12f | dummy | RREF

All devices in the row have MB's finger (5 um) and length, so M1 and M2 see the same surroundings as MB. M1 is at the centre, M2's four units and MB's four groups are placed symmetrically about it, and the dummies (all terminals on vss) close both ends. RREF is beside the row, in the same ring.

MA sits in a deep n-well ringed by an n-well band with an n-tap ring at vdd. Its p-well is tapped by a p-tap ring that is strapped to rf_out, MA's source, as in the schematic.

The core measures 188 um by 168 um (31,650 um2, `virma_core.area_um2` of `signoff run signoff/core.toml`). The capacitors take about a third of it. The space under them is empty, and the sense rows could move there at a later pass.

## Sizes for a new core

| table | entry | schematic device |
|---|---|---|
| mos | name, model, W, L, nf, drain gate source | every MOS of `virma_core`; W and nf as in the schematic |
| mos | DUMMY | the row-end dummies of the replica row, same finger and L as MB |
| resistors | name, W, L, two nets, segments | every res_high_po; L is split in equal series segments |
| capacitors | name, W, L, top and bottom net, columns, units | CC and CDEC; the area W x L is shared by columns x units squares |
| rows | row name, kind, device list | placement; MB:k is the k-th group of MB |
| ports | port list | the subcircuit's ports in order, each must have a wire |

A new device, such as a pMOS bleed from vdd to rf_out, is one line in `mos` and its name in a row (a p row for a pMOS). A new port is appended to `ports`. MB's fingers must divide by its number of groups. A resistor is best kept near 15 um a segment, because each segment is a kit device with its own two heads (see below).

## Well junctions

Magic does not extract the p-well to deep n-well junction (pw2dn) at all, and extracts ps2dn only under the photodiode marker. LVS then found DPWA and DDNA in the schematic and not in the layout. The two diodes were moved out of `virma_core` into the assembly as the subcircuit `virma_core_wells`, at the drawn sizes that the script prints (`well pw2dn area=70.4 perim=33.7`, `well ps2dn area=116.6 perim=43.3`, in um2 and um). They were estimated at 80/36 and 200/60 before. The junctions stay in every bench that simulates the macro, and the core stability bench instantiates them beside the core.

## Results

All figures are from the layout extracted by signoff (`signoff run signoff/core.toml`, and `signoff sim signoff/virma.toml ac --samples 0` with the other leaves as schematics). Magic's DRC and the kit's KLayout deck find no violation, and LVS matches 38 devices and 10 ports.

Least Rollett K of the core alone, 10 MHz to 10 GHz, 50 ohm ports and 250 fF load, over DAC codes 0 to 31 (`core.k_min`):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| k_min | 1.207 | 1.051 | 1.140 | 1.450 | 1.295 |
| at code | 0 | 2 | 0 | 0 | 2 |
| b1_min | 0.164 | 0.141 | 0.166 | 0.207 | 0.171 |

The least K is always at 10 GHz.

The ac bench on the extracted core against the schematic core:

| corner | netlist | code | gain (dB) | S11 (dB) | NF (dB) | K | B1 |
|---|---|---|---|---|---|---|---|
| tt | extracted | 12 | 11.65 | -21.5 | 6.86 | 1.44 | 0.19 |
| tt | schematic | 12 | 11.93 | -23.3 | 6.82 | 2.06 | 0.28 |
| ss_cold | extracted | 7 | 10.03 | -17.8 | 6.31 | 1.33 | 0.19 |
| ss_cold | schematic | 8 | 10.60 | -21.0 | 6.21 | 2.16 | 0.29 |
| ss_hot | extracted | 13 | 10.56 | -17.1 | 7.44 | 1.33 | 0.17 |

The sensor bench at tt gives a 153 mV step and 49.4 ns of settling on the extracted core (147 mV and 46.7 ns on the schematic).

Of the 0.57 dB of gain lost at ss_cold, about 0.35 dB comes from the way MB is simulated, not from wiring. Magic extracts MB as 48 devices of one finger (W=5, nf=1), and the kit's model gives a one-finger device 6.5 % less drain current than a finger of any device with nf of 2 or more at the same bias. With MB put back as one W=240 nf=48 device in the extracted netlist, the gain at ss_cold is 10.37 dB and K 1.84. The same holds for K of the core alone at ss_hot and code 0: with every wire removed from the extracted netlist it is 1.14, and with MB also put back as one device it is 2.35, as on the schematic.

The wiring adds about 63 fF on rf_out (15 fF was estimated), 17 fF of it to rf_in, 13 fF to gb, 14 fF to vdd and 13 fF to vss. Most of it is MB's and MA's own strips and gates.

## Failures met

- Devices overlapped everywhere (about 4,000 DRC errors). The kit's cells are centred on their origin and were placed by their left edge. They are now placed by their centre.
- Magic refused every via1 and via2 for enclosure in one direction. A Magic contact larger than the minimum counts its whole area as the cut's surround, so the vias are now minimum squares with the metal painted 0.03 to 0.045 um longer along the wire.
- The kit's guard ring paints its well over the whole inside. The n-tap ring around MA's deep n-well filled it with n-well, which put MA's diffusion in n-well. The n-well is now cut back to a band before the p-well ring is drawn.
- Via4 on the MIM top plate is refused inside the kit's cell, and the first metal3 straps of the bottom plates crossed the row tracks in the spine. Both plates now leave the array on metal4 and metal3 to via4 landings outside it and run to the trunks on metal5.
- MB's rf_in to rf_out coupling was 33 fF with full-length metal1 on every strip. Source metal1 now covers only the top half of its strip and drain metal1 the bottom half, which gives 17 fF. Most of the rest is the local interconnect of the strips.
- LVS found DPWA and DDNA missing from the layout (see well junctions).
- The first core stability run gave the same K at every code. The kit's MOS ignores `mult`, so the bench's mirror uses `m` for its 8 and 8 + code units.

## Open points

- RLP and RLN are drawn as seven segments of 14.3 um. The kit model adds each segment's heads, so the drawn load is 106 kohm against 100 kohm for one 100 um device. Fewer, longer segments lower the error at the cost of a taller row.
- The gain at ss_cold is 10.03 dB on the extracted core, 0.03 dB above the limit. The core's next sizes must be budgeted on this netlist.
