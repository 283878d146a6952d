# SIZES
# One line a schematic device: W and L in um, fingers, and the drain, gate and
# source nets. Bodies follow the row that holds the device.
set mos {
    MNB   nfet 4   0.5  1   {pbias vbn vss}
    MNL   nfet 4   0.5  1   {vbl vbn vss}
    MBR   nfet 5   0.25 1   {vgb vgb sbr}
    MAR   nfet 5   0.4  1   {vga vga sar}
    MF    nfet 600 0.25 120 {vdd vgb sar}
    MPB0  pfet 320 0.5  64  {pbias pbias vdd}
    MPB1  pfet 320 0.5  64  {vgb pbias vdd}
    MPB2  pfet 320 0.5  64  {vga pbias vdd}
    MPLR  pfet 4   0.25 1   {vbl vbl sl0}
}

# Poly resistors (res_high_po, body on vss): W and L in um and the two nets.
set resistors {
    RL0   2 12 {vdd sl0}
    RBR1  2 7  {sbr vss}
    RAR1  2 7  {sar sar1}
    RAR2  2 7  {sar1 vss}
    RAR3  2 7  {sar1 vss}
    RAR4  2 7  {sar1 vss}
}

# PLACEMENT
# Rows from the bottom up: name, kind (n, p, or n in its own deep n-well) and
# devices from left to right. MNB/3 is the third unit of the array MNB, MPB0:2
# the second finger group of MPB0. The vbn masters fill the bottom row, so the
# lower edge faces the DAC. The pMOS mirror is a common centroid over two rows
# (ABCCBA over CBAABC), and each replica stands next to what feeds it: the bleed
# replica MPLR over its masters MNL, the MB replica MBR under the mirror's MPB1
# end, and the MA replica MAR in its own p-well over the mirror's MPB2 end.
set rows {
    masters   n    {MNL/1 MNL/2 MNL/3 MNL/4 MNL/5 MNL/6 MNL/7 MNL/8
                    MBR/1 MBR/2 MBR/3 MBR/4 MBR/5 MBR/6 MBR/7 MBR/8
                    MNB/1 MNB/2 MNB/3 MNB/4 MNB/5 MNB/6 MNB/7 MNB/8
                    MNB/9 MNB/10 MNB/11 MNB/12 MNB/13 MNB/14 MNB/15 MNB/16}
    mirror_a  p    {MPLR/1 MPLR/2 MPLR/3 MPB1:1 MPB0:1 MPB2:1 MPB2:2 MPB0:2 MPB1:2}
    mirror_b  p    {MPB2:3 MPB0:3 MPB1:3 MPB1:4 MPB0:4 MPB2:4}
    follower  dnw  {MAR/1 MAR/2}
    floor     n    {RL0 RBR1 MF:1 MF:2 MF:3 MF:4 RAR1 RAR2 RAR3 RAR4}
}
set ports {vdd vss vbn vgb vga vbl sar}

# Rows that start over a device of a lower row instead of at the left edge.
set above {mirror_b MPB1:1 follower MPB2:4}

# Trunks from the rows outwards, nearest first.
set spine {vss vdd pbias vgb vga sar sar1 sbr vbl sl0 vbn}

# Track widths in um; 0.5 elsewhere.
set wide {vdd 1.0 vss 1.0}

# PRIMITIVES
source [file join [file dirname [info script]] primitives.tcl]

# CONNECTIONS
# Every terminal becomes a vertical metal2 stub into the channel above or below
# its row, where each net has one metal3 track that runs left to the net's
# metal4 trunk in the spine.
set terminals {}

# DEVICES
array set device {}
foreach {name model w l nf nets} $mos {
    set device($name) [list mos $model $w $l $nf $nets]
}
foreach {name w l nets} $resistors {
    set device($name) [list res $w $l $nets]
}

# KIT CELLS
# The kit's MOS cell calls the even strips drains, so viadrn -50 keeps their
# metal1 on the top half and viasrc +50 keeps the odd strips' on the bottom
# half, where the vias land.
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

