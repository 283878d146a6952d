# SIZES
# One line a drawn unit: kit device, W and L in um, and the drain, gate and
# source nets. Every unit has one finger. Each schematic device of a matched pair
# is drawn as two halves in parallel (M1A and M1B make M1), so that the pair can
# sit in common centroid. Bodies follow the row.
set mos {
    M1A   nfet_01v8     4    0.5  {drain_p inp tail}
    M1B   nfet_01v8     4    0.5  {drain_p inp tail}
    M2A   nfet_01v8     4    0.5  {drain_n inn tail}
    M2B   nfet_01v8     4    0.5  {drain_n inn tail}
    DN1   nfet_01v8     4    0.5  {vss vss vss}
    M0A   nfet_01v8     2    1    {tail vbc vss}
    M0B   nfet_01v8     2    1    {tail vbc vss}
    M9    nfet_01v8     2    1    {mirror mirror vss}
    M10A  nfet_01v8     2    1    {out mirror vss}
    M10B  nfet_01v8     2    1    {out mirror vss}
    DN2   nfet_01v8     2    1    {vss vss vss}
    M3A   pfet_01v8_lvt 2    1    {drain_p drain_p vdd}
    M3B   pfet_01v8_lvt 2    1    {drain_p drain_p vdd}
    M4A   pfet_01v8_lvt 2    1    {drain_n drain_n vdd}
    M4B   pfet_01v8_lvt 2    1    {drain_n drain_n vdd}
    M5A   pfet_01v8_lvt 2.4  1    {drain_p drain_n vdd}
    M5B   pfet_01v8_lvt 2.4  1    {drain_p drain_n vdd}
    M6A   pfet_01v8_lvt 2.4  1    {drain_n drain_p vdd}
    M6B   pfet_01v8_lvt 2.4  1    {drain_n drain_p vdd}
    DP1   pfet_01v8_lvt 2.4  1    {vdd vdd vdd}
    M7A   pfet_01v8_lvt 1    1    {out drain_p vdd}
    M7B   pfet_01v8_lvt 1    1    {out drain_p vdd}
    M8A   pfet_01v8_lvt 1    1    {mirror drain_n vdd}
    M8B   pfet_01v8_lvt 1    1    {mirror drain_n vdd}
    DP2   pfet_01v8_lvt 1    1    {vdd vdd vdd}
}

# PLACEMENT
# Rows from the bottom up: name, kind (n or p) and units from left to right.
# Every pair is mirrored about its row's centre, so all pairs of a row share one
# centroid, and a dummy closes each end.
set rows {
    bias   n  {DN2 M10A M0A M9 M0B M10B DN2}
    pair   n  {DN1 M1A M2A M2B M1B DN1}
    loads  p  {DP1 M5A M3A M4A M6A M6B M4B M3B M5B DP1}
    output p  {DP2 M7A M8A M8B M7B DP2}
}
set ports {vdd vss inp inn vbc out}

# Trunks from the rows outwards. The latch drains come first, for the shortest
# tracks, and the inputs are kept away from the output.
set spine {drain_p drain_n vdd vss out mirror tail vbc inn inp}

# Space beside a track or trunk in um; 0.45 and 0.6 elsewhere. The latch drains
# move on a few uA, and their wiring capacitance sets the comparator's delay.
set clearance {drain_p 1.2 drain_n 1.2}

# GRID AND PRIMITIVES
set grid 0.005

proc snapped {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y} {
    if {!$::drawing} return
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
    getcell $cell child 0 0
    identify $name
}

proc track_width {net} {
    if {$net in {vdd vss}} {return 0.8}
    return 0.5
}

proc space {net default} {
    global clearance
    if {[dict exists $clearance $net]} {return [dict get $clearance $net]}
    return $default
}

# CONNECTIONS
# Every terminal becomes a vertical metal2 stub into the channel above or below
# its row, where each net has one metal3 track. Tracks run left to the net's
# metal4 trunk, and the trunks of the ports carry their labels.
set terminals {}

proc terminal {net side x y} {
    global terminals
    lappend terminals [list $net $side $x $y]
}

# via1 on a point of a device's metal1, long along the wire it lands on
proc via1_pad {x y {along y}} {
    square via1 $x $y 0.26
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

# TAP RINGS
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    if {!$::drawing} return
    set parameters [dict merge $sky130::ruleset $types {full_metal 1 guard_sub_surround 0}]
    box values [snapped [expr {($x1 + $x2) / 2.0}]]um [snapped [expr {($y1 + $y2) / 2.0}]]um \
        [snapped [expr {($x1 + $x2) / 2.0}]]um [snapped [expr {($y1 + $y2) / 2.0}]]um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}

# stack from a ring's local interconnect up to metal2, on the ring's top side
proc ring_tap {net x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    via1_pad $x $y
    terminal $net top $x $y
}

# KIT CELLS
# One cell for each size. viadrn -50 keeps the drain's metal1 on the bottom half
# of its strip and viasrc +50 the source's on the top half, where the vias land.
array set device {}
foreach {name model w l nets} $mos {
    set device($name) [list $model $w $l $nets]
}
array set made {}

proc mos_cell {model w l} {
    global made
    if {!$::drawing} return
    set key [list $model $w $l]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1 viasrc +50 viadrn -50]
    }
    return $made($key)
}

