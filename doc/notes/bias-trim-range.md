# Bias chain against the trim range

The bias leaf (`virma_bias`) copies the DAC's master current from `vbn` into three replicas. MNB feeds the pMOS mirror MPB0 to MPB2, which puts 4 Idac into the MB replica MBR (output `vgb`) and 4 Idac into the MA replica MAR (output `vga`). MF holds MAR's source `sar` at a floor under `vgb`. MNL sinks 2 Idac from the bleed replica MPLR and RL0 (output `vbl`). Two devices of the chain have a drain voltage that a replicated stack sets rather than the leaf. MPB2's drain is `vga`, which is `sar` plus MAR's VGS, so it copies `rf_out` plus MA's VGS in the core. MNL's drain is `vbl`, which is vdd less the bleed's degeneration drop and VSG. Both drains move towards the rail as the code rises, and the design review of the drawn leaves (R16) found MPB2 10 mV inside saturation at the ss-MOS, low-resistor, 85 C crossing.

The leaf bench now sweeps every code from 0 to 31 and prints every device's vds - vdsat at each code through copies of the devices on buffered copies of their nodes, so it reads the same devices on the schematic and on the extracted leaf. `saturation_margin_mv` is the least margin over codes 0 to 30 and `saturation_margin_full_mv` the least over the whole range.

## Codes reached

| corner | searched code | codes under mismatch, 30 samples |
|---|---|---|
| tt | 13 | 11 to 15 |
| ss_hot | 15 | 13 to 17 |
| ss_cold | 9 | 7 to 11, and 5 to 12 under the second seed |
| ff_cold | 12 | 10 to 14 |
| ff_hot | 18 | 16 to 20 |
| ss_low_rc_hot | 23 | 21 to 26, and 19 to 28 under the second seed |

The five corners come from the mismatch record and the crossing from the crossing record, which now holds the ac bench at `ss_low_rc_hot` with 30 samples under both seeds (extracted leaves, searched code from the trim search in the bench). The other crossings were run without mismatch and land at code 17 or lower, and `tt_iref_low` at 20. The highest code reached is 28 (second seed, one sample), so the new row covers codes 0 to 30. In that sample MPB2 keeps 3 mV at code 29 (`headroom_mv` of the ac bench).

## Margins of the present leaf

Least vds - vdsat in mV over codes 0 to 30, leaf bench on the extracted leaf, without mismatch. The crossing ran through the leaf's configuration with the crossing's corner added in a working copy.

| device | tt | ss_hot | ss_cold | ff_cold | ff_hot | ss_low_rc_hot |
|---|---|---|---|---|---|---|
| MPB0 | 894 | 786 | 1044 | 1020 | 763 | 786 |
| MPB1 | 317 | 132 | 176 | 525 | 482 | 261 |
| MPB2 | 42 | -73 | -15 | 279 | 142 | -25 |
| MNB | 586 | 473 | 322 | 693 | 839 | 473 |
| MBR | 649 | 614 | 712 | 693 | 596 | 609 |
| MF | 1082 | 900 | 997 | 1318 | 1204 | 999 |
| MAR | 637 | 606 | 706 | 680 | 580 | 606 |
| MPLR | 880 | 791 | 1036 | 986 | 738 | 786 |
| MNL | 33 | -42 | -44 | 176 | 235 | -1 |

Over each corner's own reach (the highest code its search reaches under mismatch, plus two) the least margins are 228 mV at tt (code 17), 47 mV at ss_hot (MPB2, code 19), 52 mV at ss_cold (MNL, code 14), 392 mV at ff_cold, 307 mV at ff_hot (code 22) and, at the crossing, 20 mV at code 26 and -5 mV at code 28 (MPB2). The 50 mV row is missed at tt, ss_hot and ss_cold, where the fixed window reaches codes that those corners' searches never use, and at the crossing, where the search does use them.

## The stack sets the limit

With MPB2 replaced by an ideal copy of MPB0's current, so that MAR carries its full 4 Idac, vdd - vga is what any device that feeds `vga` from vdd has to work with (schematic):

| code | 19 | 22 | 24 | 25 | 26 | 28 | 30 |
|---|---|---|---|---|---|---|---|
| ss_hot | 129 | 64 | 21 | 0 | -21 | -63 | -105 |
| ss_low_rc_hot | 234 | 179 | 144 | 126 | 108 | 74 | 39 |

A pfet_01v8 at 4 Idac of code 28 has a vdsat of 138 mV at the present width, and still 56 mV at 64 times that width (one device swept in width), so MPB2 needs at least about 105 mV. At ss_hot the MA stack reaches vdd at code 25, beyond any bias design. At the crossing even code 26 needs an impractical width, and codes 28 and 30 are out of reach. The core's MA gate needs the same `vga`, so this is the core's stack running out of supply at 1.62 V, which the replica shows first.

