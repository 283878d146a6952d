# SIZES
# One line a drawn unit: kit device, W and L in um, and the drain, gate and
# source nets. Every unit has one finger, and each matched device is drawn as
# two halves (M1A and M1B make M1) so that its pair can stand in common centroid.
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
# Groups of units side by side: row centre, side of the gate contacts, the
# group's left edge or the two units it is centred under (or two of its own
# units that are centred under the first two), and each unit with
# the strip (l or r) that carries its drain. The loads stand over the input
# pair, and the output copies M7 and M8 over the mirror M9 and M10. The halves
# of each matched pair are mirrored about their group's centre, and a dummy
# closes each end. The two tail units only add, so they stand side by side.
# The loads are ordered so that the gates on drain_p (M3, M6) sit inside
# those on drain_n (M4, M5): drain_p then reaches its line on metal1 alone,
# and drain_n crosses it in five places.
set groups {
    7.9  bottom 0.0       {DP1 l M4A l M5A r M6A l M3A l M3B r M6B r M5B l M4B r DP1 l
                           M8A r M7A r M7B l M8B l DP2 r}
    0.0  bottom {M3A M3B M2A M2B} {DN2 l M0A r M0B l DN1 l M1A l M2A r M2B l M1B r DN1 r}
    0.0  top    {M7A M7B} {DN2 l M10A r M9 l M10B l DN2 r}
}

# Space between the diffusions of neighbouring units.
set spacing 0.35

# Horizontal metal1 lines, centre and width. A terminal reaches its net's
# line on metal1 where nothing lies between, else on a metal2 drop. The latch
# drains run under the loads' gates, out between the rows, mirror on its own
# gate contacts, and the inputs and vbc under the pair and the tail units.
set lines {
    drain_p  5.95  0.3
    drain_n  4.6   0.3
    out      3.35  0.23
    mirror   1.275 0.23
    inn     -2.75  0.23
    inp     -3.6   0.23
    vbc     -3.6   0.23
}

# tail on metal2 across the pair's sources and the tail units' drains. It runs
# on over M1B to that unit's drain strip, so that it crosses the gates of
# each input and the strips of each latch drain equally often.
set tail_y -0.8
set tail_end M1B

# Tap rings: kind, bottom and top centre lines, and the sides that carry a
# metal1 loop over the local interconnect for the supply strips. The other
# sides stay in local interconnect, because metal1 there would lie along the
# drain lines and the out line and add to their capacitance.
set rings {
    p -4.25 2.6 {bottom top}
    n 3.8  9.7  {top}
}

# Ports on metal2 from their lines to the cell's edge, at the gate contact
# or drain strip of the unit named. The supplies are labelled on their rings.
set exits {
    vbc M0A  gate  bottom
    inp M1A  gate  bottom
    inn M2A  gate  bottom
    out M7A  drain top
}

# PRIMITIVES
source [file join [file dirname [info script]] primitives.tcl]

proc label_on {net layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    label $net c $layer
}

# KIT CELLS
# One cell for each size, gate side and metal1 coverage. With a single gate
# contact the kit centres the cell between the contact and the far poly end,
# so the device's own centre sits off the cell's origin by the shift below.
# A strip carries metal1 only over its last 0.5 um, at the end where it is
# joined, because the rest would only add to its net's capacitance. Gate
# contacts of L 1 units are narrowed so that a strip can pass them on metal1.
array set device {}
foreach {name model w l nets} $mos {
    set device($name) [list $model $w $l $nets]
}
array set made {}
set shift {n 0.155 p 0.18}

proc mos_cell {model w l side coverage} {
    global made
    set key [list $model $w $l $side $coverage]
    if {![info exists made($key)]} {
        if {$side eq "top"} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
        if {$l >= 1} {lappend contacts polycov 40 viagate 40}
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf 1 m 1 guard 0 {*}$contacts full_metal 1 {*}$coverage]
    }
    return $made($key)
}

proc cover {w from_top {length 0.5}} {
    set percent [expr {min(100, int(ceil(100.0 * $length / ($w - 0.12))))}]
    if {$percent >= 100} {return 100}
    return [expr {$from_top ? "-" : "+"}]$percent
}

# DEVICES
array set line_y {}
foreach {net y width} $lines {set line_y($net) $y}
array set ring_y {}
foreach {kind y1 y2 sides} $rings {set ring_y([expr {$kind eq "n" ? "vdd" : "vss"}]) [list $y1 $y2]}

cellname create virma_comparator
load virma_comparator
snap internal
set serial 0
set left_edge 1e9
set right_edge -1e9
array set centre {}
array set drain_at {}
array set unit {}

