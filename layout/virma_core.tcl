# SIZES
# One line a schematic device, as in the core schematic: W and L in um, fingers,
# and the drain, gate and source nets. Bodies follow the row that holds the device.
set mos {
    MB     nfet 240  0.25 48 {core_out gb rf_in}
    M1     nfet 20   0.25 4  {g1 g1 vss}
    M2A    nfet 20   0.25 4  {pc g1 s2}
    M2B    nfet 20   0.25 4  {pc g1 s2}
    M2C    nfet 20   0.25 4  {pc g1 s2}
    M2D    nfet 20   0.25 4  {pc g1 s2}
    DUMMY  nfet 10   0.25 2  {vss vss vss}
    MA     nfet 25   0.4  5  {vdd ga core_out}
    MA2    nfet 30   0.25 6  {vdd ga2 core_out}
    MNM1   nfet 4    0.5  1  {pmas vmaster vss}
    MNM2   nfet 4    0.5  1  {pmas vmaster vss}
    MNM3   nfet 4    0.5  1  {pmas vmaster vss}
    MNM4   nfet 4    0.5  1  {pmas vmaster vss}
    MN1D   nfet 4    1    1  {n1 n1 vss}
    MN1O   nfet 4    1    1  {sense_n n1 vss}
    MN2D   nfet 4    1    1  {n2 n2 vss}
    MN2O   nfet 4    1    1  {sense_p n2 vss}
    MNC1   nfet 4    0.5  1  {vcm vmaster vss}
    MNC2   nfet 4    0.5  1  {vcm vmaster vss}
    MPM0   pfet 10   1    2  {pmas pmas vdd}
    MPM1   pfet 20   1    4  {g1 pmas vdd}
    MPM2   pfet 10   1    2  {sense_p pmas vdd}
    MPM3   pfet 10   1    2  {n1 pmas vdd}
    MPC0   pfet 20   1    4  {pc pc vdd}
    MPC1   pfet 10   1    2  {sense_n pc vdd}
    MPC2   pfet 10   1    2  {n2 pc vdd}
    MPL1   pfet 12   0.25 3  {core_out blf sl}
    MPL2   pfet 12   0.25 3  {core_out blf sl}
    MPL3   pfet 12   0.25 3  {core_out blf sl}
    MPL4   pfet 12   0.25 3  {core_out blf sl}
    MPL5   pfet 12   0.25 3  {core_out blf sl}
    MPL6   pfet 12   0.25 3  {core_out blf sl}
    MPL7   pfet 12   0.25 3  {core_out blf sl}
    MPI    pfet 2    0.15 1  {gain_high gain_lo vdd}
    MSL1   pfet 1    0.15 1  {bleed_bias gain_lo vbl}
    MSL2   pfet 0.42 2    1  {bleed_bias gain_high vdd}
    MSA1   pfet 4    0.15 1  {ga2_bias gain_high vga}
    MNI    nfet 1    0.15 1  {gain_high gain_lo vss}
    MSL3   nfet 1    0.15 1  {bleed_bias gain_high vbl}
    MSA2   nfet 1    0.15 1  {ga2_bias gain_high vss}
    MSA3   nfet 1    0.15 1  {ga2_bias gain_lo vga}
}

# Poly resistors: kind (high_po or generic_po), W and L in um, the two nets,
# and the number of series segments that the length is drawn in.
set resistors {
    RG     high_po    1     15     {vgb gb}          1
    RA     high_po    0.35  13.5   {vga ga}          1
    RS1    high_po    2     7      {rf_in vss}       1
    RS2    high_po    2     7      {rf_in vss}       1
    RS3    high_po    2     7      {rf_in vss}       1
    RS4    high_po    2     7      {rf_in vss}       1
    RS5    high_po    2     7      {rf_in vss}       1
    RS6    high_po    2     7      {rf_in vss}       1
    RREF1  high_po    2     5.0    {s2 vss}          1
    RREF2  high_po    2     5.0    {s2 vss}          1
    RLP    high_po    0.35  100    {sense_p vcm}     7
    RLN    high_po    0.35  100    {sense_n vcm}     7
    RCM    high_po    0.35  15     {vdd vcm}         1
    RLF    high_po    0.35  20     {bleed_bias blf}  2
    RA2    high_po    0.35  13.5   {ga2_bias ga2}    2
    RL1    high_po    2     12     {vdd sl}          1
    RL2    high_po    2     12     {vdd sl}          1
    RL3    high_po    2     12     {vdd sl}          1
    RL4    high_po    2     12     {vdd sl}          1
    RL5    high_po    2     12     {vdd sl}          1
    RL6    high_po    2     12     {vdd sl}          1
    RL7    high_po    2     12     {vdd sl}          1
    RO     generic_po 5     1.65   {rf_out core_out} 1
}

