// Sweeps the model for the record: gain at every code, and the search's landing code under R_ref and gb spread.
`timescale 1ns / 1ps

module virma_model_sweeps;

  localparam real FIRST_HZ = 50e6;
  localparam real LAST_HZ = 1e9;
  localparam int STEPS = 40;  // log-spaced frequencies over the band

  logic [4:0] code;
  real        target_s = 0.0;
  logic       cmp;
  real        target;

  virma_model #(.PARAMETERS(`VIRMA_MODEL_PARAMETERS)) model (.code, .gain_lo(1'b0), .target_s, .cmp);

  // SEARCH ON THE MODEL'S REPLICA
  // Same successive approximation as the benches: a trial bit is kept when cmp is low.
  task automatic search(output int searched);
    searched = 0;
    for (int weight = 16; weight >= 1; weight /= 2) begin
      code = 5'(searched + weight);
      #1;
      if (cmp === 1'b0) searched += weight;
      else if (cmp !== 1'b1) $fatal(1, "model_sweeps: cmp unknown at code %0d", searched + weight);
    end
  endtask

  initial begin
    real frequency, gain, least;
    int  landing;

    if (!$value$plusargs("target=%g", target) || !(target > 0.0)) $fatal(1, "model_sweeps: no +target");

    // GAIN AT EVERY CODE
    for (int at = 0; at < 32; at++) begin
      code = 5'(at);
      #1;
      least = 1e9;
      for (int step = 0; step <= STEPS; step++) begin
        frequency = FIRST_HZ * (LAST_HZ / FIRST_HZ) ** (real'(step) / STEPS);
        gain = model.gain_db(frequency);
        if (gain < least) least = gain;
      end
      $display("code %0d gb_ms %.5f g_in_ms %.5f gain_50 %.4f gain_100 %.4f gain_300 %.4f gain_1000 %.4f least %.4f",
               at, 1e3 * model.gb_s(at), 1e3 * model.g_in_s(at), model.gain_db(50e6), model.gain_db(100e6),
               model.gain_db(300e6), model.gain_db(1e9), least);
    end

    // LANDING CODE AGAINST SPREAD
    // R_ref high lowers the target; gb high makes the replica trip early. Both
    // come down to the target that the model's replica sees.
    for (int resistor = -20; resistor <= 20; resistor += 5) begin
      for (int process = -20; process <= 20; process += 5) begin
        target_s = target / ((1.0 + resistor / 100.0) * (1.0 + process / 100.0));
        search(landing);
        $display("landing %0d %0d %0d", resistor, process, landing);
      end
    end
    $finish;
  end

endmodule
