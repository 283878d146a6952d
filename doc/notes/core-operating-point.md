# Core operating point

The core (`virma_core`, schematic in `xschem/virma_core.sch`) is the two-VCCS amplifier LNA3 of "Systematic generation of wide band CMOS low-noise amplifier topologies" (Table 6), mapped onto nfet_01v8 as in its Section 3.1. MB is the common-gate gb device, MA the source follower ga device in its own p-well, and the stack current returns to vss through a res_high_po sink. Every figure below is from the schematic (`benches/blocks/core_op.sp` run by `signoff sim --schematic` at each locked corner), with the stand-in DAC of the deck: a bench current source into four unit diodes, and vbn through two 15 ns RC sections.

## Devices

| device | size | role |
|---|---|---|
| MB | W=240 L=0.25 nf=48 | gb, common gate, gate on Cdec through Rg |
| MA | W=30 L=0.5 nf=6 | ga, source follower, body tied to its source in a p-well on deep n-well |
| RS1..RS6 | res_high_po W=2 L=8.25, in parallel (250 ohm) | stack current sink |
| Cdec, Rg | cap_mim_m3_1 70x70 (10 pF), res_high_po W=1 L=15 (5 k) | MB gate decoupling |
| Cc, RA | cap_mim_m3_1 50x50 (5 pF), res_high_po W=0.35 L=13.5 (14 k) | MA gate coupling and bias, 70 ns |
| DPWA, DPWR, DDNA | kit pw2dn and ps2dn parasitic diodes | MA and MAR wells |
| MNB1..4, MPB0..2 | W=4 L=0.5 units on vbn, pMOS W=80 L=0.5 | Idac copies into the bias replicas |
| MBR, RBR1..4 | W=10 L=0.25 nf=2 (MB/24), four sink units in series | vgb replica: MB carries 24 Idac |
| MAR, RAR1..8 | W=1.25 L=0.5 (MA/24), eight sink units in series | vga replica: rf_out at twice rf_in |
| MNM1..4, MPM0..3 | W=4 L=0.5 units on vmaster, pMOS W=10 L=1 | Idac copies into the gm replica |
| M1, M2A..M2D, RREF | W=10 L=0.25 nf=2 each, res_high_po W=2 L=6.8 | gm replica, K = 4, N = 24 |
| MPC0..2, MN1D/O, MN2D/O | pMOS W=10 L=1, nMOS W=4 L=1 | cross-wired sense mirrors |
| RLP, RLN, RCM, MNC1..2 | res_high_po W=0.35 L=100, L=15, two vbn units | sense loads and their common mode |

The stack current is 24 Idac, set by the vgb replica through the ratio of MB to MBR and of RBR to RS. MA sits at the current density of MAR, so rf_out follows twice the rf_in voltage. The sink is a resistor rather than an nMOS mirror because its share of the noise factor at 100 MHz is 0.20 at tt, against 0.40 to 0.47 for an nMOS sink with the same current and 0.25 to 0.33 V across it (same deck, sink swapped).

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