# cap_mim_m3_1: W and L in um, top and bottom plate nets, and the array of
# equal units that holds the area (the kit's cell stops at 30 um a side).
set capacitors {
    CC     50    50     {rf_in ga}      1 3
    CDEC   70    70     {gb vss}        2 3
    CLF    31    31     {blf vdd}       1 2
}

# PLACEMENT
# Rows from the bottom up: name, kind (n, p, or n in its own deep n-well) and
# devices from left to right. MB:k is the k-th of MB's equal groups; the replica
# M1 and the K = 4 device M2 sit between the groups, so that all three share one
# centroid, and the dummies close the row.
set rows {
    sense_n    n    {MNM1 MNM2 MN1D MN1O MNC1 MNC2 MN2O MN2D MNM3 MNM4}
    sense_p    p    {MPM3 MPM2 MPM0 MPM1 MPC0 MPC1 MPC2}
    loads      n    {RCM RLP RLN}
    sink       n    {RS1 RS2 RS3 RS4 RS5 RS6 RG RA}
    replica    n    {DUMMY MB:1 M2A MB:2 M2B M1 M2C MB:3 M2D MB:4 DUMMY RREF1 RREF2}
    follower   dnw  {MA MA2}
    bleed      p    {RO MPL1 MPL2 MPL3 MPL4 MPL5 MPL6 MPL7}
    bleed_load n    {RL1 RL2 RL3 RL4 RL5 RL6 RL7}
}
set ports {vdd vss rf_in rf_out vmaster vgb vga sense_p sense_n vbl core_out gain_lo}

# The gain step's switches and the resistors at their DC ends stand below the
# capacitors with CC2, on trunks of their own. Straps on metal5 join the
# trunks of the nets that the spine also carries.
set side_rows {
    switch_p   p    {MPI MSL1 MSL2 MSA1}
    switch_n   n    {MNI MSL3 MSA2 MSA3 RA2 RLF}
}
set side_spine {gain_lo gain_high bleed_bias ga2_bias vdd vss vbl vga blf ga2}
set side_straps {vdd vss vbl vga blf ga2}

# CC2 is cap_mim_m3_2, metal4 to metal5, in two columns of two 25 um units.
set side_cap {CC2 25 {ga2 rf_in} 2 2}

# Heights of the metal5 straps that cross the spine from the side block. The
# macro's own metal5 crosses the spine at 21 to 31 um (bias) and 40 to 48 um
# (supplies), in the macro's frame, 0.1 um higher than here, and the
# comparator's inputs pass under the vdd trunk at 12 um, so vdd's strap is
# the highest of the low four.
set cap_bar_bottom 2.6
set side_strap_ys {vss 6.0 vbl 9.4 vga 12.8 vdd 16.2 blf 51.4 ga2 54.8}

# Trunks from the rows outwards to the capacitors. The output pair and rf_in are
# kept at the two ends so that their trunks do not run side by side.
set spine {core_out rf_out vdd sl sense_p sense_n vcm n1 n2 pmas pc g1 s2 vmaster vga vgb ga ga2 vss gb blf vbl rf_in}

# The capacitors stand left of the spine, level with this row.
set cap_row sink

# Track widths in um; 0.5 elsewhere.
set wide {vdd 1.0 vss 1.0 rf_in 0.8}

