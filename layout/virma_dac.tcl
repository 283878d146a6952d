# SIZES
# Kit devices of the schematic: model, W and L in um, fingers.
set sizes {
    unit    pfet 4   2    1
    switch  pfet 1   0.15 1
    inv_p   pfet 1   0.15 1
    inv_n   nfet 0.5 0.15 1
    input   nfet 8   2    1
    master  nfet 4   0.5  1
    bias    nfet 2   1    1
}

# PMOS ARRAY
# One character a slot: 0 to 4 a unit of that bit with its steering and dump
# switches, B a base unit and D a pMOS diode unit with its fixed switch, C a
# comparator bias unit, X a dummy. The last row is the first turned end to end
# and the middle row is its own mirror, so every group has its centroid on the
# centre slot, which holds bit 0. The script adds a dummy at each row end and a
# row of dummies above and below.
set slots {
    XD4C34DB4D2D4B34DB4C3
    XD4B3D42D101D24D3B4DX
    3C4BD43B4D2D4BD43C4DX
}

# A switch is listed with its unit's drain as its own drain, so that both
# land in the channel under the row, where each such net takes one short track.
proc slot {kind} {
    global count
    set n [incr count($kind)]
    switch -glob $kind {
        D {return [list [mos MPD$n unit diode$n vbp vdd] [mos MSP$n switch diode$n vss vbp]]}
        B {return [list [mos MPB$n unit base$n vbp vdd] [mos MSB$n switch base$n vss vmaster]]}
        C {return [list [mos MPC$n unit vbc vbp vdd] gap]}
        X {return [list [mos DP$n unit vdd vdd vdd] gap]}
        default {
            set cell cell${kind}_$n
            return [list [mos MPU${kind}_$n unit $cell vbp vdd] \
                [mos MSM${kind}_$n switch $cell codeb$kind vmaster] \
                [mos MSD${kind}_$n switch $cell code$kind vss]]
        }
    }
}

array set device {}
array set local {}
array set count {}

proc mos {name size drain gate source} {
    global device local
    set device($name) [list mos $size [list $drain $gate $source]]
    if {[regexp {^(diode|base|cell)} $drain]} {set local($drain) 1}
    return $name
}

proc res {name w l nets segments} {
    global device
    set device($name) [list res $w $l $nets $segments]
    return $name
}

proc array_row {pattern} {
    set items [slot X]
    foreach kind [split $pattern ""] {lappend items {*}[slot $kind]}
    lappend items {*}[slot X]
    return $items
}

proc dummy_row {} {
    set items {}
    for {set k 0} {$k < 23} {incr k} {lappend items {*}[slot X]}
    return $items
}

# NMOS ROW
# Input diode units (N) and their copies into the pMOS diode (P) interdigitated
# with one centroid, then the four master units, each group between dummies.
proc input_row {pattern} {
    set items [list [mos DN1 input vss vss vss]]
    foreach kind [split $pattern ""] {
        if {$kind eq "N"} {
            lappend items [mos MIN[incr ::count(N)] input iref_int iref_int vss]
        } else {
            lappend items [mos MIP[incr ::count(P)] input vbp iref_int vss]
        }
    }
    lappend items [mos DN2 input vss vss vss]
    return $items
}

set mirror_row [input_row PPNPNPPNPNPP]
lappend mirror_row gap [mos DM1 master vss vss vss]
foreach k {0 1 2 3} {lappend mirror_row [mos MM$k master vmaster vmaster vss]}
lappend mirror_row [mos DM2 master vss vss vss] gap [mos MC bias vbc vbc vss] gap
foreach k {0 1 2 3 4} {lappend mirror_row [mos MIVN$k inv_n codeb$k code$k vss]}

# Poly resistors: W and L in um, the two nets, and series segments of 7 um,
# which keep them no taller than the input units.
lappend mirror_row gap [res R1 0.35 28 {vmaster vfilter} 4] [res R2 0.35 14 {vfilter vbn} 2]

