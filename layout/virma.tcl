source [file join [file dirname [info script]] primitives.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

# FLOORPLAN
# Cell, instance, orientation (h mirrors left to right, 270 turns a quarter
# anticlockwise) and where the cell's origin lands, in um. Left to right: the
# DAC under the logic, the bias leaf under the bias routes, a column with the
# comparator at the bottom and the power-down leaf at the top, and the core
# with its output pair on the top edge and rf_in on the bottom edge. The DAC
# and the core are mirrored so that both spines face the bias leaf. The
# comparator stands next to the core's sense trunks, because its inputs are
# high-impedance nodes that settle within each search step.
set leaves {
    virma_dac        xdac        h   143.97  0.10
    virma_bias       xbias       r   194.17  0.10
    virma_core       xcore       h   354.37  0.10
    virma_powerdown  xpowerdown  r   286.37  147.78
    virma_comparator xcomparator 270 296.14  3.29
    virma_search     xsearch     r   2.50    145.10
}
set macro_width 531.05
set macro_height 186.18

# Port labels of the leaves in their own coordinates, at the top end of each
# metal4 trunk, as the leaf scripts draw them.
set ports {
    xdac {
        vdd -4.20 138.94  vss -7.80 122.19  iref_int -11.00 25.94
        code4 -23.60 125.19  code3 -20.80 123.29  code2 -18.00 127.09
        code1 -15.20 102.44  code0 -12.40 104.34  vmaster -6.00 120.14
        vbn -29.00 34.49  vbp -2.40 119.19  vbc -9.60 107.24
    }
    xbias {
        vdd -5.00 95.89  vss -2.80 101.14  vbn -18.00 13.15
        vgb -8.20 98.99  vga -9.60 66.75  vbl -15.20 31.25
    }
    xcore {
        vdd -8.40 184.13  vss -34.00 185.58  rf_in -42.80 120.52
        rf_out -5.20 157.89  vmaster -24.20 15.00  vgb -27.80 96.18
        vga -26.00 97.13  sense_p -11.60 64.49  sense_n -13.00 65.44
        vbl -40.60 9.80  gain_lo -65.00 40.79
    }
    xpowerdown {
        vdd -5.00 35.00  vss -2.80 19.60  pd -6.80 36.10
        iref -9.60 37.05  iref_int -11.00 27.40  vmaster -12.40 5.85
        vbn -13.80 4.90  vbp -19.40 26.45  vbc -15.20 3.95
        vgb -16.60 3.00  vga -18.00 2.05  rf_out 16.32 1.10
        vbl -20.80 25.50
    }
}

# The comparator's pins are metal2 ends on its bottom edge and, for out, its
# top edge: x along that edge in its own coordinates.
set comparator_pins {vbc 2.465 inn 8.935 inp 7.505}
set comparator_out 22.84

# Logic pins from the stock flow's placement, in the logic's coordinates.
set logic_top {clk 56.35 pd 55.43 done 70.15}
set logic_right {code2 11.22 code0 12.58 cmp 13.94 code3 24.82 code1 26.18 code4 27.54}
set logic_vss {19.09 46.23 73.37 100.51}
set logic_vdd {32.66 59.80 86.94 114.08}
set logic_width 120.06
set logic_height 38.08

# LEAVES
# The kit's device generator names its cells with short random suffixes, and
# two leaves hold different devices under one name, so a repeated name is
# read as a new cell. The routed logic and the kit's cells are kept exactly
# as their GDS holds them, since Magic redraws some implants of a standard
# cell that it reads.
gds unique true
foreach {cell name orient ox oy} $leaves {
    if {$cell ne "virma_search"} {gds read $root/build/layout/$cell.gds}
}
gds unique false
gds readonly true
gds noduplicates true
gds read $root/build/flow/results/sky130hd/virma_search/base/6_final.gds
gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

cellname create virma
load virma
snap internal
set drawing 1

foreach {cell name orient ox oy} $leaves {
    box values [snapped $ox]um [snapped $oy]um [snapped $ox]um [snapped $oy]um
    if {$orient eq "r"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
    set origin($name) [list $orient $ox $oy]
}
select clear

proc to_macro {name x y} {
    lassign $::origin($name) orient ox oy
    if {$orient eq "h"} {set x [expr {-$x}]}
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

array set port {}
foreach {name list} $ports {
    foreach {net x y} $list {
        set port($name.$net) [to_macro $name $x $y]
    }
}

# WIRE PRIMITIVES
# Leaf trunks and risers are 0.8 um wide, supplies 1.6 um. Horizontal tracks
# are metal5 on a 3.2 um pitch.
proc width_of {net} {
    if {$net in {vdd vss}} {return 1.6}
    return 0.8
}

proc riser {net x y1 y2} {
    set half [expr {[width_of $net] / 2.0}]
    rect m4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via4_at {x y} {
    square via4 $x $y 1.18
    square m5 $x $y 1.6
}

proc via2_at {x y} {
    square via2 $x $y 0.28
    square m2 $x $y 0.37
    square m3 $x $y 0.4
}

proc via3_at {x y} {
    square via3 $x $y 0.32
    square m3 $x $y 0.5
    square m4 $x $y 0.5
}

# metal1 to metal4 on one point
proc stack {x y {along y}} {
    via1_pad $x $y $along
    via2_at $x $y
    via3_at $x $y
}

# A kit cell's pin: mcon on its local interconnect and a via to metal2.
proc cell_pin {name dx dy} {
    set x [expr {$::cell_x($name) + $dx}]
    set y [expr {$::cell_y($name) + $dy}]
    square mcon $x $y 0.17
    via1_pad $x $y
    return [list $x $y]
}

# One metal5 track joining leaf ports, each reached by a riser in its own
# trunk's column, and plain x positions whose risers are drawn apart.
proc track {net y ends {width 1.6}} {
    set xs {}
    foreach end $ends {
        if {[string is double $end]} {
            set x $end
        } else {
            lassign $::port($end.$net) x yp
            riser $net $x $yp $y
        }
        via4_at $x $y
        lappend xs $x
    }
    set half [expr {$width / 2.0}]
    rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + $half}]
}

# SUPPLY STRAPS
# Across the whole macro under the leaves' bias routes, on the supply trunks
# of the DAC, the bias leaf and the core.
# They end on the core's trunk, clear of the gain step's block beyond the spine.
foreach {net y} {vdd 41.6 vss 46.4} {
    set xs {}
    foreach name {xdac xbias xcore} {
        lassign $port($name.$net) x yp
        via4_at $x $y
        lappend xs $x
    }
    rect m5 0 [expr {$y - 1.6}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$y + 1.6}]
}

# BIAS ROUTES UNDER THE CORE'S SIGNAL ROWS
# Below the core's replica row, where the core holds only its sense rows.
track vbl     21.0 {xbias xcore}
track vmaster 24.2 {xdac xcore}
track vga     27.4 {xbias xcore}
track vgb     30.6 {xbias xcore}

# vbn from the DAC to the bias leaf on the DAC's own metal5 strap, which ends
# on the DAC's vbn trunk at the cell's edge.
lassign $port(xbias.vbn) x_vbn y_vbn
riser vbn $x_vbn $y_vbn 104.0
via4_at $x_vbn 17.55
rect m5 173.6 16.75 [expr {$x_vbn + 0.8}] 18.35

# COMPARATOR
# Turned so that its inputs face the core: a point (x, y) of the cell lands at
# (cx - y, cy + x). Each pin leaves on metal2 to its own column beside the
# cell. The inputs run on thin metal4 over the core's sense rows, which carry
# no metal4, to the core's sense trunks: sense_p level with its pin, sense_n
# along the bottom edge and up into the foot of its trunk, under the end of
# sense_p's. Each femtofarad on them costs about 0.4 ns of decision margin.
lassign $origin(xcomparator) orient cx cy
set cmp_right [expr {$cx + 4.55}]
set riser_x [expr {$cmp_right + 0.9}]
foreach {pin x} $comparator_pins {
    set yc [expr {$cy + $x}]
    rect m2 [expr {$cmp_right - 0.3}] [expr {$yc - 0.16}] [expr {$riser_x + 0.13}] [expr {$yc + 0.16}]
    via2_at $riser_x $yc
    via3_at $riser_x $yc
    set comparator($pin) [list $riser_x $yc]
    set riser_x [expr {$riser_x + 1.4}]
}
lassign $comparator(inn) xp yp
lassign $port(xcore.sense_p) xt yt
rect m4 $xp [expr {$yp - 0.15}] $xt [expr {$yp + 0.15}]
set y_foot 0.45
lassign $comparator(inp) xp yp
lassign $port(xcore.sense_n) xt yt
rect m4 [expr {$xp - 0.15}] [expr {$y_foot - 0.15}] [expr {$xp + 0.15}] $yp
rect m4 [expr {$xp - 0.15}] [expr {$y_foot - 0.15}] [expr {$xt + 0.15}] [expr {$y_foot + 0.15}]
rect m4 [expr {$xt - 0.15}] [expr {$y_foot - 0.15}] [expr {$xt + 0.15}] 3.5
lassign $comparator(vbc) x_vbc y_vbc
riser vbc $x_vbc $y_vbc 56.8
track vbc 56.8 [list xdac $x_vbc]

# Supplies: stacks on the side rails, risers to the straps above.
set x_cvss [expr {$cx + 4.25}]
set x_cvdd [expr {$cx - 9.7}]
# The vss via sits 1.2 um in from its riser, clear of the input risers.
foreach {net x y via} [list vss $x_cvss 46.4 [expr {$x_cvss - 1.2}] vdd $x_cvdd 41.6 $x_cvdd] {
    stack $x 20.0
    rect m4 [expr {$x - 0.25}] 20.0 [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 $via [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via4_at $via $y
}

# Inverter on cmp above the comparator, with its own taps.
set inv_x [expr {$cx - 8.0}]
set inv_y 35.0
set x $inv_x
foreach {cell name width} {sky130_fd_sc_hd__tapvpwrvgnd_1 xtap3 0.46 sky130_fd_sc_hd__inv_2 xcmp 1.38
                           sky130_fd_sc_hd__tapvpwrvgnd_1 xtap4 0.46} {
    place $cell $name $x $inv_y
    set cell_x($name) $x
    set cell_y($name) $inv_y
    set x [expr {$x + $width}]
}
rect m1 $inv_x [expr {$inv_y - 0.24}] [expr {$x_cvss + 0.3}] [expr {$inv_y + 0.24}]
stack $x_cvss $inv_y
rect m1 [expr {$x_cvdd - 0.3}] [expr {$inv_y + 2.48}] $x [expr {$inv_y + 2.96}]
stack $x_cvdd [expr {$inv_y + 2.72}]

# decision crosses the comparator's corner on metal3 from the top end of its
# output, clear of the cell's inner metal2, to the inverter's input.
set x_decision [expr {$cx - 8.84}]
set y_decision [expr {$cy + $comparator_out}]
lassign [cell_pin xcmp 0.27 1.2] xa ya
set y_over [expr {$inv_y + 3.6}]
via2_at $x_decision $y_decision
rect m3 [expr {$x_decision - 0.15}] $y_decision [expr {$x_decision + 0.15}] $y_over
rect m3 [expr {$x_decision - 0.15}] [expr {$y_over - 0.15}] $xa [expr {$y_over + 0.15}]
via2_at $xa $y_over
rect m2 [expr {$xa - 0.13}] $ya [expr {$xa + 0.13}] $y_over

# cmp rises from the inverter to a metal5 track, which runs over the bias
# leaf to the gap between the DAC and the bias leaf, and up to the logic.
lassign [cell_pin xcmp 0.73 1.185] x_cmp y_cmp
via2_at $x_cmp $y_cmp
via3_at $x_cmp $y_cmp
set y_cmp_track 60.0
set x_cmp_gap 174.77
rect m4 [expr {$x_cmp - 0.25}] $y_cmp [expr {$x_cmp + 0.25}] $y_cmp_track
track cmp $y_cmp_track [list $x_cmp $x_cmp_gap]

# BIAS ROUTES BETWEEN THE LEAVES
# Between the bias leaf's top and the power-down leaf, where no leaf lies.
track vbn      104.0 [list $x_vbn xpowerdown]
track vbl      107.2 {xbias xpowerdown}
track vga      110.4 {xbias xpowerdown}
track vgb      113.6 {xbias xpowerdown}
track vbp      116.8 {xdac xpowerdown}
track vmaster  120.0 {xdac xpowerdown}
track vbc      123.2 {xdac xpowerdown}
track iref_int 126.4 {xdac xpowerdown}

# A vss line between the logic's side and the power-down leaf and core.
set shield_x 258.0
rect m4 [expr {$shield_x - 0.4}] 136.0 [expr {$shield_x + 0.4}] $macro_height

# Supplies of the power-down leaf.
track vdd 133.6 {xdac xbias xpowerdown} 1.6
track vss 136.8 [list xdac xbias xpowerdown $shield_x] 1.6

# OUTPUT PAIR
# rf_out leaves the core's trunk straight up to the top edge; the power-down
# clamp joins it from the left along the core's top rows, above the end of
# core_out's trunk.
lassign $port(xcore.rf_out) x_out y_out
lassign $port(xpowerdown.rf_out) x_clamp y_clamp
set y_join [expr {$y_clamp + 1.2}]
rect m4 [expr {$x_clamp - 0.4}] [expr {$y_join - 0.25}] [expr {$x_out + 0.25}] [expr {$y_join + 0.25}]
rect m4 [expr {$x_out - 0.25}] [expr {$y_join - 0.25}] [expr {$x_out + 0.25}] $macro_height
rect m4 [expr {$x_clamp - 0.4}] [expr {$y_join - 0.25}] [expr {$x_clamp + 0.4}] [expr {$y_clamp + 0.4}]

# rf_in leaves the core's trunk straight down to the bottom edge.
lassign $port(xcore.rf_in) x_in y_in
rect m4 [expr {$x_in - 0.4}] 0 [expr {$x_in + 0.4}] $y_in

# gain_lo runs down its trunk in the core's gain step block and along the
# bottom edge on metal3, under the block, to its pin far from rf_in.
set x_gain_pin 521.0
lassign $port(xcore.gain_lo) x_gain y_gain
rect m4 [expr {$x_gain - 0.4}] 0.15 [expr {$x_gain + 0.4}] $y_gain
via3_at $x_gain 0.4
rect m3 [expr {$x_gain - 0.25}] 0.15 [expr {$x_gain_pin + 0.5}] 0.65
rect m3 [expr {$x_gain_pin - 0.5}] 0 [expr {$x_gain_pin + 0.5}] 0.65

# LOGIC
lassign $origin(xsearch) orient lx ly
set logic_top_y [expr {$ly + $logic_height}]
set logic_right_x [expr {$lx + $logic_width}]

# vss-tied guard ring, 1.5 um clear of the logic's boundary.
ring p [expr {$lx - 1.5}] [expr {$ly - 1.5}] [expr {$logic_right_x + 1.5}] [expr {$logic_top_y + 1.5}]

# Straps on the logic's metal4 rails, fed from the DAC's supply trunks.
foreach {net y rails} [list vss 152.0 $logic_vss vdd 176.0 $logic_vdd] {
    lassign $port(xdac.$net) xt yt
    riser $net $xt $yt $y
    set ends [list $xt]
    foreach x $rails {lappend ends [expr {$lx + $x}]}
    track $net $y $ends
}
set ring_x [expr {$logic_right_x + 1.5}]
stack $ring_x 152.0
via4_at $ring_x 152.0
rect m4 [expr {$ring_x - 0.25}] 151.75 [expr {$ring_x + 0.25}] 152.25

# Top pins of the logic run straight to the macro's top edge over the ring.
foreach {pin x} $logic_top {
    set xp [expr {$lx + $x}]
    set logic_pin($pin) $xp
    rect m2 [expr {$xp - 0.14}] [expr {$logic_top_y - 0.5}] [expr {$xp + 0.14}] $macro_height
}

# pd also reaches the power-down leaf on metal5 along the top edge.
set y_pd 184.6
lassign $port(xpowerdown.pd) x_pd y_pdl
riser pd $x_pd $y_pdl [expr {$y_pd + 0.6}]
via2_at $logic_pin(pd) $y_pd
via3_at $logic_pin(pd) $y_pd
track pd $y_pd [list $logic_pin(pd) $x_pd]

# iref straight up to the top edge.
lassign $port(xpowerdown.iref) x_iref y_iref
riser iref $x_iref $y_iref $macro_height

# INTERFACE CELLS
# One row of kit cells right of the logic: a tap, the five code buffers and
# a tap. The row's rails reach the DAC's supply risers.
set row_x 152.8
set row_y 146.0
set x $row_x
foreach {cell name} {
    sky130_fd_sc_hd__tapvpwrvgnd_1 xtap1 sky130_fd_sc_hd__buf_2 xbuffer0 sky130_fd_sc_hd__buf_2 xbuffer1
    sky130_fd_sc_hd__buf_2 xbuffer2 sky130_fd_sc_hd__buf_2 xbuffer3
    sky130_fd_sc_hd__buf_2 xbuffer4 sky130_fd_sc_hd__tapvpwrvgnd_1 xtap2
} {
    place $cell $name $x $row_y
    set cell_x($name) $x
    set cell_y($name) $row_y
    set x [expr {$x + [dict get {sky130_fd_sc_hd__tapvpwrvgnd_1 0.46 sky130_fd_sc_hd__inv_2 1.38
        sky130_fd_sc_hd__buf_2 1.84} $cell]}]
}
set row_end $x
lassign $port(xdac.vss) x_dvss y_dvss
lassign $port(xdac.vdd) x_dvdd y_dvdd
rect m1 [expr {$x_dvss - 0.3}] [expr {$row_y - 0.24}] $row_end [expr {$row_y + 0.24}]
stack $x_dvss $row_y
rect m1 [expr {$x_dvdd - 0.3}] [expr {$row_y + 2.48}] $row_end [expr {$row_y + 2.96}]
stack $x_dvdd [expr {$row_y + 2.72}]

# Code bits: logic pin on metal3 to the buffer's input, metal2 down to it.
# cmp comes from its riser in the gap on metal3.
foreach {pin yl} $logic_right {
    set y [expr {$ly + $yl}]
    if {$pin eq "cmp"} {
        rect m3 [expr {$logic_right_x - 0.8}] [expr {$y - 0.15}] [expr {$x_cmp_gap + 0.2}] [expr {$y + 0.15}]
        via3_at $x_cmp_gap $y
        rect m4 [expr {$x_cmp_gap - 0.25}] $y_cmp_track [expr {$x_cmp_gap + 0.25}] $y
        continue
    }
    lassign [cell_pin xbuffer[string index $pin end] 0.265 1.17] xp yp
    rect m3 [expr {$logic_right_x - 0.8}] [expr {$y - 0.15}] [expr {$xp + 0.2}] [expr {$y + 0.15}]
    via2_at $xp $y
    rect m2 [expr {$xp - 0.13}] $yp [expr {$xp + 0.13}] $y
}

# Buffer outputs: metal2 down under the row, a metal3 jog to the DAC's code
# trunk, and a riser down onto the trunk.
foreach bit {0 1 2 3 4} {
    lassign [cell_pin xbuffer$bit 1.19 2.0] xp yp
    set yj [expr {144.9 - 0.8 * $bit}]
    lassign $port(xdac.code$bit) xt yt
    rect m2 [expr {$xp - 0.13}] $yj [expr {$xp + 0.13}] $yp
    via2_at $xp $yj
    rect m3 [expr {$xp - 0.2}] [expr {$yj - 0.25}] [expr {$xt + 0.25}] [expr {$yj + 0.25}]
    via3_at $xt $yj
    riser code$bit $xt $yt $yj
}

# PINS
# On the boundary: signal pins where their wires meet the edge, supplies on
# the straps at the left edge.
proc pin {net layer x1 y1 x2 y2 class use} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $net c $layer
    port make
    port class $class
    port use $use
}
pin vdd metal5 0 40.0 1.6 43.2 inout power
pin vss metal5 0 44.8 1.6 48.0 inout ground
pin rf_in metal4 [expr {$x_in - 0.4}] 0 [expr {$x_in + 0.4}] 0.8 input signal
pin rf_out metal4 [expr {$x_out - 0.25}] [expr {$macro_height - 0.8}] [expr {$x_out + 0.25}] $macro_height output signal
pin gain_lo metal3 [expr {$x_gain_pin - 0.5}] 0 [expr {$x_gain_pin + 0.5}] 0.65 input signal
pin iref metal4 [expr {$x_iref - 0.4}] [expr {$macro_height - 0.8}] [expr {$x_iref + 0.4}] $macro_height input signal
foreach {net class} {pd input clk input done output} {
    set xp $logic_pin($net)
    pin $net metal2 [expr {$xp - 0.14}] [expr {$macro_height - 0.8}] [expr {$xp + 0.14}] $macro_height $class signal
}

# BOUNDARY
box values 0 0 [snapped $macro_width]um [snapped $macro_height]um
property FIXED_BBOX [box values]

select top cell
gds write virma.gds
quit -noprompt
