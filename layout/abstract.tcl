# PINS
# Name, LEF direction and use. Each pin's label in the top cell becomes its port.
set pins {
    vdd     inout  power
    vss     inout  ground
    rf_in   input  analog
    rf_out  output analog
    iref    input  analog
    pd      input  signal
    gain_lo input  signal
    clk     input  clock
    done    output signal
}

gds read ../virma.gds
load virma

# A kit device's boundary layer in the GDS sets a fixed box that is not the
# macro's outline, so the box is cleared and the size follows the drawing.
property FIXED_BBOX ""
select top cell

# PORTS
# Labels that were ports when Magic wrote the GDS come back as ports. findlabel
# leaves the box where it was when no label matches, and port make only warns
# when the box holds no single label, so every pin is checked.
foreach {pin class use} $pins {
    box values 0 0 0 0
    findlabel $pin
    if {[port index] eq ""} {port make}
    if {[port index] eq ""} {error "pin $pin has no label of its own"}
    port class $class
    port use $use
}

# ABSTRACT
# Pins on their labels' metal. -hide obstructs each layer over the bounding box
# of that layer's own shapes, less the pins and a spacing around each, so a
# layer stays open where the layout has none of it (datasheet, "Layout and pin
# map").
lef write virma.lef -hide
quit -noprompt
