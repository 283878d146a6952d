// Prints the model's gain and input conductance at one code and frequency.
`timescale 1ns / 1ps

module virma_model_gain;

  logic [4:0] code;
  real        target_s = 0.0;
  logic       cmp;
  int         at_code;
  real        frequency;

  // Icarus 13 cannot pass a parameter on to a string parameter, so the path
  // comes in as a macro, which it takes as a literal.
  virma_model #(.PARAMETERS(`VIRMA_MODEL_PARAMETERS)) model (.code, .target_s, .cmp);

  initial begin
    if (!$value$plusargs("code=%d", at_code)) $fatal(1, "model_gain: no +code");
    if (!$value$plusargs("frequency=%g", frequency)) $fatal(1, "model_gain: no +frequency");
    if (at_code < 0 || at_code > 31) $fatal(1, "model_gain: code %0d outside 0 to 31", at_code);
    code = at_code[4:0];
    #1;
    $display("gain_db = %.6f", model.gain_db(frequency));
    $display("gb_ms = %.6f", 1e3 * model.gb_s(at_code));
    $display("g_in_ms = %.6f", 1e3 * model.g_in_s(at_code));
    $finish;
  end

endmodule
