# Drawn gate bias and power-down leaves

## Schematics

`virma_bias` and `virma_powerdown` are drawn in xschem with wires, vdd on top, vss at the bottom, inputs on the left and outputs on the right. The reason for each size stands beside its device. Arrays of equal units are bus instances (`MNB[16..1]`, `MBR[8..1]`, `MAR[2..1]`, `MNL[8..1]`, `MPLR[3..1]`, `RAR[4..2]`). The `[n..1]` form netlists as `XMNB16` to `XMNB1` with no brackets, which ngspice's `@device[parameter]` probes can reach in a schematic run (a bracketed name such as `xmbr[1]` they cannot). The inner nets pbias, sbr, sar1, sl0 and pdb are named by wire labels.

Both netlists equal the typed-out ones device by device (model, W, L, nf, geometry and nodes), with the same ports in the same order. The ac bench at tt on the drawn schematics gives code 13, gain 12.376 dB, S11 -17.875 dB, NF 7.1206 dB, untrimmed S11 -18.61 dB, K 3.9913 and B1 0.44829, the same figures as the typed-out schematics gave (`signoff sim signoff/virma.toml ac --corner tt --samples 0`, extracted core, other leaves schematic).

## Gate bias layout

`layout/virma_bias.tcl` draws the leaf in five rows, from the bottom up:

| row | kind | contents |
|---|---|---|
| masters | n, vss ring | MNL1 to MNL8, MBR1 to MBR8, MNB1 to MNB16 |
| mirror_a | p, n-well with vdd ring | MPLR1 to MPLR3, MPB1:1, MPB0:1, MPB2:1, MPB2:2, MPB0:2, MPB1:2 |
| mirror_b | p, n-well with vdd ring | MPB2:3, MPB0:3, MPB1:3, MPB1:4, MPB0:4, MPB2:4 |
| follower | MAR's own p-well in a deep n-well | MAR1, MAR2 |
| floor | n, vss ring | RL0, RBR1, MF in four groups, RAR1 to RAR4 |

- The vbn masters (MNB, MNL) fill the bottom row, so the lower edge is the one that faces the DAC. vbn's trunk and label sit at the bottom of the spine.
- MPB0 to MPB2 are each split into four groups of 16 fingers. The two mirror rows form a common centroid (ABCCBA over CBAABC), so the three devices share one centroid in both directions.
- Each replica stands next to what feeds it: MPLR over its masters MNL, MBR under the MPB1 end of the mirror, and MAR over the MPB2 end. MF is split into four groups of 30 fingers.
- MAR's p-well is tied to sar and sits in a deep n-well ringed by n-well at vdd, as MA in the core. The script prints the junctions for the assembly: `well pw2dn area=51.2 perim=28.7` and `well ps2dn area=91.4 perim=38.3` (um2 and um).
- Every row has a channel above and below it with one metal3 track a net, and the tracks run left to a spine of metal4 trunks that carry the port labels, as in the core.

The leaf measures 108.9 um by 101.6 um (11,066 um2). A first cut with the whole mirror in one row was 183 um by 86 um (15,693 um2). Magic's DRC and the kit's KLayout deck find no violation, and LVS matches 20 devices after netgen merges parallel ones (`signoff run signoff/bias.toml -j 2`, run folder `bias_run`).

## Power-down layout

`layout/virma_powerdown.tcl` draws the leaf in two rows:

| row | kind | contents |
|---|---|---|
| clamps | n, vss ring | MIN, MTN, MC_iref_int, MC_vmaster, MC_vbn, MC_vbc, MC_vgb, MC_vga, MC_rf_out |
| holds | p, n-well with vdd ring | MIP, MTP, MC_vbp, MC_vbl |

- The pd inverter and the iref switch share the left end of both rows.
- The clamps are grouped by the node they hold: the DAC's nodes (iref_int, vmaster, vbn, vbc), then the core's gate bias (vgb, vga), and the pull-ups of vbp and vbl in the p row.
- MC_rf_out closes the n row at the right edge, and rf_out has its own short trunk and label there instead of one in the spine. The cell can then abut the core's output with no rf_out wire across it.

The leaf measures 37.9 um by 38.5 um (1,460 um2). DRC passes in Magic and KLayout, and LVS matches 26 devices (`signoff run signoff/powerdown.toml`, run folder `powerdown_run`).

## Rows

Each leaf has its own configuration with one bench on the leaf alone and one row. Both rows are met on the extracted layout.

| row | figure | limit | worst | corner |
|---|---|---|---|---|
| vga_headroom | vdd less vga at code 20 | at least 130 mV | 154.9 mV | ss_hot |
| leaf_off_current | leaf's own vdd current, pd asserted | at most 250 nA | 52.7 nA | ff_hot only |

The bias bench feeds vbn from a bench master at code 20 (Idac = 28 iref/8) through the DAC's filter, and loads each output with its next stage. 130 mV is MPB2's saturation voltage at ss_hot in the kit model (125 mV at this current) with 5 mV to spare. At the other corners the headroom is 223 mV (ss_cold) to 567 mV (ff_cold).

The power-down bench gives the leaf a vdd of its own and holds every clamped node with a load like the leaf it clamps (DAC input diode, pMOS diode, master and filter, bias mirror and replicas with Rg, Cdec, RA, Cc and the bleed filter, and MB, MA and the bleed on rf_out). Nearly all of the 52.7 nA is the off current of the inverter's pMOS MIP (W 1, L 0.15) with vdd across it. The limit is a twentieth of the macro's 5 uA.

## Headroom at high codes

The bias bench was first written at code 31, the largest DAC current. There vdd - vga is 63 mV at ss_hot and 86 mV at ss_cold on the schematic, and MPB2 leaves saturation. We moved the bench to code 20, two codes above the highest searched code at the five corners (18 at ff_hot). A copy of the bench that also printed the kit model's operating point (schematic) showed:

| code | corner | vdd - vga (mV) | MPB2 vdsat (mV) | MNL vds - vdsat (mV) |
|---|---|---|---|---|
| 16 | ss_hot | 224 | 119 | 111 |
| 20 | ss_hot | 152 | 125 | 46 |
| 20 | ss_cold | 220 | 96 | -5 |
| 22 | ss_hot | 125 | 129 | 20 |
| 24 | ss_hot | 105 | 132 | -1 |

The bleed replica's masters MNL are the first to leave saturation at ss_cold, near code 20, where vbl has fallen to about 90 mV. This limits the bleed current at high codes in the cold slow corner and is not covered by a row yet.

## Failures met

- The power-down leaf's first DRC found 33 metal1 area errors (Magic) at the unused bottom poly contacts of the single-finger gates shorter than 0.45 um, which stand alone. Leaving out the bottom contacts moved the kit cell's gate contact and gave 127 metal1 spacing errors. The script now grows each lone bottom contact's metal1 by 0.09 um downwards, and the bias script does the same for its single-finger devices.
