`timescale 1ns / 1ps

module virma_search_bench;

  localparam real PERIOD_NS = 20.0;           // 50 MHz
  localparam real COMPARATOR_DELAY_NS = 3.0;  // decision after a code edge
  localparam real SAMPLE_NS = 5.0;            // after each rising edge
  localparam int HOLD_CYCLES = 16;

  logic       clk = 1'b0;
  logic       clock_enable = 1'b0;
  logic       pd;
  logic       cmp;
  logic       model_cmp;
  logic [4:0] code;
  logic       done;
  real        target_s = 0.0;

  int failures = 0;
  int checks = 0;
  int cmp_toggles = 0;
  int wait_cycles;
  int settle_cycles;
  logic [4:0] reset_code;

  virma_search search (
    .clk  (clk),
    .pd   (pd),
    .cmp  (cmp),
    .code (code),
    .done (done)
  );

  virma_model #(.PARAMETERS("tests/cases/search_gb_law.params")) model (
    .code     (code),
    .gain_lo  (1'b0),
    .target_s (target_s),
    .cmp      (model_cmp)
  );

  // COMPARATOR DELAY
  assign #(COMPARATOR_DELAY_NS) cmp = model_cmp;

  always @(cmp) cmp_toggles++;

  // CLOCK
  // A stopped clock rests low.
  initial forever begin
    #(PERIOD_NS / 2);
    clk = clock_enable ? ~clk : 1'b0;
  end

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic int expected_code(input real target);
    int result = 0;
    for (int c = 0; c < 32; c++)
      if (model.gb_s(c) <= target) result = c;
    return result;
  endfunction

  function automatic logic [4:0] trial_code(input logic [4:0] final_code, input int bit_number);
    logic [4:0] above = final_code & ~((5'd1 << (bit_number + 1)) - 5'd1);
    return above | (5'd1 << bit_number);
  endfunction

  function automatic string state_text();
    return $sformatf("code %0d done %b", code, done);
  endfunction

  // PHASES OF A SEARCH
  task automatic release_at_low_phase();
    if (clock_enable) @(negedge clk);
    #(PERIOD_NS / 4) pd = 1'b0;
  endtask

  task automatic release_at_high_phase();
    @(posedge clk);
    #(PERIOD_NS / 4) pd = 1'b0;
  endtask

  task automatic assert_pd(input string label, input int cycles_held);
    bit held = 1'b1;
    string note = "";

    pd = 1'b1;
    #1;
    check(code === reset_code && done === 1'b0,
          $sformatf("%s: pd asserted, %s instead of the reset code with done low", label, state_text()));
    repeat (cycles_held) begin
      #(PERIOD_NS);
      if (held && !(code === reset_code && done === 1'b0)) begin
        held = 1'b0;
        note = state_text();
      end
    end
    if (cycles_held > 0)
      check(held, $sformatf("%s: %s while pd is high", label, note));
  endtask

  // Follows the search edge by edge from the release of pd. first_trial is the
  // rising clock edge after the release that sets bit 4; a stop_after edge
  // ends the follow early for a pd pulse in the middle of the search.
  task automatic follow_search(input string label, input real target, input int first_trial,
                               input int stop_after);
    logic [4:0] final_code = 5'(expected_code(target));
    int last_edge = first_trial + 5 * settle_cycles;
    int edges = (stop_after > 0) ? stop_after : last_edge;
    bit phase_ok [0:5];
    bit phase_seen [0:5];
    string phase_note [0:5];
    logic [4:0] expected;
    int phase;

    for (int index = 0; index < 6; index++) begin
      phase_ok[index] = 1'b1;
      phase_seen[index] = 1'b0;
    end

    #1;
    phase_seen[0] = 1'b1;
    if (!(code === reset_code && done === 1'b0)) begin
      phase_ok[0] = 1'b0;
      phase_note[0] = $sformatf("%s at the release", state_text());
    end

    for (int edge_number = 1; edge_number <= edges; edge_number++) begin
      @(posedge clk);
      #(SAMPLE_NS);
      if (edge_number == last_edge) break;
      if (edge_number < first_trial) begin
        phase = 0;
        expected = reset_code;
      end else begin
        phase = 1 + (edge_number - first_trial) / settle_cycles;
        expected = trial_code(final_code, 5 - phase);
      end
      phase_seen[phase] = 1'b1;
      if (phase_ok[phase] && !(code === expected && done === 1'b0)) begin
        phase_ok[phase] = 1'b0;
        phase_note[phase] = $sformatf("%s after edge %0d, expected code %0d done 0",
                                      state_text(), edge_number, expected);
      end
    end

    if (phase_seen[0])
      check(phase_ok[0], $sformatf("%s: reset code through the synchroniser and %0d wait cycles: %s",
                                   label, wait_cycles, phase_note[0]));
    for (int bit_number = 4; bit_number >= 0; bit_number--)
      if (phase_seen[5 - bit_number])
        check(phase_ok[5 - bit_number],
              $sformatf("%s: trial of bit %0d held %0d cycles: %s",
                        label, bit_number, settle_cycles, phase_note[5 - bit_number]));
    if (stop_after > 0) return;

    check(code === final_code,
          $sformatf("%s: final code %0d, expected %0d", label, code, final_code));
    check(done === 1'b1,
          $sformatf("%s: done %b after bit 0 (edge %0d)", label, done, last_edge));
  endtask

  // The target swings across gb at the held code every cycle, so cmp toggles.
  task automatic hold_with_toggling_cmp(input string label);
    logic [4:0] held_code = code;
    real gb = model.gb_s(held_code);
    int toggles_before = cmp_toggles;
    bit held = 1'b1;
    string note = "";

    for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      target_s = (cycle % 2 == 0) ? 0.5 * gb : 2.0 * gb;
      @(posedge clk);
      #(SAMPLE_NS);
      if (held && !(code === held_code && done === 1'b1)) begin
        held = 1'b0;
        note = $sformatf("%s after %0d cycles", state_text(), cycle + 1);
      end
    end
    check(held, $sformatf("%s: code %0d and done held until pd: %s", label, held_code, note));
    check(cmp_toggles - toggles_before >= HOLD_CYCLES - 1,
          $sformatf("%s: cmp toggled %0d times while the code was held", label, cmp_toggles - toggles_before));
  endtask

  task automatic full_search(input string label, input real target);
    target_s = target;
    release_at_low_phase();
    follow_search(label, target, 2 + wait_cycles, 0);
    hold_with_toggling_cmp(label);
    assert_pd(label, 2);
  endtask

  // SEQUENCE
  initial begin
    real target;
    bit rising;
    logic [4:0] stopped_code;

    // pd is high while the supply rises, with no clock
    pd = 1'b1;
    wait_cycles = search.WAIT_CYCLES;
    settle_cycles = search.SETTLE_CYCLES;
    reset_code = search.RESET_CODE;
    $display("search parameters: WAIT_CYCLES %0d, SETTLE_CYCLES %0d, RESET_CODE %0d", wait_cycles, settle_cycles, reset_code);
    #1;
    check(code === reset_code && done === 1'b0,
          $sformatf("power-up with pd high and no clock: %s", state_text()));

    rising = 1'b1;
    for (int c = 0; c < 31; c++)
      if (!(model.gb_s(c + 1) > model.gb_s(c))) rising = 1'b0;
    check(rising, "gb of the model rises with the code");

    clock_enable = 1'b1;
    assert_pd("clock started with pd high", 4);

    // TRIP POINTS
    // One target below gb(0), one between each pair of codes, one above gb(31).
    full_search("below gb(0)", 0.9 * model.gb_s(0));
    for (int c = 0; c < 31; c++) begin
      target = 0.5 * (model.gb_s(c) + model.gb_s(c + 1));
      check(expected_code(target) == c, $sformatf("expected code %0d for a trip between codes %0d and %0d",
                                                  expected_code(target), c, c + 1));
      full_search($sformatf("trip between %0d and %0d", c, c + 1), target);
    end
    full_search("above gb(31)", 1.1 * model.gb_s(31));

    // PD IN THE MIDDLE OF A SEARCH
    target_s = 0.5 * (model.gb_s(25) + model.gb_s(26));
    release_at_low_phase();
    follow_search("pd in the synchroniser", target_s, 2 + wait_cycles, 1);
    assert_pd("pd in the synchroniser", 3);
    full_search("search after pd in the synchroniser", 0.5 * (model.gb_s(4) + model.gb_s(5)));

    target_s = 0.5 * (model.gb_s(25) + model.gb_s(26));
    release_at_low_phase();
    follow_search("pd in the wait", target_s, 2 + wait_cycles, wait_cycles);
    assert_pd("pd in the wait", 3);
    full_search("search after pd in the wait", 0.5 * (model.gb_s(17) + model.gb_s(18)));

    target_s = 0.5 * (model.gb_s(25) + model.gb_s(26));
    release_at_low_phase();
    follow_search("pd at bit 2", target_s, 2 + wait_cycles, 2 + wait_cycles + 2 * settle_cycles + 1);
    assert_pd("pd at bit 2", 3);
    full_search("search after pd at bit 2", 0.5 * (model.gb_s(6) + model.gb_s(7)));

    // A 3 ns pulse in the low phase of the clock during bit 0.
    target_s = 0.5 * (model.gb_s(21) + model.gb_s(22));
    release_at_low_phase();
    follow_search("short pd at bit 0", target_s, 2 + wait_cycles, 2 + wait_cycles + 4 * settle_cycles + 1);
    @(negedge clk);
    assert_pd("short pd at bit 0", 0);
    #2;
    target_s = 0.5 * (model.gb_s(8) + model.gb_s(9));
    pd = 1'b0;
    follow_search("search after a short pd", target_s, 2 + wait_cycles, 0);
    hold_with_toggling_cmp("search after a short pd");
    assert_pd("search after a short pd", 2);

    // PD WITH THE CLOCK STOPPED
    // The clock stops during bit 3, pd is asserted and released, and the clock
    // restarts only after the release.
    target_s = 0.5 * (model.gb_s(13) + model.gb_s(14));
    release_at_low_phase();
    follow_search("clock stopped at bit 3", target_s, 2 + wait_cycles, 2 + wait_cycles + settle_cycles + 1);
    clock_enable = 1'b0;
    @(negedge clk);
    stopped_code = code;
    #(10 * PERIOD_NS);
    check(code === stopped_code && done === 1'b0,
          $sformatf("clock stopped at bit 3: %s, expected code %0d held", state_text(), stopped_code));
    assert_pd("pd with the clock stopped", 4);
    target_s = 0.5 * (model.gb_s(29) + model.gb_s(30));
    release_at_low_phase();
    #(10 * PERIOD_NS);
    check(code === reset_code && done === 1'b0,
          $sformatf("release with the clock stopped: %s", state_text()));
    clock_enable = 1'b1;
    follow_search("clock restarted after the release", target_s, 2 + wait_cycles, 0);

    // The clock stops after done, then pd is asserted and released with the clock running.
    clock_enable = 1'b0;
    @(negedge clk);
    #(5 * PERIOD_NS);
    check(code === 5'(expected_code(target_s)) && done === 1'b1,
          $sformatf("clock stopped after done: %s, expected code %0d", state_text(), expected_code(target_s)));
    assert_pd("pd after done with the clock stopped", 3);
    clock_enable = 1'b1;
    full_search("search after pd with the clock stopped", 0.5 * (model.gb_s(2) + model.gb_s(3)));

    // RELEASE IN THE HIGH PHASE
    // The gated clock rises with the release, and that edge fills the
    // synchroniser's first flop.
    target_s = 0.5 * (model.gb_s(11) + model.gb_s(12));
    release_at_high_phase();
    follow_search("release in the high phase", target_s, 1 + wait_cycles, 0);
    hold_with_toggling_cmp("release in the high phase");
    assert_pd("release in the high phase", 2);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "the sequence did not end within 1 ms");
  end

endmodule