# Space beside a trunk in um; 0.6 elsewhere. Wide space keeps the output light.
set clearance {core_out 2.0 rf_out 2.0}

# PRIMITIVES
source [file join [file dirname [info script]] primitives.tcl]

# CONNECTIONS
# Every terminal becomes a vertical metal2 stub into the channel above or below
# its row, where each net has one metal3 track. Tracks run left to the net's
# metal4 trunk in the spine, and the trunk carries the port label.
set terminals {}

# DEVICES
array set device {}
foreach {name model w l nf nets} $mos {
    set device($name) [list mos $model $w $l $nf $nets]
}
foreach {name model w l nets segments} $resistors {
    set device($name) [list res $w $l $nets $segments $model]
}

# KIT CELLS
# One cell for each size. The kit's MOS cell calls the even strips drains, so
# viadrn -50 keeps their metal1 on the top half and viasrc +50 keeps the odd
# strips' on the bottom half, where this script's vias land. Source and drain
# metal1 then never face each other, which halves MB's rf_in to rf_out coupling.
array set made {}

proc mos_cell {model finger l nf} {
    global made
    if {!$::drawing} return
    set key [list $model $finger $l $nf]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__${model}_01v8 \
            w $finger l $l nf $nf m 1 guard 0 topc 1 botc 1 full_metal 1 viasrc +50 viadrn -50]
    }
    return $made($key)
}

# The generic poly's heads are plain poly of the same sheet resistance, and the
# extraction sees only the body. Its contacts are therefore drawn 0.48 um from the
# body instead of the kit's 1.9 um, which would add 37 ohm to RO's 16 ohm.
set generic_head 0.565

proc res_cell {model w l} {
    global made generic_head
    if {!$::drawing} return
    set key [list $model $w $l]
    if {![info exists made($key)]} {
        if {$model eq "generic_po"} {
            set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
                w $w l $l nx 1 m 1 guard 0 res_to_endcont $generic_head]
        } else {
            set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                w $w l $l wmin 0.35 wmax 100 nx 1 m 1 guard 0]
        }
    }
    return $made($key)
}