foreach {yc side anchor items} $groups {
    set widths {}
    set x 0.0
    array unset own
    foreach {name drain_side} $items {
        lassign $device($name) model w l
        set width [expr {$l + 0.58 + $spacing}]
        lappend widths $width
        set own($name) [expr {$x + $width / 2.0}]
        set x [expr {$x + $width}]
    }
    if {[llength $anchor] == 1} {
        set x $anchor
    } else {
        lassign $anchor a b c d
        if {$c eq ""} {
            set x [expr {($centre($a) + $centre($b) - $x) / 2.0}]
        } else {
            set x [expr {($centre($a) + $centre($b) - $own($c) - $own($d)) / 2.0}]
        }
    }
    foreach {name drain_side} $items width $widths {
        lassign $device($name) model w l nets
        lassign $nets drain gate source
        set kind [string index $model 0]
        set xc [expr {$x + $width / 2.0}]
        set centre($name) $xc
        set top [expr {$side eq "top"}]
        set sign [expr {$top ? 1 : -1}]
        set pad_y [expr {$yc + $sign * ($w / 2.0 + ($kind eq "n" ? 0.275 : 0.32))}]

        # metal1 coverage of the drain and source strips
        set covers {}
        foreach net [list $drain $source] {
            if {$gate in {vdd vss}} {
                lappend covers 100
            } elseif {$net in {vdd vss}} {
                lappend covers [cover $w [expr {!$top}]]
            } elseif {$net eq "tail"} {
                lappend covers [cover $w 0 [expr {$tail_y + 0.3 - $yc + $w / 2.0}]]
            } elseif {$gate eq $drain} {
                lappend covers [cover $w $top]
            } else {
                lappend covers [cover $w [expr {$line_y($net) > $yc}]]
            }
        }
        if {$drain_side eq "l"} {
            set coverage [list viadrn [lindex $covers 0] viasrc [lindex $covers 1]]
        } else {
            set coverage [list viasrc [lindex $covers 0] viadrn [lindex $covers 1]]
        }

        set cell [mos_cell $model $w $l $side $coverage]
        set offset [expr {$sign * -[dict get $shift $kind]}]
        box values [snapped $xc]um [snapped [expr {$yc - $offset}]]um [snapped $xc]um [snapped [expr {$yc - $offset}]]um
        getcell $cell child 0 0
        identify ${name}_[incr serial]

        set pitch [expr {$l + 0.29}]
        set strips [list [expr {$xc - $pitch / 2.0}] [expr {$xc + $pitch / 2.0}]]
        if {$drain_side eq "r"} {set strips [lreverse $strips]}
        set drain_at($name) [lindex $strips 0]
        set unit($serial) [list $name $nets $side $xc $pad_y $l \
            [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}] {*}$strips]
        set left_edge [expr {min($left_edge, $x)}]
        set x [expr {$x + $width}]
        set right_edge [expr {max($right_edge, $x)}]
    }
}

# TAP RINGS
# The kit's guard ring in local interconnect, with mcon and a metal1 loop on
# top that the supply strips reach.
set ring_x1 [expr {$left_edge - 0.6}]
set ring_x2 [expr {$right_edge + 0.6}]

foreach {kind y1 y2 sides} $rings {
    ring $kind $ring_x1 $y1 $ring_x2 $y2
    foreach y [list $y1 $y2] where {bottom top} {
        if {$where ni $sides} continue
        rect mcon [expr {$ring_x1 + 0.5}] [expr {$y - 0.085}] [expr {$ring_x2 - 0.5}] [expr {$y + 0.085}]
        rect m1 [expr {$ring_x1 + 0.355}] [expr {$y - 0.145}] [expr {$ring_x2 - 0.355}] [expr {$y + 0.145}]
    }
}