# The inverters' pMOS close the lower dummy row, beyond its end dummy.
set lower_row [dummy_row]
foreach k {0 1 2 3 4} {lappend lower_row [mos MIVP$k inv_p codeb$k code$k vdd]}

# cap_mim_m3_1: W and L in um, top and bottom plate nets, columns and units.
set capacitors {
    C1  15.5  15.5  {vfilter vss}  1 1
    C2  15.5  15.5  {vbn vss}      1 1
}

# PLACEMENT
# Rows from the bottom up: name, kind (n or p) and items from left to right.
set rows [list mirror n $mirror_row lower p $lower_row]
set index 0
foreach pattern $slots {lappend rows array[incr index] p [array_row $pattern]}
lappend rows upper p [dummy_row]

set ports {vdd vss iref_int code4 code3 code2 code1 code0 vmaster vbn vbp vbc}

# Trunk order from the rows outwards.
set spine {vbp vdd vmaster vss vbc iref_int code0 codeb0 code1 codeb1 code2 codeb2 code3 codeb3 code4 codeb4 vfilter vbn}
set cap_row mirror

# Track widths in um; 0.5 elsewhere.
set wide {vdd 0.8 vss 0.8}

# PRIMITIVES
source [file join [file dirname [info script]] primitives.tcl]

# CONNECTIONS
# Every terminal is a vertical metal2 stub into the channel above or below its
# row. A net that leaves the row has one metal3 track there, run left to its
# metal4 trunk in the spine; a unit's drain net stays in its slot on a short track.
set terminals {}

# KIT CELLS
# One cell a size. viadrn -50 keeps the drain metal1 on the lower half of its
# strip and viasrc +50 the source metal1 on the upper half, where the vias land.
array set made {}

proc mos_cell {size} {
    global made
    if {!$::drawing} return
    if {![info exists made($size)]} {
        lassign [dict get [size_table] $size] model w l nf
        set made($size) [magic::gencell_makecell sky130::sky130_fd_pr__${model}_01v8 \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1 viasrc +50 viadrn -50]
    }
    return $made($size)
}

proc size_table {} {
    set table {}
    foreach {name model w l nf} $::sizes {dict set table $name [list $model $w $l $nf]}
    return $table
}

proc res_cell {w l} {
    global made
    if {!$::drawing} return
    set key [list res $w $l]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            w $w l $l wmin 0.35 wmax 100 nx 1 m 1 guard 0]
    }
    return $made($key)
}

proc cap_cell {side units} {
    global made
    set key [list cap $side $units]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $side l $side nx 1 ny $units tconnect 1 bconnect 1]
    }
    return $made($key)
}

# A switch-sized space keeps every slot of the array on one pitch.
set gap_width [expr {2 * (0.15 + 0.29 + 0.29 + 0.6)}]

# width and half height of one item
proc extent {item} {
    global device gap_width
    if {$item eq "gap"} {return [list $gap_width 0.0]}
    set entry $device($item)
    if {[lindex $entry 0] eq "mos"} {
        lassign [dict get [size_table] [lindex $entry 1]] model w l nf
        return [list [expr {$nf * ($l + 0.29) + 0.29 + 0.6}] [expr {double($w) / $nf / 2.0 + 0.6}]]
    }
    lassign $entry kind w l nets segments
    set piece [expr {double($l) / $segments}]
    return [list [expr {$segments * ($w + 1.2)}] [expr {($piece - 0.16) / 2.0 + 1.08 + 1.62}]]
}

