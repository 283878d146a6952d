# Core operating point

The core (`virma_core`, schematic in `xschem/virma_core.sch`) is the two-VCCS amplifier LNA3 of "Systematic generation of wide band CMOS low-noise amplifier topologies" (Table 6), mapped onto nfet_01v8 as in its Section 3.1. MB is the common-gate gb device, MA the source follower ga device in its own p-well, and the stack current returns to vss through a res_high_po sink. Every figure below is from the schematic (`benches/blocks/core_op.sp` run by `signoff sim --schematic` at each locked corner), with the stand-in DAC of the deck: a bench current source into four unit diodes, and vbn through two 15 ns RC sections.

## Devices

| device | size | role |
|---|---|---|
| MB | W=240 L=0.25 nf=48 | gb, common gate, gate on Cdec through Rg |
| MA | W=25 L=0.4 nf=5 | ga, source follower on 10/24 of the stack, body tied to its source in a p-well on deep n-well |
| MPL1..7, RL1..7 | pfet W=12 L=0.25 nf=3, res_high_po W=2 L=12 (2.2 k) each | bleed from vdd to rf_out, 2 Idac a unit, 14/24 of the stack |
| RLF, CLF | res_high_po W=0.35 L=20 (20 k), cap_mim_m3_1 31x31 (2 pF) to vdd | bleed gate filter |
| RS1..RS6 | res_high_po W=2 L=7, in parallel (214 ohm) | stack current sink |
| Cdec, Rg | cap_mim_m3_1 70x70 (10 pF), res_high_po W=1 L=15 (5 k) | MB gate decoupling |
| Cc, RA | cap_mim_m3_1 50x50 (5 pF), res_high_po W=0.35 L=13.5 (14 k) | MA gate coupling and bias, 70 ns |
| DPWR | kit pw2dn (45 um2) parasitic diode | MAR's well; MA's well junctions are in the assembly at their drawn sizes (see the core layout note) |

The gate bias replicas are in `virma_bias`:

| device | size | role |
|---|---|---|
| MNB1..16, MPB0..2 | W=4 L=0.5 units on vbn, pMOS W=320 L=0.5 nf=64 | 4 Idac into each replica |
| MBR, RBR1 | W=40 L=0.25 nf=8 (MB/6), one sink unit | vgb replica: MB carries 24 Idac |
| MAR, RAR1..4 | W=10 L=0.4 nf=2 (MA x 2/5), one unit and three in parallel | vga replica: MA's density at 10 Idac, rf_out at 4/3 rf_in |
| MF | W=600 L=0.25 nf=120, gate on vgb | floor for the rf_out replica, MB 70 to 100 mV in saturation |
| MNL1..8, MPL0, RL0 | W=4 L=0.5 units on vbn, one bleed unit as a diode | bleed gate, 2 Idac |

In power-down the bleed gate (`vbl`, the last port of `virma_core` and `virma_bias`) is held at vdd by MC_vbl in `virma_powerdown`, so the bleed is off and rf_out can be clamped to vss.

The stack current is 24 Idac, set by the vgb replica through the ratio of MB to MBR and of RBR to RS. The bleed carries 14 Idac through seven copies of the bleed replica, and MA the other 10 Idac at the current density of MAR. Both follow the code and die in power-down. MA keeps 59 % of its tt current at ss_cold. The sink is a resistor rather than an nMOS mirror because its share of the noise factor at 100 MHz is 0.2 against 0.40 to 0.47 for an nMOS sink.

## Trim and sense

The deck searches the code as the logic will (set each bit from bit 4 down, clear it while sense_p > sense_n), then interpolates the balance between the code and the next one. R_ref was first set so that the balance falls where Re(Zin) = 50 ohm at tt, which is Idac = 43 uA (code 9.2). The tables below are from that setting (L = 6.8 um) and from the first bias replicas. R_ref has since been shortened to L = 5.8 um for gain at ss_cold (see the note on gain at ss_cold).

| corner | balance code | Idac at balance (uA) | step (mV/code) | sense CM (V) |
|---|---|---|---|---|
| tt | 9.19 | 43.0 | 156 | 1.24 |
| ss_cold | 5.17 | 29.6 | 143 | 1.20 |
| ss_hot | 10.35 | 41.3 | 143 | 1.09 |
| ff_cold | 8.15 | 44.4 | 160 | 1.41 |
| ff_hot | 13.80 | 60.0 | 156 | 1.30 |

Idac at balance is (8 + code) iref / 8 with iref at its corner value. The balance moves with R_ref's corner (about 4 codes each way), while the code that gives exactly 50 ohm stays near 9 to 10 at every corner. Re(Zin) therefore follows R_ref, which the match tolerates (S11 below).

## Figures at the searched code

From the ac and linearity benches (`signoff sim signoff/virma.toml BENCH --corner X --samples 0`, schematic). Gain, S11 and NF are the worst of the searched code and its two neighbours, and headroom is the least vds - vdsat of the stack and its gate bias over the same three codes.

| corner | code | gain (dB) | S11 (dB) | NF (dB) | K min | B1 min | IIP3 (dBm) | headroom (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 12.61 | -19.5 | 7.12 | 2.79 | 0.239 | -6.3 | 92 |
| ss_hot | 13 | 11.77 | -18.4 | 7.78 | 2.78 | 0.224 | -5.6 | 84 |
| ss_cold | 8 | 11.55 | -18.7 | 6.39 | 2.83 | 0.230 | -11.5 | 88 |
| ff_cold | 10 | 13.17 | -16.8 | 6.45 | 2.90 | 0.267 | -8.8 | 98 |
| ff_hot | 16 | 13.27 | -17.4 | 7.75 | 2.77 | 0.254 | -2.5 | 92 |

NF is above the specification's 5 dB at every corner (see the core noise figure note).

## Operating point

From `benches/blocks/core_op.sp` (schematic, bench DAC, searched code).

| quantity | tt | ss_hot | ss_cold |
|---|---|---|---|
| stack current (mA) | 1.12 | 1.04 | 0.69 |
| MA current (mA) | 0.45 | 0.43 | 0.26 |
| bleed current (mA) | 0.67 | 0.61 | 0.43 |
| rf_in, rf_out (V) | 0.249, 0.438 | 0.270, 0.467 | 0.169, 0.323 |
| vgb, vga, vbl (V) | 1.058, 1.294, 0.430 | 1.066, 1.330, 0.296 | 0.988, 1.164, 0.240 |
| MB gm, gmb, gds (mS) | 17.7, 3.49, 1.02 | 14.8, 2.91, 0.90 | 13.9, 2.94, 0.73 |
| MB Cgs (fF) | 243 | 238 | 249 |
| MA gm, gds (mS) | 3.57, 0.039 | 3.06, 0.037 | 3.12, 0.029 |
| MA Cgs (fF) | 50 | 50 | 50 |
| margin of MB, MPB2, MNL1 (mV) | 90, 402, 322 | 82, 176, 170 | 87, 379, 166 |

## Noise shares at 100 MHz

| source | tt | ss_hot |
|---|---|---|
| MA (flicker) | 1.81 (0.65) | 2.05 (0.58) |
| MB (flicker) | 1.51 (0.32) | 2.04 (0.32) |
| bleed units | 0.36 | 0.43 |
| sink RS1..RS6 | 0.23 | 0.24 |
| bleed replica and filter | 0.04 | 0.02 |
| Rg, RA, MPB1 | 0.08 | 0.06 |

The poly resistors make thermal noise in .noise (each res_high_po shows its own body and head contributions).
