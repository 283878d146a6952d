// Real-number model of the VIRMA core's voltage gain against frequency and trim code, with the trim replica's comparator.
`timescale 1ns / 1ps

module virma_model #(
  parameter string PARAMETERS = "virma_model.params"  // written by the fit
) (
  input  logic [4:0] code,
  input  real        target_s,  // replica target conductance (what R_ref sets), siemens
  output logic       cmp        // high: the replica's gm (gb at this code) is above target, as the comparator says
);

  localparam int CODES = 32;
  localparam real PI = 3.14159265358979;

  // Characterised codes, in rising order, and their two-port terms
  int  characterised [CODES];
  real common_gate_s [CODES];    // gb = -Re y21 - ga, MB's share of the forward conductance
  real follower_s [CODES];       // ga = Re y22 + Re y12
  real output_s [CODES];         // g_out = -Re y12, MB's gds
  real capacitance_f [CODES];    // C_out = Im y22 / omega, the 250 fF load included
  real input_s [CODES];          // g_in = Re(y11 - y12 y21 / y22) at low frequency, the match
  int  rows = 0;
  bit  loaded = 0;

  // PARAMETER FILE
  // One comment line, then one row per characterised code:
  // code gb_s ga_s g_out_s c_out_f g_in_s
  function automatic void load();
    int    handle, count, row_code;
    string header;
    real   gb, ga, g_out, c_out, g_in;

    if (loaded) return;
    handle = $fopen(PARAMETERS, "r");
    if (handle == 0) $fatal(1, "virma_model: cannot open %s", PARAMETERS);
    if ($fgets(header, handle) == 0 || header.substr(0, 0) != "#")
      $fatal(1, "virma_model: %s does not start with its comment line", PARAMETERS);

    while (!$feof(handle)) begin
      count = $fscanf(handle, "%d %g %g %g %g %g\n", row_code, gb, ga, g_out, c_out, g_in);
      if (count == -1) break;
      if (count != 6) $fatal(1, "virma_model: %s row %0d is garbled", PARAMETERS, rows + 1);
      if (rows == CODES) $fatal(1, "virma_model: %s has more than %0d rows", PARAMETERS, CODES);
      if (row_code < 0 || row_code >= CODES || (rows > 0 && row_code <= characterised[rows - 1]))
        $fatal(1, "virma_model: %s row %0d has code %0d out of order", PARAMETERS, rows + 1, row_code);
      if (rows > 0 && gb <= common_gate_s[rows - 1])
        $fatal(1, "virma_model: gb in %s does not rise with code at code %0d", PARAMETERS, row_code);
      if (gb <= 0.0 || ga <= 0.0 || c_out <= 0.0 || g_in <= 0.0)
        $fatal(1, "virma_model: %s row %0d has a term that is not positive", PARAMETERS, rows + 1);
      characterised[rows] = row_code;
      common_gate_s[rows] = gb;
      follower_s[rows] = ga;
      output_s[rows] = g_out;
      capacitance_f[rows] = c_out;
      input_s[rows] = g_in;
      rows++;
    end
    $fclose(handle);

    if (rows < 2 || characterised[0] != 0 || characterised[rows - 1] != CODES - 1)
      $fatal(1, "virma_model: %s must cover codes 0 and %0d", PARAMETERS, CODES - 1);
    loaded = 1;
  endfunction

  // INTERPOLATION
  // Linear in code between the characterised codes on either side.
  function automatic int segment(input int at_code);
    if (at_code < 0 || at_code >= CODES) $fatal(1, "virma_model: code %0d outside 0 to %0d", at_code, CODES - 1);
    load();
    for (int index = 0; index < rows - 2; index++)
      if (at_code <= characterised[index + 1]) return index;
    return rows - 2;
  endfunction

  function automatic real weight(input int index, input int at_code);
    return real'(at_code - characterised[index]) / real'(characterised[index + 1] - characterised[index]);
  endfunction

  function automatic real between(input real low, input real high, input real fraction);
    return low + (high - low) * fraction;
  endfunction

  // TWO-PORT TERMS AT A CODE
  // gb is the ideal core's input conductance, the conductance that the replica
  // images. The real input conductance g_in also holds the sink and MB's gds
  // feedback from the output, and stops rising at the top codes, so the match
  // comes from g_in_s and the replica from gb_s.
  function automatic real gb_s(input int at_code);
    int index = segment(at_code);
    return between(common_gate_s[index], common_gate_s[index + 1], weight(index, at_code));
  endfunction

  function automatic real g_in_s(input int at_code);
    int index = segment(at_code);
    return between(input_s[index], input_s[index + 1], weight(index, at_code));
  endfunction

  function automatic real ga_s(input int at_code);
    int index = segment(at_code);
    return between(follower_s[index], follower_s[index + 1], weight(index, at_code));
  endfunction

  function automatic real g_out_s(input int at_code);
    int index = segment(at_code);
    return between(output_s[index], output_s[index + 1], weight(index, at_code));
  endfunction

  function automatic real c_out_f(input int at_code);
    int index = segment(at_code);
    return between(capacitance_f[index], capacitance_f[index + 1], weight(index, at_code));
  endfunction

  // GAIN
  // gain = (ga + gb) / (ga + g_out + j omega C_out), pin to loaded rf_out
  function automatic real gain_at(input int at_code, input real frequency_hz);
    real forward, real_part, imaginary_part;
    forward = ga_s(at_code) + gb_s(at_code);
    real_part = ga_s(at_code) + g_out_s(at_code);
    imaginary_part = 2.0 * PI * frequency_hz * c_out_f(at_code);
    return 20.0 * $log10(forward / $sqrt(real_part * real_part + imaginary_part * imaginary_part));
  endfunction

  function automatic real gain_db(input real frequency_hz);
    if ($isunknown(code)) $fatal(1, "virma_model: gain asked for at an unknown code");
    return gain_at(int'(code), frequency_hz);
  endfunction

  // REPLICA COMPARATOR
  // Evaluated once at time 0 as well, in case code and target_s settle
  // before this block waits on them.
  function automatic logic compare();
    if ($isunknown(code)) return 1'bx;
    return gb_s(int'(code)) > target_s;
  endfunction

  initial begin
    load();
    cmp = compare();
  end

  always @(code, target_s) cmp = compare();

endmodule