# draw a MOS centred on x, y and record its terminals
proc draw_mos {name x y} {
    global device
    lassign $device($name) kind size nets
    lassign [dict get [size_table] $size] model w l nf
    lassign $nets drain gate source
    set finger [snapped [expr {double($w) / $nf}]]
    set pitch [expr {$l + 0.29}]
    place [mos_cell $size] ${name}_[incr ::serial] $x $y
    set left [expr {$x - $nf * $pitch / 2.0}]
    set top [expr {$y + $finger / 2.0}]
    set bottom [expr {$y - $finger / 2.0}]

    # source strips up, drain strips down
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$left + $k * $pitch}]
        if {$k % 2 == 0} {
            via1_pad $xs [expr {$top - 0.2}]
            terminal $source top $xs [expr {$top - 0.2}]
        } else {
            via1_pad $xs [expr {$bottom + 0.2}]
            terminal $drain bottom $xs [expr {$bottom + 0.2}]
        }
    }

    # Gate strap over the top contacts, reaching the gate's via over the first
    # drain strip. The bottom contacts are joined by a strap at least 0.4 um
    # long, because one alone on a short gate is below the metal1 area rule.
    if {$model eq "pfet"} {set reach 0.32} else {set reach 0.275}
    set yt [expr {$top + $reach}]
    set yb [expr {$bottom - $reach}]
    set xa [expr {$left + 0.5 * $pitch - 0.145}]
    set xb [expr {max($left + $pitch + 0.13, $left + ($nf - 0.5) * $pitch + 0.145)}]
    rect m1 $xa [expr {$yt - 0.115}] $xb [expr {$yt + 0.115}]
    via1_pad [expr {$left + $pitch}] $yt x
    terminal $gate top [expr {$left + $pitch}] $yt
    set xa [expr {min($xa, $left + 0.5 * $pitch - 0.2)}]
    set xb [expr {max($left + ($nf - 0.5) * $pitch + 0.145, $left + 0.5 * $pitch + 0.2)}]
    rect m1 $xa [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
}