# TERMINALS
# Supply strips run straight on metal1 into the ring on the side away from
# the gate contacts, and tail strips take a via onto the tail wire. A dummy's
# gate contact is joined to a strip, and a diode's to its drain, which is
# then reached through the gate contact. Every other strip is reached at the
# end that faces its line.
set terminals {}
set tail_x {}
foreach serial [lsort -integer [array names unit]] {
    lassign $unit($serial) name nets side xc pad_y l y1 y2 drain_x source_x
    lassign $nets drain gate source
    set facing_top [expr {$side eq "top"}]

    foreach {net xs} [list $drain $drain_x $source $source_x] {
        if {$net in {vdd vss}} {
            set yr [lindex $ring_y($net) [expr {$facing_top ? 0 : 1}]]
            set ye [expr {$facing_top ? $y2 - 0.3 : $y1 + 0.3}]
            rect m1 [expr {$xs - 0.115}] $yr [expr {$xs + 0.115}] $ye
        } elseif {$net eq "tail"} {
            via1_pad $xs $tail_y
            lappend tail_x $xs
        } elseif {$net ne $gate} {
            set ye [expr {$line_y($net) > ($y1 + $y2) / 2.0 ? $y2 : $y1}]
            lappend terminals [list $net strip $xs $ye $l $xc]
        }
    }
    if {$gate eq $drain || $gate in {vdd vss}} {
        rect m1 $xc [expr {$pad_y - 0.115}] [expr {$drain_x + ($drain_x > $xc ? 0.115 : -0.115)}] [expr {$pad_y + 0.115}]
        set ye [expr {$facing_top ? $y2 - 0.1 : $y1 + 0.1}]
        rect m1 [expr {$drain_x - 0.115}] $pad_y [expr {$drain_x + 0.115}] $ye
    }
    if {$gate ni {vdd vss}} {
        lappend terminals [list $gate pad $xc $pad_y $l $xc]
    }
}

# spans of the lines, from their terminals and exits
array set span {}
foreach t $terminals {
    lassign $t net kind x
    lappend span($net) $x
}
array set exit_x {}
foreach {net name terminal edge} $exits {
    set exit_x($net) [expr {$terminal eq "drain" ? $drain_at($name) : $centre($name)}]
    lappend span($net) $exit_x($net)
}
foreach net [array names span] {
    set span($net) [list [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]]
}

# true if a metal1 stub at x from y to y_line would meet another net's line or a ring
proc blocked {net x y yl} {
    global lines span rings
    set low [expr {min($y, $yl)}]
    set high [expr {max($y, $yl)}]
    foreach {kind y1 y2 sides} $rings {
        foreach yr [list $y1 $y2] {
            if {$yr > $low && $yr < $high} {return 1}
        }
    }
    foreach {other yo width} $lines {
        if {$other eq $net || $yo <= $low || $yo >= $high} continue
        lassign $span($other) x1 x2
        if {$x > $x1 - 0.45 && $x < $x2 + 0.45} {return 1}
    }
    return 0
}

# WIRES
foreach t $terminals {
    lassign $t net kind x y l xc
    set yl $line_y($net)
    if {abs($y - $yl) < 0.01} continue
    if {[blocked $net $x $y $yl]} {
        if {$kind eq "strip"} {
            set yv [expr {$yl > $y ? $y - 0.16 : $y + 0.16}]
            via1_pad $x $yv
        } else {
            set yv $y
            via1_pad $x $yv x
        }
        via1_pad $x $yl x
        rect m2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] $yl
    } else {
        if {$kind eq "strip" && $l < 1} {error "a strip of L $l cannot pass its gate contact on metal1"}
        set ys [expr {$kind eq "strip" ? $y + ($yl > $y ? -0.3 : 0.3) : $y}]
        rect m1 [expr {$x - 0.115}] $ys [expr {$x + 0.115}] $yl
    }
}

foreach {net y width} $lines {
    lassign $span($net) x1 x2
    rect m1 [expr {$x1 - 0.16}] [expr {$y - $width / 2.0}] [expr {$x2 + 0.16}] [expr {$y + $width / 2.0}]
}

rect m2 [expr {[tcl::mathfunc::min {*}$tail_x] - 0.13}] [expr {$tail_y - 0.13}] \
    [expr {$drain_at($tail_end) + 0.13}] [expr {$tail_y + 0.13}]

# PORTS
set edge_bottom [expr {[lindex $rings 1] - 0.3}]
set edge_top [expr {[lindex $rings end-1] + 0.3}]
foreach {net name terminal edge} $exits {
    set x $exit_x($net)
    set y $line_y($net)
    set ye [expr {$edge eq "top" ? $edge_top : $edge_bottom}]
    via1_pad $x $y x
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ye
    label_on $net metal2 [expr {$x - 0.13}] $ye [expr {$x + 0.13}] [expr {$ye + ($edge eq "top" ? -0.4 : 0.4)}]
}
lassign $ring_y(vss) y1
label_on vss metal1 [expr {$ring_x1 + 0.355}] [expr {$y1 - 0.145}] [expr {$ring_x1 + 1.355}] [expr {$y1 + 0.145}]
lassign $ring_y(vdd) y1 y2
label_on vdd metal1 [expr {$ring_x1 + 0.355}] [expr {$y2 - 0.145}] [expr {$ring_x1 + 1.355}] [expr {$y2 + 0.145}]

select top cell
gds write virma_comparator.gds
quit -noprompt
