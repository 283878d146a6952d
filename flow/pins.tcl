set_io_pin_constraint -pin_names {clk pd done} -region top:*
set_io_pin_constraint -pin_names {cmp code[4] code[3] code[2] code[1] code[0]} -region right:*
