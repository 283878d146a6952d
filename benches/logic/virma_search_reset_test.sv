`timescale 1ns / 1ps

// One copy of the search with its own pd and clock enable. Every flop starts
// at x, as Icarus leaves it. From the first time pd is high, each output bit
// is sampled every nanosecond and on every change, and a bit counts once if
// it is ever x or z.
module virma_search_reset_copy (
  input logic clock,
  input logic clock_enable,
  input logic pd
);

  logic       gated_clock;
  logic       cmp;
  logic [4:0] code;
  logic       done;
  logic       armed = 1'b0;
  logic [5:0] unknown = '0;
  logic       finished = 1'b0;

  assign gated_clock = clock & clock_enable;

  // COMPARATOR
  // A fixed trip point, decided 3 ns after a code edge.
  assign #3 cmp = code > 5'd13;

  virma_search search (
    .clk  (gated_clock),
    .pd   (pd),
    .cmp  (cmp),
    .code (code),
    .done (done)
  );

  always @(pd) if (pd === 1'b1) armed = 1'b1;

  task automatic sample();
    logic [5:0] outputs = {done, code};
    if (!armed) return;
    for (int index = 0; index < 6; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
        unknown[index] = 1'b1;
        if (index == 5) $display("UNKNOWN at %0t ps in %m: done is %b", $time, outputs[index]);
        else $display("UNKNOWN at %0t ps in %m: code[%0d] is %b", $time, index, outputs[index]);
      end
  endtask

  initial begin
    #0.5;
    forever begin
      sample();
      #1;
    end
  end

  always @(code, done) #0 sample();

  function automatic int unknown_count();
    return $countones(unknown);
  endfunction

endmodule


module virma_search_reset_test;

  localparam real PERIOD_NS = 20.0;

  logic clock;
  logic [3:0] enable;
  logic [3:0] pd;

  virma_search_reset_copy no_clock (.clock(clock), .clock_enable(enable[0]), .pd(pd[0]));
  virma_search_reset_copy running (.clock(clock), .clock_enable(enable[1]), .pd(pd[1]));
  virma_search_reset_copy late_reset (.clock(clock), .clock_enable(enable[2]), .pd(pd[2]));
  virma_search_reset_copy mid_search (.clock(clock), .clock_enable(enable[3]), .pd(pd[3]));

  // CLOCK
  // High from time 0, so the copies with the clock running see a rising edge
  // at the same time as pd.
  initial begin
    clock = 1'b1;
    forever #(PERIOD_NS / 2) clock = ~clock;
  end

  // PD AT POWER-UP, NO CLOCK
  // pd goes from x to high at time 0, as it does while the supply rises. The
  // clock starts after the release, stops in the middle of the search, and pd
  // is asserted and released while it is stopped.
  initial begin
    enable[0] = 1'b0;
    pd[0] = 1'b1;
    #205 pd[0] = 1'b0;
    #100 enable[0] = 1'b1;
    #300 enable[0] = 1'b0;
    #43 pd[0] = 1'b1;
    #50 pd[0] = 1'b0;
    #50 enable[0] = 1'b1;
    #900 no_clock.finished = no_clock.done;
  end

  // PD AT POWER-UP, CLOCK RUNNING
  initial begin
    enable[1] = 1'b1;
    pd[1] = 1'b1;
    #205 pd[1] = 1'b0;
    #800 pd[1] = 1'b1;
    #100 pd[1] = 1'b0;
    #700 running.finished = running.done;
  end

  // PD FIRST ASSERTED WHILE THE CLOCK RUNS
  // pd starts low, so this copy runs from unknown flops until pd rises. Its
  // outputs must still be unknown then, or the flops did not start at x.
  initial begin
    enable[2] = 1'b1;
    pd[2] = 1'b0;
    #302;
    if (!$isunknown({late_reset.code, late_reset.done}))
      $fatal(1, "outputs known before the first reset: code %b done %b", late_reset.code, late_reset.done);
    #1 pd[2] = 1'b1;
    #102 pd[2] = 1'b0;
    #800 late_reset.finished = late_reset.done;
  end

  // PD IN THE MIDDLE OF A SEARCH
  // Asserted during the trial of bit 2 and held, then a 3 ns pulse during bit 0.
  initial begin
    enable[3] = 1'b1;
    pd[3] = 1'b1;
    #105 pd[3] = 1'b0;
    #383 pd[3] = 1'b1;
    #60 pd[3] = 1'b0;
    #545 pd[3] = 1'b1;
    #3 pd[3] = 1'b0;
    #700 mid_search.finished = mid_search.done;
  end

  // RESULT
  // Every copy must have finished its search, or the test did not cover its sequence.
  initial begin
    #2000;
    if (!(no_clock.finished && running.finished && late_reset.finished && mid_search.finished))
      $fatal(1, "a search did not finish: %b %b %b %b", no_clock.finished, running.finished,
             late_reset.finished, mid_search.finished);
    $display("unknown_outputs = %0d", no_clock.unknown_count() + running.unknown_count()
             + late_reset.unknown_count() + mid_search.unknown_count());
    $finish;
  end

endmodule