# distance from a segment's centre to the centre of its end contacts
proc res_head {model piece} {
    global generic_head
    if {$model eq "generic_po"} {return [expr {$piece / 2.0 + $generic_head}]}
    return [expr {($piece - 0.16) / 2.0 + 1.08}]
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

# width and half height of one placed item
proc extent {item} {
    global device
    lassign [split $item :] name group
    set entry $device($name)
    if {[lindex $entry 0] eq "mos"} {
        lassign $entry kind model w l nf nets
        set fingers [fingers_of $name $group]
        set finger [expr {double($w) / $nf}]
        set width [expr {$fingers * ($l + 0.29) + 0.29 + 0.6}]
        return [list $width [expr {$finger / 2.0 + 0.6}]]
    }
    lassign $entry kind w l nets segments model
    set piece [expr {double($l) / $segments}]
    set width [expr {$segments * ($w + 1.2)}]
    return [list $width [expr {[res_head $model $piece] + 1.62}]]
}

# fingers of one group of a split device
proc fingers_of {name group} {
    global device groups
    set nf [lindex $device($name) 4]
    if {$group eq ""} {return $nf}
    return [expr {$nf / $groups($name)}]
}

# draw a MOS (or one group of it) centred on x, y and record its terminals
proc draw_mos {item x y} {
    global device
    lassign [split $item :] name group
    lassign $device($name) kind model w l nf nets
    lassign $nets drain gate source
    set fingers [fingers_of $name $group]
    set finger [snapped [expr {double($w) / $nf}]]
    set cell [mos_cell $model $finger $l $fingers]
    set pitch [expr {$l + 0.29}]
    place $cell [string map {: _} $item]_[incr ::serial] $x $y
    set left [expr {$x - $fingers * $pitch / 2.0}]
    set top [expr {$y + $finger / 2.0}]
    set bottom [expr {$y - $finger / 2.0}]

    # source strips up, drain strips down
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$left + $k * $pitch}]
        if {$k % 2 == 0} {
            via1_pad $xs [expr {$top - 0.2}]
            terminal $source top $xs [expr {$top - 0.2}]
        } else {
            via1_pad $xs [expr {$bottom + 0.2}]
            terminal $drain bottom $xs [expr {$bottom + 0.2}]
        }
    }

    # gate straps over the poly contacts; short gates alternate top and bottom
    if {$model eq "pfet"} {set reach 0.32} else {set reach 0.275}
    set yt [expr {$top + $reach}]
    set yb [expr {$bottom - $reach}]
    set interleaved [expr {$fingers > 1 && $l < 0.26}]
    set first_top [expr {$interleaved ? 1 : 0}]
    set xa [expr {$left + ($first_top + 0.5) * $pitch - 0.145}]
    # the strap also reaches the gate's via over the first drain strip
    set xb [expr {$left + $pitch + 0.13}]
    set last [expr {$fingers - 1}]
    if {$interleaved && $last % 2 == 0} {incr last -1}
    set xb [expr {max($xb, $left + ($last + 0.5) * $pitch + 0.145)}]
    rect m1 $xa [expr {$yt - 0.115}] $xb [expr {$yt + 0.115}]
    via1_pad [expr {$left + $pitch}] $yt x
    terminal $gate top [expr {$left + $pitch}] $yt
    if {$interleaved} {
        set last [expr {$fingers - 1}]
        if {$last % 2 == 1} {incr last -1}
        set xa [expr {$left + 0.5 * $pitch - 0.145}]
        set xb [expr {$left + ($last + 0.5) * $pitch + 0.145}]
        rect m1 $xa [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
        via1_pad $left $yb x
        terminal $gate bottom $left $yb
    } elseif {$fingers == 1 && $l < 0.45} {
        # a lone bottom contact, grown away from the device to the metal1 area rule
        set xa [expr {$left + 0.5 * $pitch - 0.145}]
        rect m1 $xa [expr {$yb - 0.215}] [expr {$xa + 0.29}] [expr {$yb + 0.115}]
    } elseif {$fingers > 1} {
        # Unused bottom contacts are joined, because one alone on a gate under
        # 0.45 um long is below the metal1 area rule.
        set xa [expr {$left + 0.5 * $pitch - 0.145}]
        set xb [expr {$left + ($fingers - 0.5) * $pitch + 0.145}]
        rect m1 $xa [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
    }
}

# draw a resistor as segments in series, joined alternately at the bottom and the top
proc draw_res {item x y} {
    global device
    lassign $device($item) kind w l nets segments model
    lassign $nets first second
    set piece [snapped [expr {double($l) / $segments}]]
    set cell [res_cell $model $w $piece]
    set pitch [expr {$w + 1.2}]
    set reach [res_head $model $piece]
    set left [expr {$x - ($segments - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $segments} {incr k} {
        place $cell ${item}_[incr ::serial] [expr {$left + $k * $pitch}] $y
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

# GROUPS OF SPLIT DEVICES
array set groups {}
foreach {row kind items} $rows {
    foreach item $items {
        lassign [split $item :] name group
        if {$group ne ""} {
            if {![info exists groups($name)] || $group > $groups($name)} {set groups($name) $group}
        }
    }
}
foreach name [array names groups] {
    if {[lindex $device($name) 4] % $groups($name) != 0} {
        error "$name: [lindex $device($name) 4] fingers do not split into $groups($name) groups"
    }
}

# ROWS
# Each row is first run without drawing to learn which nets its channels carry.
cellname create virma_core
load virma_core
snap internal
set serial 0
set drawing 0

set row_left 0.0
set y_cursor 0.0
set gap 1.5
array set tracks {}

# one metal3 track a net, from the base outwards, with the stubs that reach it;
# returns the far edge. Tracks run towards trunks on trunk_side.
set trunk_side left
proc lay_tracks {side base direction} {
    global terminals tracks
    set y $base
    foreach net [channel_nets $side] {
        set width [track_width $net]
        set centre [expr {$y + $direction * $width / 2.0}]
        set xs {}
        foreach t $terminals {
            lassign $t tnet where x ty
            if {$tnet ne $net || $where ne $side} continue
            lappend xs $x
            rect m2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $centre
            square via2 $x $centre 0.28
            rect m2 [expr {$x - 0.14}] [expr {$centre - 0.185}] [expr {$x + 0.14}] [expr {$centre + 0.185}]
        }
        if {$::trunk_side eq "left"} {
            set far [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        } else {
            set far [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        }
        lappend tracks($net) [list $centre $width $far]
        set y [expr {$y + $direction * ($width + 0.45)}]
    }
    return $y
}

# one metal4 trunk over its tracks and the heights in extra; each metal3 track
# starts at the trunk's far edge, so that it covers the via; returns the top end
proc draw_trunk {xt wt tracks extra} {
    set ys $extra
    foreach track $tracks {
        lassign $track yt width end
        set edge [expr {$end > $xt ? $xt - $wt / 2.0 : $xt + $wt / 2.0}]
        rect m3 $edge [expr {$yt - $width / 2.0}] $end [expr {$yt + $width / 2.0}]
        rect via3 [expr {$xt - $wt / 2.0 + 0.1}] [expr {$yt - $width / 2.0 + 0.06}] \
            [expr {$xt + $wt / 2.0 - 0.1}] [expr {$yt + $width / 2.0 - 0.06}]
        lappend ys $yt
    }
    if {![llength $ys]} {error "trunk at x $xt has no wire"}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    rect m4 [expr {$xt - $wt / 2.0}] $y1 [expr {$xt + $wt / 2.0}] $y2
    return $y2
}

proc draw_row {kind items yc} {
    global device row_left terminals
    set terminals {}
    set widths {}
    set height 0.0
    foreach item $items {
        lassign [extent $item] width half
        lappend widths $width
        set height [expr {max($height, $half)}]
    }
    set core_width [::tcl::mathop::+ {*}$widths]
    # MA's p-well hangs on core_out, so its ring hugs the device.
    if {$kind eq "dnw"} {set margin 3.2; set inset 0.8} else {set margin 0.0; set inset 2.0}
    set ring_x1 [expr {$row_left + $margin}]
    set x [expr {$ring_x1 + $inset}]
    set ring_x2 [expr {$x + $core_width + 0.6}]
    foreach item $items width $widths {
        set xc [expr {$x + $width / 2.0}]
        if {[lindex $device([lindex [split $item :] 0]) 0] eq "mos"} {
            draw_mos $item $xc $yc
        } else {
            draw_res $item $xc $yc
        }
        set x [expr {$x + $width}]
    }
    set ring_y1 [expr {$yc - $height - 0.4}]
    set ring_y2 [expr {$yc + $height + 0.4}]
    switch $kind {
        n {
            ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
            ring_tap vss [expr {$ring_x1 + 0.8}] $ring_y2
            set outer 0.6
        }
        p {
            ring n $ring_x1 $ring_y1 $ring_x2 $ring_y2
            rect nwell [expr {$ring_x1 - 0.4}] [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
            ring_tap vdd [expr {$ring_x1 + 0.8}] $ring_y2
            set outer 1.0
        }
        dnw {
            # MA's own p-well, tied to its source, in a deep n-well ringed by n-well at vdd.
            # The kit's ring fills its inside with its well, so the n-well is cut
            # back to a band before the p-well ring goes in.
            set dx1 [expr {$ring_x1 - 1.6}]
            set dy1 [expr {$ring_y1 - 1.6}]
            set dx2 [expr {$ring_x2 + 1.6}]
            set dy2 [expr {$ring_y2 + 1.6}]
            rect dnwell $dx1 $dy1 $dx2 $dy2
            rect nwell [expr {$dx1 - 0.8}] [expr {$dy1 - 0.8}] [expr {$dx2 + 0.8}] [expr {$dy1 + 1.2}]
            rect nwell [expr {$dx1 - 0.8}] [expr {$dy2 - 1.2}] [expr {$dx2 + 0.8}] [expr {$dy2 + 0.8}]
            rect nwell [expr {$dx1 - 0.8}] [expr {$dy1 - 0.8}] [expr {$dx1 + 1.2}] [expr {$dy2 + 0.8}]
            rect nwell [expr {$dx2 - 1.2}] [expr {$dy1 - 0.8}] [expr {$dx2 + 0.8}] [expr {$dy2 + 0.8}]
            ring n [expr {$dx1 + 0.2}] [expr {$dy1 + 0.2}] [expr {$dx2 - 0.2}] [expr {$dy2 - 0.2}]
            if {$::drawing} {
                box values [snapped [expr {$dx1 + 1.2}]]um [snapped [expr {$dy1 + 1.2}]]um \
                    [snapped [expr {$dx2 - 1.2}]]um [snapped [expr {$dy2 - 1.2}]]um
                erase nwell
            }
            ring_tap vdd [expr {$dx1 + 1.0}] [expr {$dy2 - 0.2}]
            ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2
            ring_tap core_out [expr {$ring_x1 + 0.8}] $ring_y2
            set ::well [list $dx1 $dy1 $dx2 $dy2]
            set outer 3.0
        }
    }
    return [list [expr {$height + 0.4 + $outer}] $ring_x2]
}

# rows stacked from y_cursor upwards; with a right edge, each row ends there
proc stack_rows {list {right_edge ""}} {
    global drawing row_left y_cursor gap row_base
    foreach {row kind items} $list {
        set drawing 0
        lassign [draw_row $kind $items 0.0] reach right
        if {$right_edge ne ""} {set row_left [expr {$row_left + $right_edge - $right}]}
        set depth 0.0
        foreach net [channel_nets bottom] {set depth [expr {$depth + [track_width $net] + 0.45}]}
        set row_base($row) $y_cursor
        set yc [expr {$y_cursor + $depth + $reach}]
        set drawing 1
        draw_row $kind $items $yc
        lay_tracks bottom [expr {$yc - $reach}] -1
        set y_cursor [expr {[lay_tracks top [expr {$yc + $reach}] 1] + $gap}]
    }
}

array set row_base {}
stack_rows $rows

# SPINE POSITIONS
# Nets of capacitor plates take via4 and so a wider trunk.
array set plate {}
foreach {name w l nets columns units} $capacitors {
    foreach net $nets {set plate($net) 1}
}
foreach net [concat $side_straps [lindex $side_cap 2]] {set plate($net) 1}
foreach net [array names tracks] {
    if {[lsearch $spine $net] < 0} {lappend spine $net}
}
foreach net [array names plate] {
    if {[lsearch $spine $net] < 0} {lappend spine $net}
}
set trunk_x [expr {$row_left - 2.0}]
array set trunk {}
foreach net $spine {
    if {![info exists tracks($net)] && ![info exists plate($net)]} continue
    if {[info exists plate($net)] || $net in {vdd vss}} {set width 1.6} else {set width 0.8}
    set trunk_x [expr {$trunk_x - $width / 2.0}]
    set trunk($net) [list $trunk_x $width]
    set space [expr {[dict exists $clearance $net] ? [dict get $clearance $net] : 0.6}]
    set trunk_x [expr {$trunk_x - $width / 2.0 - $space}]
}

# CAPACITORS
# Left of the spine, first listed nearest it. Each column holds equal units
# joined top to top and bottom to bottom by the kit's cell. Top plates leave on
# metal4 to the left, bottom plates drop on metal3 under the array, and both rise
# through via4 to metal5 straps that run over the spine to their trunks.
set strap_pitch 3.4
set cap_count [expr {[llength $capacitors] / 6}]
set cap_base [expr {$row_base($cap_row) + $cap_count * $strap_pitch + 1.0}]
set x [expr {$trunk_x - 3.0}]
set index 0
set column_gap 4.0
array set straps {}
foreach {name w l nets columns units} $capacitors {
    lassign $nets top bottom
    set side [snapped [expr {sqrt(double($w) * $l / ($columns * $units))}]]
    set cell [cap_cell $side $units]
    set column_width [expr {$side + 1.86}]
    set height [expr {$units * ($side + 1.6) - 1.2}]
    set bottom_y [expr {$cap_base - 1.0 - ($index + 0.5) * $strap_pitch}]
    set top_y [expr {$cap_base + $height / 2.0 + ($index % $units - ($units - 1) / 2.0) * ($side + 1.6)}]
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x - $column_width / 2.0}]
        place $cell ${name}_$c $xc [expr {$cap_base + $height / 2.0}]
        set pad [expr {$xc - $column_width / 2.0 - 1.3}]
        rect m4 [expr {$pad - 0.8}] [expr {$top_y - 0.8}] [expr {$xc - 0.73}] [expr {$top_y + 0.8}]
        square via4 $pad $top_y 1.18
        rect m3 [expr {$xc - 1.0}] [expr {$cap_base + 1.0}] [expr {$xc + 1.0}] [expr {$bottom_y - 0.8}]
        rect m4 [expr {$xc - 1.0}] [expr {$bottom_y - 0.8}] [expr {$xc + 2.2}] [expr {$bottom_y + 0.8}]
        square via3 [expr {$xc - 0.4}] $bottom_y 0.32
        square via4 [expr {$xc + 1.4}] $bottom_y 1.18
        lappend straps($top) [list $top_y [expr {$pad - 0.8}]]
        lappend straps($bottom) [list $bottom_y [expr {$xc + 0.6}]]
        set x [expr {$x - $column_width - $column_gap}]
    }
    incr index
}

# SIDE BLOCK
# Below the capacitors, from the spine outwards: the block's own trunks, the
# switch rows and CC2.
set side_base 1.0
set side_top [expr {$cap_base - 1.0 - $cap_count * $strap_pitch - 1.6}]
set side_right [expr {$trunk_x - 3.0}]
array set side_trunk {}
set x $side_right
foreach net [lreverse $side_spine] {
    if {$net in $side_straps} {set width 1.6} else {set width 0.8}
    set x [expr {$x - $width / 2.0}]
    set side_trunk($net) [list $x $width]
    set x [expr {$x - $width / 2.0 - 0.6}]
}
set main_tracks [array get tracks]
array unset tracks
set trunk_side right
set row_left_main $row_left
set y_cursor $side_base
stack_rows $side_rows [expr {$x - 1.4}]
set side_rows_left $row_left
set side_rows_top $y_cursor
array set side_tracks [array get tracks]
array unset tracks
array set tracks $main_tracks
set trunk_side left
set row_left $row_left_main
if {$side_rows_top > $side_top} {error "switch rows reach [format %.2f $side_rows_top], above $side_top"}

# CC2: top plates joined by a metal5 bar over the columns, bottom plates by one
# under them; each bar runs on as the strap to its trunk in the spine.
lassign $side_cap cap_name cap_side cap_nets cap_columns cap_units
lassign $cap_nets cap_top cap_bottom
set cap_cell2 [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 \
    w $cap_side l $cap_side nx 1 ny $cap_units tconnect 1 bconnect 1]
set cap_half [expr {$cap_units * ($cap_side + 2.0) / 2.0}]
set cap_pitch [expr {$cap_side + 6.0}]
set cap_y [expr {$cap_bar_bottom + 2.8 + $cap_half}]
set xc [expr {$side_rows_left - 4.0 - ($cap_side + 3.4) / 2.0}]
set bar_top [expr {$cap_y + $cap_half + 2.8}]
set bar_bottom [expr {$cap_y - $cap_half - 2.8}]
if {$bar_top + 0.8 > $side_top} {error "CC2 reaches [format %.2f $bar_top], above $side_top"}
for {set c 0} {$c < $cap_columns} {incr c} {
    place $cap_cell2 ${cap_name}_$c $xc $cap_y
    # the kit's cell: top plate from -13.765 to 11.075 um, bottom plate's
    # metal5 strip from 12.755 to 14.355 um, for 25 um units
    set plate_x [expr {$xc - 1.345}]
    set strip_x [expr {$xc + 13.555}]
    rect m5 [expr {$plate_x - 0.8}] [expr {$cap_y + $cap_half - 1.0}] [expr {$plate_x + 0.8}] [expr {$bar_top + 0.8}]
    rect m5 [expr {$strip_x - 0.8}] [expr {$bar_bottom - 0.8}] [expr {$strip_x + 0.8}] [expr {$cap_y - $cap_half + 1.0}]
    if {$c == 0} {
        set bar_left [expr {$plate_x - 0.8}]
        set strip_left [expr {$strip_x - 0.8}]
    }
    set xc [expr {$xc - $cap_pitch}]
}
rect m5 $bar_left [expr {$bar_top - 0.8}] [expr {$plate_x - 0.8}] [expr {$bar_top + 0.8}]
rect m5 $strip_left [expr {$bar_bottom - 0.8}] [expr {$strip_x - 0.8}] [expr {$bar_bottom + 0.8}]
lappend straps($cap_top) [list $bar_top [expr {$plate_x - 0.8}]]
lappend straps($cap_bottom) [list $bar_bottom [expr {$strip_x - 0.8}]]

# side trunks, with their straps to the spine
foreach net $side_spine {
    lassign $side_trunk($net) xt wt
    set strap_ys {}
    if {$net in $side_straps} {
        set strap_y [dict get $side_strap_ys $net]
        square via4 $xt $strap_y 1.18
        lappend straps($net) [list $strap_y [expr {$xt - 0.8}]]
        lappend strap_ys $strap_y
    }
    if {![info exists side_tracks($net)]} {set side_tracks($net) {}}
    set side_end($net) [draw_trunk $xt $wt $side_tracks($net) $strap_ys]
}

# TRUNKS
foreach net [array names trunk] {
    lassign $trunk($net) xt wt
    set strap_ys {}
    if {[info exists straps($net)]} {
        foreach strap $straps($net) {
            lassign $strap ys5 end
            rect m5 [expr {$xt + 0.8}] [expr {$ys5 - 0.8}] $end [expr {$ys5 + 0.8}]
            square via4 $xt $ys5 1.18
            lappend strap_ys $ys5
        }
    }
    if {![info exists tracks($net)]} {set tracks($net) {}}
    set trunk_end($net) [draw_trunk $xt $wt $tracks($net) $strap_ys]
}

# PORT LABELS
# On the top end of each port's trunk.
foreach net $ports {
    if {[info exists side_trunk($net)] && ![info exists trunk($net)]} {
        lassign $side_trunk($net) xt wt
        set y2 $side_end($net)
    } else {
        if {![info exists trunk($net)]} {error "port $net has no wire"}
        lassign $trunk($net) xt wt
        set y2 $trunk_end($net)
    }
    box values [snapped [expr {$xt - $wt / 2.0}]]um [snapped [expr {$y2 - 0.8}]]um \
        [snapped [expr {$xt + $wt / 2.0}]]um [snapped $y2]um
    label $net c metal4
    puts [format "port %s %.2f %.2f" $net $xt [expr {$y2 - 0.4}]]
}

# WELL JUNCTIONS
# The extraction does not see the p-well to deep n-well and deep n-well to
# substrate junctions, so their sizes are printed for the assembly's diodes.
lassign $well dx1 dy1 dx2 dy2
set inner_w [expr {$dx2 - $dx1 - 2.4}]
set inner_h [expr {$dy2 - $dy1 - 2.4}]
puts [format "well pw2dn area=%.1f perim=%.1f" [expr {$inner_w * $inner_h}] [expr {2 * ($inner_w + $inner_h)}]]
puts [format "well ps2dn area=%.1f perim=%.1f" [expr {($dx2 - $dx1) * ($dy2 - $dy1)}] [expr {2 * ($dx2 - $dx1 + $dy2 - $dy1)}]]

select top cell
gds write virma_core.gds
quit -noprompt