# draw a resistor as segments in series, joined alternately at the bottom and the top
proc draw_res {name x y} {
    global device
    lassign $device($name) kind w l nets segments
    lassign $nets first second
    set piece [snapped [expr {double($l) / $segments}]]
    set pitch [expr {$w + 1.2}]
    set reach [expr {($piece - 0.16) / 2.0 + 1.08}]
    set left [expr {$x - ($segments - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $segments} {incr k} {
        place [res_cell $w $piece] ${name}_[incr ::serial] [expr {$left + $k * $pitch}] $y
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set ys [expr {$k % 2 == 0 ? $y - $reach : $y + $reach}]
        rect m1 [expr {$left + $k * $pitch - 0.13}] [expr {$ys - 0.3}] \
            [expr {$left + ($k + 1) * $pitch + 0.13}] [expr {$ys + 0.3}]
    }
    via1_pad $left [expr {$y + $reach}]
    terminal $first top $left [expr {$y + $reach}]
    set xe [expr {$left + ($segments - 1) * $pitch}]
    if {$segments % 2 == 0} {
        via1_pad $xe [expr {$y + $reach}]
        terminal $second top $xe [expr {$y + $reach}]
    } else {
        via1_pad $xe [expr {$y - $reach}]
        terminal $second bottom $xe [expr {$y - $reach}]
    }
}

# ROWS
# Each row is first run without drawing to learn which nets its channels carry.
cellname create virma_dac
load virma_dac
snap internal
set serial 0
set drawing 0
set y_cursor 0.0
set gap 1.5
array set tracks {}

# span of a net's stubs in a channel
proc stub_span {net side} {
    global terminals
    set xs {}
    foreach t $terminals {
        lassign $t tnet where x
        if {$tnet eq $net && $where eq $side} {lappend xs $x}
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Local nets share tracks, each taking the first whose last net ends well
# left of it. Returns net, lane pairs and the number of lanes.
proc local_lanes {side} {
    global local
    set spans {}
    foreach net [channel_nets $side] {
        if {[info exists local($net)]} {lappend spans [list $net {*}[stub_span $net $side]]}
    }
    set ends {}
    set lanes {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $x1 - 1.2} {incr lane}
        if {$lane == [llength $ends]} {lappend ends $x2} else {lset ends $lane $x2}
        lappend lanes $net $lane
    }
    return [list $lanes [llength $ends]]
}

proc channel_depth {side} {
    global local
    lassign [local_lanes $side] lanes depth
    set depth [expr {$depth * 0.95}]
    foreach net [channel_nets $side] {
        if {![info exists local($net)]} {set depth [expr {$depth + [track_width $net] + 0.45}]}
    }
    return $depth
}

proc stubs {net side centre} {
    global terminals
    foreach t $terminals {
        lassign $t tnet where x ty
        if {$tnet ne $net || $where ne $side} continue
        rect m2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $centre
        square via2 $x $centre 0.28
        rect m2 [expr {$x - 0.14}] [expr {$centre - 0.185}] [expr {$x + 0.14}] [expr {$centre + 0.185}]
    }
}

# local lanes nearest the row, then one track a net from the base outwards;
# returns the far edge
proc lay_tracks {side base direction} {
    global tracks local
    lassign [local_lanes $side] lanes count
    foreach {net lane} $lanes {
        set centre [expr {$base + $direction * ($lane * 0.95 + 0.25)}]
        lassign [stub_span $net $side] x1 x2
        rect m3 [expr {$x1 - 0.3}] [expr {$centre - 0.25}] [expr {$x2 + 0.3}] [expr {$centre + 0.25}]
        stubs $net $side $centre
    }
    set y [expr {$base + $direction * $count * 0.95}]
    foreach net [channel_nets $side] {
        if {[info exists local($net)]} continue
        set width [track_width $net]
        set centre [expr {$y + $direction * $width / 2.0}]
        stubs $net $side $centre
        lassign [stub_span $net $side] x1 x2
        lappend tracks($net) [list $centre $width [expr {$x2 + 0.3}]]
        set y [expr {$y + $direction * ($width + 0.45)}]
    }
    return $y
}

proc draw_row {kind items yc} {
    global device terminals
    set terminals {}
    set widths {}
    set height 0.0
    foreach item $items {
        lassign [extent $item] width half
        lappend widths $width
        set height [expr {max($height, $half)}]
    }
    set ring_x1 0.0
    set x 2.0
    set ring_x2 [expr {$x + [::tcl::mathop::+ {*}$widths] + 0.6}]
    foreach item $items width $widths {
        set xc [expr {$x + $width / 2.0}]
        if {$item ne "gap"} {
            if {[lindex $device($item) 0] eq "mos"} {draw_mos $item $xc $yc} else {draw_res $item $xc $yc}
        }
        set x [expr {$x + $width}]
    }
    set ring_y1 [expr {$yc - $height - 0.4}]
    set ring_y2 [expr {$yc + $height + 0.4}]
    if {$kind eq "n"} {
        ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
        ring_tap vss [expr {$ring_x1 + 0.8}] $ring_y2
        set outer 0.6
    } else {
        ring n $ring_x1 $ring_y1 $ring_x2 $ring_y2
        rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
        ring_tap vdd [expr {$ring_x1 + 0.8}] $ring_y2
        set outer 1.0
    }
    set ::row_right $ring_x2
    return [expr {$height + 0.4 + $outer}]
}

array set row_base {}
array set row_end {}
foreach {row kind items} $rows {
    set drawing 0
    set reach [draw_row $kind $items 0.0]
    set depth [channel_depth bottom]
    set row_base($row) $y_cursor
    set yc [expr {$y_cursor + $depth + $reach}]
    set drawing 1
    draw_row $kind $items $yc
    set row_end($row) $row_right
    lay_tracks bottom [expr {$yc - $reach}] -1
    set y_cursor [expr {[lay_tracks top [expr {$yc + $reach}] 1] + $gap}]
}

# SPINE POSITIONS
# Nets of capacitor plates take via4 and so a wider trunk.
array set plate {}
foreach {name w l nets columns units} $capacitors {
    foreach net $nets {set plate($net) 1}
}
foreach net [concat [array names tracks] [array names plate]] {
    if {[lsearch $spine $net] < 0} {lappend spine $net}
}
set trunk_x -2.0
array set trunk {}
foreach net $spine {
    if {![info exists tracks($net)] && ![info exists plate($net)]} continue
    if {[info exists plate($net)] || $net in {vdd vss}} {set width 1.6} else {set width 0.8}
    set trunk_x [expr {$trunk_x - $width / 2.0}]
    set trunk($net) [list $trunk_x $width]
    set trunk_x [expr {$trunk_x - $width / 2.0 - 0.6}]
}

# CAPACITORS
# Right of the n row, where no track reaches. As in the core, top plates leave
# on metal4 to the left, bottom plates drop on metal3 under the unit, and both
# rise through via4 to metal5 straps that run over the row to their trunks. The
# top straps are staggered, because one crosses the other unit.
set strap_pitch 3.4
set cap_count [expr {[llength $capacitors] / 6}]
set cap_base [expr {$row_base($cap_row) + $cap_count * $strap_pitch + 1.0}]
set x [expr {$row_end($cap_row) + 3.0}]
set index 0
array set straps {}
foreach {name w l nets columns units} $capacitors {
    lassign $nets top bottom
    set side [snapped [expr {sqrt(double($w) * $l / ($columns * $units))}]]
    set cell [cap_cell $side $units]
    set column_width [expr {$side + 1.86}]
    set height [expr {$units * ($side + 1.6) - 1.2}]
    set bottom_y [expr {$cap_base - 1.0 - ($index + 0.5) * $strap_pitch}]
    set top_y [expr {$cap_base + $height / 2.0 + ($index - ($cap_count - 1) / 2.0) * $strap_pitch}]
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x + $column_width / 2.0}]
        place $cell ${name}_$c $xc [expr {$cap_base + $height / 2.0}]
        set pad [expr {$xc - $column_width / 2.0 - 1.3}]
        rect m4 [expr {$pad - 0.8}] [expr {$top_y - 0.8}] [expr {$xc - 0.73}] [expr {$top_y + 0.8}]
        square via4 $pad $top_y 1.18
        rect m3 [expr {$xc - 1.0}] [expr {$cap_base + 1.0}] [expr {$xc + 1.0}] [expr {$bottom_y - 0.8}]
        rect m4 [expr {$xc - 1.0}] [expr {$bottom_y - 0.8}] [expr {$xc + 2.2}] [expr {$bottom_y + 0.8}]
        square via3 [expr {$xc - 0.4}] $bottom_y 0.32
        square via4 [expr {$xc + 1.4}] $bottom_y 1.18
        lappend straps($top) [list $top_y $pad]
        lappend straps($bottom) [list $bottom_y [expr {$xc + 1.4}]]
        set x [expr {$x + $column_width + 4.0}]
    }
    incr index
}