MNL is limited the same way. Its drain `vbl` at the crossing is 188, 171 and 157 mV at codes 26, 28 and 30, against an MNL vdsat of 151 to 157 mV (schematic). The vdsat follows `vbn`, whose unit density the DAC's master shares with the core's gm replica on `vmaster`, so no size in the bias leaf moves it. A sink of its own at a lower density (a pMOS copy from `pbias` into a wide nMOS diode and a matching wide MNL) brings the vdsat under 90 mV, at the cost of a second mirror's error in the bleed current (attempt 2).

## Sizes

No size changed. Three attempts were run on the schematic and recorded in their own notes ("Bias chain saturation, attempt 1: four times the pMOS mirror's width", "attempt 2: the wider mirror and a bleed-replica sink of its own" and "attempt 3: MA and its replica twice as wide, with attempt 2 and a wider sink").

All four rows are from the leaf bench on the schematic.

| attempt | change | codes 0 to 30, least (tt / ss_hot / ss_cold / ff_cold / ff_hot / crossing) | each corner's own reach, least |
|---|---|---|---|
| present leaf | | 33 / -74 / -44 / 175 / 141 / -26 | 44 at ss_hot, -26 at the crossing |
| 1 | MPB0 to MPB2 at W 1280 | 33 / -42 / -44 / 175 / 187 / -1 | 52 at ss_cold, -1 at the crossing |
| 2 | attempt 1, and MNL on its own sink (MPB3, MND) | 64 / -40 / -15 / 200 / 187 / 6 | 76 at ss_hot, 6 at the crossing |
| 3 | attempt 2 with MNL and MND at W 800, and MA (core) and MAR twice as wide | 90 / -4 / -1 / 229 / 271 / 62 | 113 at ss_cold, 62 at the crossing |

Attempt 2 holds 54 mV at the crossing up to code 26, the highest code under the project's seed, and 76 mV or more at each of the five corners over its own reach. Attempt 3 lowers `vga` by 65 to 85 mV at code 20 and holds the crossing over codes 0 to 30, but misses at ss_hot (MPB2) and at ss_cold, where `vbl` falls to 37 mV at code 30. It costs 1.1 to 1.2 dB of gain and 1.0 to 3.8 dB of IIP3 at tt and ss_cold (schematic), which leaves 0.56 dB of gain and 0.02 dB of IIP3 at ss_cold. None of the three meets the row. Drawn, the mirror would grow to four times its area, which moves the leaf's ports and its neighbours in the top level, and the new sink adds 4 to 6 % to the bleed current until its ratio is trimmed. None was drawn, and the core, the leaf, their layouts and the top level are as they were.

## Own rows

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `vga_headroom` (vdd - vga at code 20) | at least 130 mV | 347 | 155 | 223 | 567 | 486 |
| `saturation_margin` (codes 0 to 30) | at least 50 mV | 33 | -73 | -44 | 176 | 142 |

Both are from `signoff sim signoff/bias.toml bias_leaf --corner C --samples 0` on the extracted leaf. `saturation_margin` is open in the pending list. It can close in one of two ways. The row can follow each corner's own reach, which the present leaf misses only at ss_hot by 3 mV and the wider mirror meets, but a window for each corner needs that corner's searched code, which the leaf bench cannot find without the core. Or the core's stack can give MA about 80 mV more room at the crossing's top code (a lower `rf_out` replica level or a lower MA VGS), after which attempt 2's mirror would hold MPB2 there too, while MNL would need a still wider sink (38 mV at code 30 with attempt 2). The macro's ac rows at tt and ss_cold are unchanged (gain 12.28 and 11.22 dB, S11 -17.66 dB at both), since no circuit changed.

## Runs

- Leaf bench, extracted: `signoff sim signoff/bias.toml bias_leaf --corner C --samples 0` at the five corners, and at `ss_low_rc_hot` through the same configuration with that corner added.
- Crossing under mismatch: `signoff sim benches/crossings/crossings.toml ac --corner ss_low_rc_hot --samples 30 -j 2`, and again with `--seed 7`, extracted leaves. `make crossings` and `make trim` now run these two in place of the nominal ac run at that crossing.
- Stack limit and attempts 1 and 2: the leaf bench with per-code node voltages on the leaf's schematic netlist, edited in a working copy (MPB2 replaced by a current-controlled source, or the attempts' sizes), at the five corners and the crossing.
- pMOS vdsat against width: one pfet_01v8 L 0.5 at 324 uA, ss, 85 C, widths 1, 4, 16 and 64 times W 320.
- Attempt 3: the core and bias schematics changed and netlisted, then restored. Leaf bench through a working copy of the leaf's configuration (probes resized, crossing added) with `--schematic` at the five corners and the crossing, and the macro's ac and linearity benches (`signoff sim signoff/virma.toml BENCH --corner C --samples 0 --schematic`) at tt and ss_cold, each also on the present schematics. Its budget sweeps are one nfet_01v8 finger of MA (W 5 L 0.4) and of MNL (L 0.5) as a diode at tt, 27 C and ss, 85 C and -40 C.
- Macro: `signoff sim signoff/virma.toml ac --corner tt --samples 0` and `--corner ss_cold`, every leaf extracted.
