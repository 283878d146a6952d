# GRID
# Shapes and cells are drawn only while drawing is 1. A leaf clears it for a
# dry run of a row, which records the row's terminals and draws nothing.
set grid 0.005
set drawing 1

proc snapped {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# SHAPES
proc rect {layer x1 y1 x2 y2} {
    if {!$::drawing} return
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# square of a layer centred on a point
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

# via1 on a point of a device's metal1, long along the wire it lands on
proc via1_pad {x y {along y}} {
    square via1 $x $y 0.26
    if {$along eq "y"} {set dx 0.13; set dy 0.16} else {set dx 0.16; set dy 0.13}
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

# CHANNELS
# Rows record their terminals in the global list terminals, and a net's metal3
# track takes the width that the script's dictionary wide gives, 0.5 um elsewhere.
proc terminal {net side x y} {
    global terminals
    lappend terminals [list $net $side $x $y]
}

proc channel_nets {side} {
    global terminals
    set nets {}
    foreach t $terminals {
        lassign $t net where
        if {$where eq $side && [lsearch $nets $net] < 0} {lappend nets $net}
    }
    return $nets
}

proc track_width {net} {
    global wide
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return 0.5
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
    set xm [snapped [expr {($x1 + $x2) / 2.0}]]
    set ym [snapped [expr {($y1 + $y2) / 2.0}]]
    box values ${xm}um ${ym}um ${xm}um ${ym}um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
}

# stack from a ring's local interconnect up to metal2, on the ring's top side
proc ring_tap {net x y} {
    square mcon $x $y 0.17
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
    via1_pad $x $y
    terminal $net top $x $y
}
