// Single-vector wrapper of the search logic for d_cosim, whose generator reorders ports.
`timescale 1ns / 1ps

module virma_search_cosim (
  input  logic [2:0] inputs,   // {clk, pd, cmp}
  output logic [5:0] outputs   // {done, code[4:0]}
);

  virma_search search (
    .clk  (inputs[2]),
    .pd   (inputs[1]),
    .cmp  (inputs[0]),
    .code (outputs[4:0]),
    .done (outputs[5])
  );

endmodule
