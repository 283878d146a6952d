# Drawn DAC

## Design

The DAC is drawn by `layout/virma_dac.tcl` with the kit's Magic generators, in the manner of the core: devices stand in rows, each terminal drops on a metal2 stub into the channel above or below its row, each net has one metal3 track there, and the tracks run left to a spine of metal4 trunks that carry the port labels at their top ends. The one addition is for the drain node between a pMOS unit and its switches. Each switch is listed with that node as its drain, so both ends land in the channel under the row, where the node takes a short track of its own and all such tracks of a row share one lane.

The rows, from the bottom up:

| row | kind | contents |
|---|---|---|
| mirror | n, vss ring | dummy, 12 input units (nfet W=8 L=2), dummy; dummy, MM0 to MM3, dummy; MC; the five inverter nMOS; R1 and R2 |
| lower | p, n-well with vdd ring | 23 dummy units, then the five inverter pMOS |
| array 1 to 3 | p, n-well with vdd ring | a dummy, 21 slots, a dummy |
| upper | p, n-well with vdd ring | 23 dummy units |

C1 and C2 (one cap_mim_m3_1 unit each) stand right of the mirror row, beyond the end of every track, and reach the spine on metal5 straps. R1 is drawn as four segments and R2 as two, 7 um each, so that the resistors are no taller than the input units.

The cell measures 173.8 um by 139.4 um (24,230 um2, `virma_dac.area_um2`). The three array rows set the width. A first cut with one row for each nMOS group and the capacitors left of the spine measured 211 um by 180 um (38,139 um2).

## Matching

Every pMOS unit (pfet W=4 L=2) is in one array of 3 by 21 slots, ringed by dummy units (a full row above and below, one at each row end). A slot holds a unit and, beside it, its switches: the steering and dump switch of a bit unit, or the fixed switch of a base or diode unit. A comparator bias or dummy slot leaves the switch space empty, so every slot has the same pitch.

    X D 4 C 3 4 D B 4 D 2 D 4 B 3 4 D B 4 C 3
    X D 4 B 3 D 4 2 D 1 0 1 D 2 4 D 3 B 4 D X
    3 C 4 B D 4 3 B 4 D 2 D 4 B D 4 3 C 4 D X

Digits are bit units, B base units, D the pMOS diode units, C the comparator bias units and X spare dummies. The lower row is the upper one turned end to end and the middle row is its own mirror, so every group is symmetric about the centre slot, which holds bit 0. Bits 2 to 4, the base and the diode units are spread over all three rows.

The input diode units (N) and their copies into the pMOS diode (P) are interdigitated as P P N P N P P N P N P P, which gives both groups the same centroid, with a dummy at each end. The four master units stand side by side between two dummies. All dummies have their terminals on their own supply, and LVS drops them.

Note that the routing channels leave 15 um to 23 um between the units of adjacent rows, so the dummy rows above and below shield the outer rows less than they would in a dense array.

## Results

From `signoff run signoff/dac.toml -j 2` (SIGNOFF PASS): Magic's DRC and the kit's KLayout deck find no violation, netgen matches the extracted layout to the schematic uniquely, and the row holds at every corner on the extracted layout. The bench copies the master current with the core's four gm replica units, whose drains are held at `vmaster`, and feeds `iref_int` from a kit pMOS mirror on its own supply.

| corner | iref (uA) | Idac code 0 (uA) | Idac code 31 (uA) | LSB error (%) | INL (LSB) | DNL (LSB) |
|---|---|---|---|---|---|---|
| tt | 19.89 | 19.82 | 96.62 | -0.38 | 0.0013 | 0.00018 |
| ss_hot | 17.92 | 17.73 | 86.41 | -1.10 | 0.0027 | 0.00037 |
| ss_cold | 17.89 | 17.13 | 83.47 | -4.31 | 0.0012 | 0.00017 |
| ff_cold | 21.86 | 21.93 | 106.90 | +0.28 | 0.0012 | 0.00027 |
| ff_hot | 21.90 | 22.38 | 109.02 | +2.12 | 0.0040 | 0.00075 |

The LSB error is against iref/8 and agrees with the schematic figures of the bias current DAC note (Results). The DNL limit of 0.5 LSB is set for mismatch. With 30 fixed-seed mismatch samples at tt on the extracted layout (`signoff sim signoff/dac.toml dac --corner tt --samples 30`), DNL reached 0.23 LSB (sigma 0.057 LSB), INL 0.23 LSB and the LSB error -5.6 % to +3.7 %.

The macro's ac bench at tt (`signoff sim signoff/virma.toml ac --corner tt --samples 0`, extracted core) with the DAC as schematic and, in a copy of the configuration that adds the DAC's layout, as extracted:

| DAC | code | headroom (mV) | gain (dB) | S11 (dB) | NF (dB) | S11 untrimmed (dB) | K | B1 |
|---|---|---|---|---|---|---|---|---|
| schematic | 13 | 98.288 | 12.376 | -17.875 | 7.1206 | -18.61 | 3.9913 | 0.44829 |
| extracted | 13 | 98.26 | 12.365 | -17.9 | 7.1228 | -18.612 | 3.9902 | 0.44805 |

The drawn schematic gives the same figures to the last printed digit as the former typed-out one, although xschem now writes the units of a bus instance from the highest index down.

## Schematic

The schematic is drawn with wires, and each array of units is one bus instance (for example `MPU4[15:0]` on `cell4_[15:0]`). The four master units are four symbols, MM0 to MM3, because ngspice cannot reach a device whose name holds brackets with `@m...[id]`, and the dac_codes testbench measures the master current that way.

## Failures met

- LVS found `vfilter` shorted to `vbn`. The core's capacitor code staggers the top-plate straps by unit within a column, and with one unit a capacitor both metal5 straps sat at the same height, where one crosses the other capacitor. The straps are now staggered by capacitor.
- The first bench took the load units' drains into a copy of the core's pMOS diode (pfet W=10 L=1 nf=2). At code 31 that diode pulls the drains to 0.28 V with `vmaster` at 0.77 V, the units enter triode, and the bench read an LSB 9.8 % low and an INL of 0.46 LSB that belong to the load. The drains are now held at `vmaster`.
- The load units then carried the schematic's nrd, nrs, sa, sb and sd, which the extracted master lacks. The copy differed from the master by 0.7 % at code 31, which gave an INL of 0.024 LSB on the extracted layout against 0.0013 on the schematic. The load units are now written as Magic extracts the core's.

## Open points

- The core's gm replica units feed its pMOS diode MPM0 in the same way, so they may leave saturation at high codes in the macro too. This was seen only in the DAC bench's copy at tt and has not been checked in the core.
