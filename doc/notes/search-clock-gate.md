# Clock gate mapped with an inverter on the clock

## Failure

The first pass of the search logic through the stock flow left the clock gate to synthesis, as `assign gated_clock = clk & ~pd`. ABC mapped it to sky130_fd_sc_hd__nor2b_1 with `pd` on A and `clk` on B_N. That cell inverts B_N in its own first stage, so an inverter switched at 50 MHz inside the gate while `pd` was high, which is the case that the design review (Power-down current with the clock running) rules out.

We measured the cost in a copy of the ff_hot powerdown run deck, with the and2b gate of the routed netlist replaced by nor2b_1 on the same pins and the logic on a supply of its own. The logic then drew 191 nA against 16.3 nA with the and2b, and the gated clock rose to 11.6 mV on each clock edge against 0.3 mV. This was a deck edit, not a flow run.

## Fix

The RTL names sky130_fd_sc_hd__and2b_1 for the gate when `SYNTHESIS` is defined (`pd` on A_N, `clk` on B), and keeps the behavioural gate for Verilator and d_cosim, so both views have the same function. The flow marks the gate and the `clk` net dont_touch before floorplanning. The converter that writes the gate netlist for the powerdown bench stops the build unless `clk` drives one pin of an and2 or and2b cell and nothing else.