# distance from the body's centre to the centre of its end contacts
proc res_head {l} {
    return [expr {($l - 0.16) / 2.0 + 1.08}]
}

# An item is a device, one unit of an array (NAME/k) or one finger group of a
# split device (NAME:k).
proc base {item} {
    return [lindex [split $item :/] 0]
}

proc fingers_of {item} {
    global device groups
    set name [base $item]
    set nf [lindex $device($name) 4]
    if {[string first : $item] < 0} {return $nf}
    return [expr {$nf / $groups($name)}]
}

# width and half height of one placed item
proc extent {item} {
    global device
    set entry $device([base $item])
    if {[lindex $entry 0] eq "mos"} {
        lassign $entry kind model w l nf nets
        set finger [expr {double($w) / $nf}]
        set width [expr {[fingers_of $item] * ($l + 0.29) + 0.29 + 0.6}]
        return [list $width [expr {$finger / 2.0 + 0.6}]]
    }
    lassign $entry kind w l nets
    return [list [expr {$w + 1.2}] [expr {[res_head $l] + 1.62}]]
}

# draw a MOS (or one group of it) centred on x, y and record its terminals
proc draw_mos {item x y} {
    global device
    lassign $device([base $item]) kind model w l nf nets
    lassign $nets drain gate source
    set fingers [fingers_of $item]
    set finger [snapped [expr {double($w) / $nf}]]
    set pitch [expr {$l + 0.29}]
    place [mos_cell $model $finger $l $fingers] [string map {: _ / _} $item]_[incr ::serial] $x $y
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
    set xb [expr {$left + $pitch + 0.13}]
    set last [expr {$fingers - 1}]
    if {$interleaved && $last % 2 == 0} {incr last -1}
    set xb [expr {max($xb, $left + ($last + 0.5) * $pitch + 0.145)}]
    rect m1 $xa [expr {$yt - 0.115}] $xb [expr {$yt + 0.115}]
    via1_pad [expr {$left + $pitch}] $yt x
    terminal $gate top [expr {$left + $pitch}] $yt
    set xa [expr {$left + 0.5 * $pitch - 0.145}]
    if {$interleaved} {
        set last [expr {$fingers - 1}]
        if {$last % 2 == 1} {incr last -1}
        set xb [expr {$left + ($last + 0.5) * $pitch + 0.145}]
        rect m1 $xa [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
        via1_pad $left $yb x
        terminal $gate bottom $left $yb
    } elseif {$fingers > 1} {
        # Unused bottom contacts are joined, because one alone on a gate under
        # 0.45 um long is below the metal1 area rule.
        set xb [expr {$left + ($fingers - 0.5) * $pitch + 0.145}]
        rect m1 $xa [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
    } else {
        # The same rule for a single finger: its contact's metal1 grows downwards.
        rect m1 $xa [expr {$yb - 0.205}] [expr {$xa + 0.29}] [expr {$yb + 0.115}]
    }
}

# draw a resistor centred on x, y, first net on top
proc draw_res {item x y} {
    global device
    lassign $device($item) kind w l nets
    lassign $nets first second
    set reach [res_head $l]
    place [res_cell $w $l] ${item}_[incr ::serial] $x $y
    via1_pad $x [expr {$y + $reach}]
    terminal $first top $x [expr {$y + $reach}]
    via1_pad $x [expr {$y - $reach}]
    terminal $second bottom $x [expr {$y - $reach}]
}

# GROUPS OF SPLIT DEVICES
array set groups {}
foreach {row kind items} $rows {
    foreach item $items {
        lassign [split $item :] name group
        if {$group ne "" && (![info exists groups($name)] || $group > $groups($name))} {
            set groups($name) $group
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
cellname create virma_bias
load virma_bias
snap internal
set serial 0
set drawing 0
set y_cursor 0.0
set gap 1.5
array set tracks {}
array set slot {}

# one metal3 track a net, from the base outwards, with the stubs that reach it;
# returns the far edge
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
        lappend tracks($net) [list $centre $width [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        set y [expr {$y + $direction * ($width + 0.45)}]
    }
    return $y
}

proc draw_row {kind items yc row_left} {
    global device terminals slot
    set terminals {}
    set widths {}
    set height 0.0
    foreach item $items {
        lassign [extent $item] width half
        lappend widths $width
        set height [expr {max($height, $half)}]
    }
    if {$kind eq "dnw"} {set margin 3.2} else {set margin 0.0}
    set ring_x1 [expr {$row_left + $margin}]
    set x [expr {$ring_x1 + 2.0}]
    set ring_x2 [expr {$x + [::tcl::mathop::+ {*}$widths] + 0.6}]
    foreach item $items width $widths {
        set slot($item) $x
        set xc [expr {$x + $width / 2.0}]
        if {[lindex $device([base $item]) 0] eq "mos"} {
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
            # MAR's own p-well, tied to its source sar, in a deep n-well ringed
            # by n-well at vdd. The kit's ring fills its inside with its well, so
            # the n-well is cut back to a band before the p-well ring goes in.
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
            ring_tap sar [expr {$ring_x1 + 0.8}] $ring_y2
            set ::well [list $dx1 $dy1 $dx2 $dy2]
            set outer 3.0
        }
    }
    return [expr {$height + 0.4 + $outer}]
}

foreach {row kind items} $rows {
    if {[dict exists $above $row]} {set row_left $slot([dict get $above $row])} else {set row_left 0.0}
    set drawing 0
    set reach [draw_row $kind $items 0.0 $row_left]
    set depth 0.0
    foreach net [channel_nets bottom] {set depth [expr {$depth + [track_width $net] + 0.45}]}
    set yc [expr {$y_cursor + $depth + $reach}]
    set drawing 1
    draw_row $kind $items $yc $row_left
    lay_tracks bottom [expr {$yc - $reach}] -1
    set y_cursor [expr {[lay_tracks top [expr {$yc + $reach}] 1] + $gap}]
}

# TRUNKS
array set trunk {}
set trunk_x -2.0
foreach net $spine {
    if {![info exists tracks($net)]} {error "net $net has no track"}
    if {$net in {vdd vss}} {set width 1.6} else {set width 0.8}
    set trunk_x [expr {$trunk_x - $width / 2.0}]
    set trunk($net) [list $trunk_x $width]
    set trunk_x [expr {$trunk_x - $width / 2.0 - 0.6}]
}
foreach net [array names tracks] {
    if {![info exists trunk($net)]} {error "net $net has no trunk"}
}

foreach net [array names trunk] {
    lassign $trunk($net) xt wt
    set ys {}
    foreach track $tracks($net) {
        lassign $track yt width end
        rect m3 [expr {$xt - $wt / 2.0}] [expr {$yt - $width / 2.0}] $end [expr {$yt + $width / 2.0}]
        rect via3 [expr {$xt - $wt / 2.0 + 0.1}] [expr {$yt - $width / 2.0 + 0.06}] \
            [expr {$xt + $wt / 2.0 - 0.1}] [expr {$yt + $width / 2.0 - 0.06}]
        lappend ys $yt
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    rect m4 [expr {$xt - $wt / 2.0}] $y1 [expr {$xt + $wt / 2.0}] $y2
    set trunk_end($net) $y2
}

# PORT LABELS
# On the top end of each port's trunk.
foreach net $ports {
    lassign $trunk($net) xt wt
    set y2 $trunk_end($net)
    box values [snapped [expr {$xt - $wt / 2.0}]]um [snapped [expr {$y2 - 0.8}]]um \
        [snapped [expr {$xt + $wt / 2.0}]]um [snapped $y2]um
    label $net c metal4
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
gds write virma_bias.gds
quit -noprompt