proc extent {name} {
    global device
    lassign $device($name) model w l nets
    return [list [expr {$l + 0.29 + 0.29 + 0.6}] [expr {$w / 2.0 + 0.6}]]
}

# draw one unit centred on x, y and record its terminals: source up, drain down,
# gate through the top poly contact
proc draw_mos {name x y} {
    global device
    lassign $device($name) model w l nets
    lassign $nets drain gate source
    set cell [mos_cell $model $w $l]
    set pitch [expr {$l + 0.29}]
    place $cell ${name}_[incr ::serial] $x $y
    set left [expr {$x - $pitch / 2.0}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    via1_pad $left [expr {$top - 0.2}]
    terminal $source top $left [expr {$top - 0.2}]
    via1_pad [expr {$left + $pitch}] [expr {$bottom + 0.2}]
    terminal $drain bottom [expr {$left + $pitch}] [expr {$bottom + 0.2}]
    if {[string match p* $model]} {set reach 0.32} else {set reach 0.275}
    set yt [expr {$top + $reach}]
    rect m1 [expr {$left + 0.5 * $pitch - 0.145}] [expr {$yt - 0.115}] \
        [expr {$left + $pitch + 0.13}] [expr {$yt + 0.115}]
    via1_pad [expr {$left + $pitch}] $yt x
    terminal $gate top [expr {$left + $pitch}] $yt
}

# ROWS
# Each row is first run without drawing to learn which nets its channels carry.
cellname create virma_comparator
load virma_comparator
snap internal
set serial 0
set drawing 0
set y_cursor 0.0
set gap 1.5
array set tracks {}

proc channel_nets {side} {
    global terminals
    set nets {}
    foreach t $terminals {
        lassign $t net where
        if {$where eq $side && [lsearch $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

# one metal3 track a net, from the base outwards, with the stubs that reach it;
# returns the far edge
proc lay_tracks {side base direction} {
    global terminals tracks
    set y $base
    set last ""
    foreach net [channel_nets $side] {
        set width [track_width $net]
        if {$last ne ""} {
            set y [expr {$y + $direction * max([space $net 0.45], [space $last 0.45])}]
        }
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
        set y [expr {$y + $direction * $width}]
        set last $net
    }
    return [expr {$y + $direction * [space $last 0.45]}]
}

proc draw_row {kind items yc} {
    global terminals
    set terminals {}
    set x 2.0
    set height 0.0
    foreach item $items {
        lassign [extent $item] width half
        draw_mos $item [expr {$x + $width / 2.0}] $yc
        set x [expr {$x + $width}]
        set height [expr {max($height, $half)}]
    }
    set ring_x2 [expr {$x + 0.6}]
    set ring_y1 [expr {$yc - $height - 0.4}]
    set ring_y2 [expr {$yc + $height + 0.4}]
    if {$kind eq "n"} {
        ring p 0.0 $ring_y1 $ring_x2 $ring_y2
        ring_tap vss 0.8 $ring_y2
        set outer 0.6
    } else {
        ring n 0.0 $ring_y1 $ring_x2 $ring_y2
        rect nwell -0.4 [expr {$ring_y1 - 0.4}] [expr {$ring_x2 + 0.4}] [expr {$ring_y2 + 0.4}]
        ring_tap vdd 0.8 $ring_y2
        set outer 1.0
    }
    return [expr {$height + 0.4 + $outer}]
}

foreach {row kind items} $rows {
    set drawing 0
    set reach [draw_row $kind $items 0.0]
    set depth 0.0
    foreach net [channel_nets bottom] {set depth [expr {$depth + [track_width $net] + [space $net 0.45]}]}
    set yc [expr {$y_cursor + $depth + $reach}]
    set drawing 1
    draw_row $kind $items $yc
    lay_tracks bottom [expr {$yc - $reach}] -1
    set y_cursor [expr {[lay_tracks top [expr {$yc + $reach}] 1] + $gap}]
}

# TRUNKS
# metal4, left of the rows, one a net; each track drops through via3 onto its trunk
set trunk_x -2.0
foreach net $spine {
    if {![info exists tracks($net)]} {error "net $net has no track"}
    if {$net in {vdd vss}} {set width 1.2} else {set width 0.8}
    set xt [expr {$trunk_x - $width / 2.0}]
    set ys {}
    foreach track $tracks($net) {
        lassign $track yt tw end
        rect m3 [expr {$xt - $width / 2.0}] [expr {$yt - $tw / 2.0}] $end [expr {$yt + $tw / 2.0}]
        rect via3 [expr {$xt - $width / 2.0 + 0.1}] [expr {$yt - $tw / 2.0 + 0.06}] \
            [expr {$xt + $width / 2.0 - 0.1}] [expr {$yt + $tw / 2.0 - 0.06}]
        lappend ys $yt
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    rect m4 [expr {$xt - $width / 2.0}] $y1 [expr {$xt + $width / 2.0}] $y2

    # port label on the trunk's top end
    if {$net in $ports} {
        box values [snapped [expr {$xt - $width / 2.0}]]um [snapped [expr {$y2 - 0.8}]]um \
            [snapped [expr {$xt + $width / 2.0}]]um [snapped $y2]um
        label $net c metal4
    }
    set trunk_x [expr {$trunk_x - $width - [space $net 0.6]}]
}

select top cell
gds write virma_comparator.gds
quit -noprompt