# TRUNKS
foreach net [array names trunk] {
    lassign $trunk($net) xt wt
    set ys {}
    if {![info exists tracks($net)]} {set tracks($net) {}}
    foreach track $tracks($net) {
        lassign $track yt width end
        rect m3 [expr {$xt - $wt / 2.0}] [expr {$yt - $width / 2.0}] $end [expr {$yt + $width / 2.0}]
        rect via3 [expr {$xt - $wt / 2.0 + 0.1}] [expr {$yt - $width / 2.0 + 0.06}] \
            [expr {$xt + $wt / 2.0 - 0.1}] [expr {$yt + $width / 2.0 - 0.06}]
        lappend ys $yt
    }
    if {[info exists straps($net)]} {
        foreach strap $straps($net) {
            lassign $strap ys5 xv
            rect m5 [expr {$xt - 0.8}] [expr {$ys5 - 0.8}] [expr {$xv + 0.8}] [expr {$ys5 + 0.8}]
            square via4 $xt $ys5 1.18
            lappend ys $ys5
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    rect m4 [expr {$xt - $wt / 2.0}] $y1 [expr {$xt + $wt / 2.0}] $y2
    set trunk_end($net) $y2
}

# PORT LABELS
# On the top end of each port's trunk.
foreach net $ports {
    if {![info exists trunk($net)]} {error "port $net has no wire"}
    lassign $trunk($net) xt wt
    set y2 $trunk_end($net)
    box values [snapped [expr {$xt - $wt / 2.0}]]um [snapped [expr {$y2 - 0.8}]]um \
        [snapped [expr {$xt + $wt / 2.0}]]um [snapped $y2]um
    label $net c metal4
}

select top cell
gds write virma_dac.gds
quit -noprompt