| corner | code | gain 50 MHz (dB) | gain 1 GHz (dB) | Re(Zin) 100 MHz (ohm) | S11 max (dB) | NF max (dB) | NF 1 GHz (dB) | stack (mA) | core supply (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 12.89 | 11.64 | 49.6 | -27.3 | 6.92 | 5.87 | 0.96 | 1.40 |
| ss_cold | 5 | 11.82 | 10.32 | 59.3 | -19.5 | 6.30 | 5.24 | 0.61 | 0.89 |
| ss_hot | 10 | 12.79 | 11.02 | 59.4 | -19.5 | 7.51 | 6.72 | 0.90 | 1.31 |
| ff_cold | 8 | 12.68 | 11.89 | 41.2 | -20.3 | 6.31 | 4.90 | 1.00 | 1.46 |
| ff_hot | 13 | 13.53 | 12.51 | 43.7 | -22.3 | 7.46 | 6.36 | 1.39 | 2.00 |

Core supply is the deck's I(vdd) less the bench DAC current, so it holds the stack, the replicas and the sense branches. Gain is from the rf_in pin to the 250 fF load, S11 is taken from Zin at the pin over 50 MHz to 1 GHz, and NF is from .noise with the 50 ohm source referred to 290 K. NF is above the specification's 5 dB at every corner (see the core noise figure note).

## Small-signal parameters

| corner | MB gm | MB gmb | MB gds | MB Cgs | MB Cgd | MA gm | MA gds | MA Cgs | MA Cgd |
|---|---|---|---|---|---|---|---|---|---|
| tt | 16.2 mS | 3.21 mS | 0.60 mS | 242 fF | 2.3 fF | 4.89 mS | 0.055 mS | 81 fF | 0.1 fF |
| ss_cold | 12.7 mS | 2.69 mS | 0.48 mS | 248 fF | 4.9 fF | 4.72 mS | 0.038 mS | 80 fF | 0.1 fF |
| ss_hot | 13.5 mS | 2.66 mS | 0.58 mS | 237 fF | 4.9 fF | 4.08 mS | 0.055 mS | 81 fF | 0.1 fF |
| ff_cold | 19.5 mS | 3.94 mS | 0.72 mS | 251 fF | 2.1 fF | 6.14 mS | 0.061 mS | 82 fF | 0.2 fF |
| ff_hot | 19.3 mS | 3.65 mS | 0.79 mS | 240 fF | 2.2 fF | 5.06 mS | 0.076 mS | 83 fF | 0.2 fF |

MA's gmb is printed by the deck but does not act, because its body is its source.

## Headroom

The deck prints vds - vdsat for every transistor. The smallest margins are MB (0.13 V at ss_cold and ss_hot, 0.16 V elsewhere) and MPB2, the pMOS that feeds the vga replica, which is only 9 mV inside saturation at ss_hot (vga = 1.50 V on a 1.62 V supply). At that corner vga is at its ceiling, so a further rise of current lowers MB's drain margin rather than MA's bias. The gm replica's M2 units and the vmaster mirror keep at least 0.17 V at ss_cold.

| node | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rf_in (V) | 0.247 | 0.171 | 0.270 | 0.216 | 0.316 |
| rf_out (V) | 0.496 | 0.362 | 0.504 | 0.447 | 0.594 |
| vgb (V) | 1.044 | 0.983 | 1.054 | 1.032 | 1.108 |
| vga (V) | 1.477 | 1.289 | 1.504 | 1.405 | 1.650 |

## Noise shares at 100 MHz, tt

| source | share of F |
|---|---|
| MA (channel 1.48, flicker 0.87) | 2.35 |
| MB (channel 0.97, flicker 0.26) | 1.23 |
| sink RS1..RS6 | 0.20 |
| MPB1 (vgb replica pMOS) | 0.04 |
| RA, Rg, replica resistors | 0.02 |

The poly resistors make thermal noise in .noise (each res_high_po shows its own body and head contributions).

## Other checks

Outside the deck, from the same schematic netlist and bench DAC, we ran the following.

- Two-port stability with 1 nF at both ports and code 9 held: K min 2.01 and B1 min 0.27 at tt, 2.28 and 0.33 at ff_cold, 2.16 and 0.29 at ss_cold, 10 MHz to 10 GHz.
- Power-down with vbn, vmaster, vgb, vga and rf_out held at vss, ff_hot: the core draws 3.6 nA from vdd and each clamp sinks about 0.1 nA. Nothing in the core drives these nodes once vbn and vmaster are low, so the clamps never fight the core. rf_in then sits at vss through the sink.
- Two tones at 400 and 410 MHz, -30 dBm each from the 50 ohm source, code held at the searched value, 100 ns window after 700 ns of settling, tones read by a direct Fourier sum. At tt the third-order products sit 53 dB under the tones (IIP3 about -3.6 dBm), at ss_cold 55 dB under (about -2.5 dBm) and at ss_hot 52 dB under (about -3.9 dBm). The same run at -40 dBm put the products no lower, so they are at the transient's numerical floor and these IIP3 values are lower bounds.
