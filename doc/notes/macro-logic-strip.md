# Logic strip for the macro

## Failure

The macro's floorplan puts the logic in a strip above the DAC, 46 um high, so the stock flow was given a die of 120 by 38 um. The platform's power grid then stopped the flow: its metal5 straps need more than the 27 um of core height (PDN-0185).

## Fix

`flow/pdn.tcl` replaces the platform's grid with the cell rails and metal4 straps alone, and names metal4 as the pin layer. The macro's own metal5 straps land on those metal4 straps, and its metal5 routes can pass over the logic. `flow/pins.tcl` puts clk, pd and done on the strip's top edge, which is the macro's, and cmp and the code on its right edge.
