# SIZES
# One line a schematic device: W and L in um, fingers, and the drain, gate and
# source nets. Bodies follow the row that holds the device.
set mos {
    MIN          nfet 0.5  0.15 1 {pdb pd vss}
    MTN          nfet 8    0.3  1 {iref_int pdb iref}
    MIP          pfet 1    0.15 1 {pdb pd vdd}
    MTP          pfet 2    0.3  1 {iref_int pd iref}
    MC_iref_int  nfet 0.42 0.15 1 {iref_int pd vss}
    MC_vmaster   nfet 1    0.15 1 {vmaster pd vss}
    MC_vbn       nfet 1    0.15 1 {vbn pd vss}
    MC_vbc       nfet 1    0.15 1 {vbc pd vss}
    MC_vgb       nfet 2    0.15 1 {vgb pd vss}
    MC_vga       nfet 1    0.15 1 {vga pd vss}
    MC_rf_out    nfet 0.42 0.15 1 {rf_out pd vss}
    MC_vbp       pfet 1    0.5  1 {vbp pdb vdd}
    MC_vbl       pfet 1    0.5  1 {vbl pdb vdd}
}

# PLACEMENT
# Rows from the bottom up: name, kind (n or p) and devices from left to right.
# The inverter and the switch share the left end of both rows. The clamps of
# the DAC's nodes come first, then those of the core's gate bias, and the
# rf_out clamp closes the row at the cell's right edge.
set rows {
    clamps  n {MIN MTN MC_iref_int MC_vmaster MC_vbn MC_vbc MC_vgb MC_vga MC_rf_out}
    holds   p {MIP MTP MC_vbp MC_vbl}
}
set ports {vdd vss pd iref iref_int vmaster vbn vbp vbc vgb vga rf_out vbl}

# Trunks in the spine left of the rows, nearest first. rf_out has its own
# trunk at the right edge, beside its clamp, so that the cell can abut the
# core's output with no rf_out wire across it.
set spine {vss vdd pd pdb iref iref_int vmaster vbn vbc vgb vga vbp vbl}
set edge {rf_out}

# Track widths in um; 0.5 elsewhere.
set wide {vdd 0.8 vss 0.8}

# PRIMITIVES
source [file join [file dirname [info script]] primitives.tcl]

# CONNECTIONS
# Every terminal becomes a vertical metal2 stub into the channel above or below
# its row, where each net has one metal3 track that runs to the net's metal4 trunk.
set terminals {}

# DEVICES
# The kit's MOS cell calls the even strips drains, so viadrn -50 keeps their
# metal1 on the top half and viasrc +50 keeps the odd strips' on the bottom
# half, where the vias land.
array set made {}
array set device {}
foreach {name model w l nf nets} $mos {
    set device($name) [list $model $w $l $nf $nets]
}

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

proc extent {name} {
    global device
    lassign $device($name) model w l nf nets
    set finger [expr {double($w) / $nf}]
    return [list [expr {$nf * ($l + 0.29) + 0.29 + 0.6}] [expr {$finger / 2.0 + 0.6}]]
}

# draw a MOS centred on x, y: sources up, drains down, gate strap on top
proc draw_mos {name x y} {
    global device
    lassign $device($name) model w l nf nets
    lassign $nets drain gate source
    set finger [snapped [expr {double($w) / $nf}]]
    set pitch [expr {$l + 0.29}]
    place [mos_cell $model $finger $l $nf] ${name}_[incr ::serial] $x $y
    set left [expr {$x - $nf * $pitch / 2.0}]
    set top [expr {$y + $finger / 2.0}]
    set bottom [expr {$y - $finger / 2.0}]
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
    if {$model eq "pfet"} {set reach 0.32} else {set reach 0.275}
    set yt [expr {$top + $reach}]
    set xa [expr {$left + 0.5 * $pitch - 0.145}]
    set xb [expr {max($left + $pitch + 0.13, $left + ($nf - 0.5) * $pitch + 0.145)}]
    rect m1 $xa [expr {$yt - 0.115}] $xb [expr {$yt + 0.115}]
    via1_pad [expr {$left + $pitch}] $yt x
    terminal $gate top [expr {$left + $pitch}] $yt

    # The unused bottom contact's metal1 is grown downwards, because alone on a
    # gate under 0.45 um long it is below the metal1 area rule.
    set yb [expr {$bottom - $reach}]
    set xc [expr {$left + 0.5 * $pitch}]
    rect m1 [expr {$xc - 0.145}] [expr {$yb - 0.205}] [expr {$xc + 0.145}] [expr {$yb + 0.115}]
}

# ROWS
# Each row is first run without drawing to learn which nets its channels carry.
cellname create virma_powerdown
load virma_powerdown
snap internal
set serial 0
set drawing 0
set y_cursor 0.0
set gap 1.5
set cell_right 0.0
array set tracks {}

# one metal3 track a net with the stubs that reach it; returns the far edge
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
        lappend tracks($net) [list $centre $width [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set y [expr {$y + $direction * ($width + 0.45)}]
    }
    return $y
}

proc draw_row {kind items yc} {
    global terminals cell_right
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
        draw_mos $item [expr {$x + $width / 2.0}] $yc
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
    set cell_right [expr {max($cell_right, $ring_x2 + $outer)}]
    return [expr {$height + 0.4 + $outer}]
}

foreach {row kind items} $rows {
    set drawing 0
    set reach [draw_row $kind $items 0.0]
    set depth 0.0
    foreach net [channel_nets bottom] {set depth [expr {$depth + [track_width $net] + 0.45}]}
    set yc [expr {$y_cursor + $depth + $reach}]
    set drawing 1
    draw_row $kind $items $yc
    lay_tracks bottom [expr {$yc - $reach}] -1
    set y_cursor [expr {[lay_tracks top [expr {$yc + $reach}] 1] + $gap}]
}

# TRUNKS
# Spine trunks stand left of x = -2, edge trunks right of the widest row.
array set trunk {}
set trunk_x -2.0
foreach net $spine {
    if {![info exists tracks($net)]} {error "net $net has no track"}
    if {$net in {vdd vss}} {set width 1.6} else {set width 0.8}
    set trunk_x [expr {$trunk_x - $width / 2.0}]
    set trunk($net) [list $trunk_x $width]
    set trunk_x [expr {$trunk_x - $width / 2.0 - 0.6}]
}
set edge_x [expr {$cell_right + 0.6}]
foreach net $edge {
    set trunk($net) [list [expr {$edge_x + 0.4}] 0.8]
    set edge_x [expr {$edge_x + 1.4}]
}

foreach net [array names trunk] {
    lassign $trunk($net) xt wt
    set ys {}
    foreach track $tracks($net) {
        lassign $track yt width first last
        set x1 [expr {min($xt - $wt / 2.0, $first - 0.3)}]
        set x2 [expr {max($xt + $wt / 2.0, $last + 0.3)}]
        rect m3 $x1 [expr {$yt - $width / 2.0}] $x2 [expr {$yt + $width / 2.0}]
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
    if {![info exists trunk($net)]} {error "port $net has no wire"}
    lassign $trunk($net) xt wt
    set y2 $trunk_end($net)
    box values [snapped [expr {$xt - $wt / 2.0}]]um [snapped [expr {$y2 - 0.8}]]um \
        [snapped [expr {$xt + $wt / 2.0}]]um [snapped $y2]um
    label $net c metal4
}

select top cell
gds write virma_powerdown.gds
quit -noprompt
