# Gain step in the drawn core and macro

## Placement

MA2 stands beside MA in the follower row, inside MA's p-well, so that the two followers share one well on core_out and one deep n-well. The well grows from 60.4 to 92.6 um2 (perimeter 31.1 to 39.3 um), and the loads include carries the junction at that size.

The switches (MPI, MNI, MSL1 to MSL3, MSA1 to MSA3), RA2, RLF and CC2 form a block of their own below the core's capacitors, in space that the core's outline already held. In the macro the block is the bottom right corner, beyond the core's spine. From the spine outwards it holds:

- ten metal4 trunks of its own (gain_lo, gain_high, bleed_bias, ga2_bias, vdd, vss, vbl, vga, blf, ga2), which the block's rows reach on metal3 towards the spine,
- a pMOS row and an nMOS row, the nMOS row with RA2 and RLF as two-segment high_po resistors,
- CC2, cap_mim_m3_2 in two columns of two 25 um units. Its top plates are joined by a metal5 bar above the columns and its bottom plates by one below, and each bar runs on as a strap to its trunk in the spine (ga2 and rf_in).

Six metal5 straps join the block's trunks of vdd, vss, vbl, vga, blf and ga2 to the spine's trunks of the same nets, which are 1.6 um wide for the via. RLF moved from the bleed's load row into the block, so vbl now reaches the core only through its strap, and the core's vbl port is the top of that short trunk.

The core keeps its outline height. The spine is 3.8 um wider (the ga2 trunk and the wider vbl and vga trunks), so the macro is 531.05 by 186.18 um, 98,871 um2.

## Pin

gain_lo leaves its trunk in the block straight down and runs on metal3 along the bottom edge, under the block, to its pin on the bottom edge at x 520.5 to 521.5 um, about 128 um from rf_in. The LEF abstract (`make lef`) lists it as an input signal pin on metal3.

## Failures on the way

- The macro's vdd and vss straps ran on metal5 across the whole macro at 40 to 48 um and would have crossed CC2's plates. They now end on the core's supply trunks, which is all they feed.
- The macro's bias tracks at 21 to 31 um cross the spine on metal5 from the rows' side. The block's straps therefore stay at 6 to 16 um and at 51 to 55 um, and CC2's bars at 2.6 and 62.2 um.
- LVS of the macro first merged sense_p and sense_n with vdd. vdd's strap from the block at 6 um pulled the core's vdd trunk down across the comparator's input wires at 12 um. vdd's strap now sits at 16.2 um, above them.
- LVS then merged rf_out with core_out. MA2's gate track made the follower row's channel one track deeper, which moved every row above it up 1.9 um, so the top of core_out's trunk reached the power-down clamp's jog to rf_out. The jog now runs 1.2 um above the clamp's pin, clear of core_out's trunk.
- A single-finger device with a gate shorter than 0.45 um leaves its bottom poly contact's metal1 under the area rule. The core script now grows that contact's metal1 away from the device.

## Checks

`signoff run signoff/core.toml --only drc,lvs` and `signoff run signoff/macro.toml --only drc,lvs,lef` pass on this layout. `make route-caps` gives the route capacitances in the loads include (rf_out 8.5 fF, rf_in 1.4 fF, the bias nets 35 to 84 fF). rf_in's route fell from 13.4 fF because its riser to the bottom edge now overlaps the core's own rf_in trunk, which reaches down to CC2's strap and is counted in the core.
