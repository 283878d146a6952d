// Prints the model's gain and input conductance at one code, gain setting and frequency.
`timescale 1ns / 1ps

module virma_model_gain;

  logic [4:0] code;
  logic       gain_lo;
  real        target_s = 0.0;
  logic       cmp;
  int         at_code;
  int         setting;
  real        frequency;

  // Icarus 13 cannot pass a parameter on to a string parameter, so the path
  // comes in as a macro, which it takes as a literal.
  virma_model #(.PARAMETERS(`VIRMA_MODEL_PARAMETERS)) model (.code, .gain_lo, .target_s, .cmp);

  initial begin
    if (!$value$plusargs("code=%d", at_code)) $fatal(1, "model_gain: no +code");
    if (!$value$plusargs("frequency=%g", frequency)) $fatal(1, "model_gain: no +frequency");
    if (!$value$plusargs("gain_lo=%d", setting)) $fatal(1, "model_gain: no +gain_lo");
    if (at_code < 0 || at_code > 31) $fatal(1, "model_gain: code %0d outside 0 to 31", at_code);
    if (setting < 0 || setting > 1) $fatal(1, "model_gain: gain_lo %0d is not 0 or 1", setting);
    code = at_code[4:0];
    gain_lo = setting[0];
    #1;
    $display("gain_db = %.6f", model.gain_db(frequency));
    $display("gb_ms = %.6f", 1e3 * model.gb_s(at_code, setting));
    $display("g_in_ms = %.6f", 1e3 * model.g_in_s(at_code, setting));
    $finish;
  end

endmodule
