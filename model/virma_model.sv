// Real-number model of the VIRMA core's voltage gain against frequency, trim code and gain setting, with the trim replica's comparator.
`timescale 1ns / 1ps

module virma_model #(
  parameter string PARAMETERS = "virma_model.params"  // written by the fit
) (
  input  logic [4:0] code,
  input  logic       gain_lo,   // high: the lower-gain setting
  input  real        target_s,  // replica target conductance (what R_ref sets), siemens
  output logic       cmp        // high: the replica's gm (gb at this code) is above target, as the comparator says
);

  localparam int CODES = 32;
  localparam int SETTINGS = 2;  // gain_lo low, then high
  localparam real PI = 3.14159265358979;

  // Characterised codes of each setting, in rising order, and their two-port terms
  int  characterised [SETTINGS][CODES];
  real common_gate_s [SETTINGS][CODES];    // gb = -Re y21 - ga, MB's share of the forward conductance
  real follower_s [SETTINGS][CODES];       // ga = Re y22 + Re y12
  real output_s [SETTINGS][CODES];         // g_out = -Re y12, MB's gds
  real capacitance_f [SETTINGS][CODES];    // C_out = Im y22 / omega, the 250 fF load included
  real input_s [SETTINGS][CODES];          // g_in = Re(y11 - y12 y21 / y22) at low frequency, the match
  int  rows [SETTINGS] = '{0, 0};
  bit  loaded = 0;

  // PARAMETER FILE
  // One comment line, then one row per characterised code and setting, the
  // gain_lo low rows first:
  // gain_lo code gb_s ga_s g_out_s c_out_f g_in_s
  function automatic void load();
    int    handle, count, setting, row_code, row;
    string header;
    real   gb, ga, g_out, c_out, g_in;

    if (loaded) return;
    handle = $fopen(PARAMETERS, "r");
    if (handle == 0) $fatal(1, "virma_model: cannot open %s", PARAMETERS);
    if ($fgets(header, handle) == 0 || header.substr(0, 0) != "#")
      $fatal(1, "virma_model: %s does not start with its comment line", PARAMETERS);

    while (!$feof(handle)) begin
      count = $fscanf(handle, "%d %d %g %g %g %g %g\n", setting, row_code, gb, ga, g_out, c_out, g_in);
      if (count == -1) break;
      if (count != 7) $fatal(1, "virma_model: %s row %0d is garbled", PARAMETERS, rows[0] + rows[1] + 1);
      if (setting < 0 || setting >= SETTINGS || (setting == 0 && rows[1] > 0))
        $fatal(1, "virma_model: %s has gain_lo %0d out of order at code %0d", PARAMETERS, setting, row_code);
      row = rows[setting];
      if (row == CODES) $fatal(1, "virma_model: %s has more than %0d rows at gain_lo %0d", PARAMETERS, CODES, setting);
      if (row_code < 0 || row_code >= CODES || (row > 0 && row_code <= characterised[setting][row - 1]))
        $fatal(1, "virma_model: %s has code %0d out of order at gain_lo %0d", PARAMETERS, row_code, setting);
      if (row > 0 && gb <= common_gate_s[setting][row - 1])
        $fatal(1, "virma_model: gb in %s does not rise with code at code %0d, gain_lo %0d", PARAMETERS, row_code, setting);
      if (gb <= 0.0 || ga <= 0.0 || c_out <= 0.0 || g_in <= 0.0)
        $fatal(1, "virma_model: %s has a term that is not positive at code %0d, gain_lo %0d", PARAMETERS, row_code, setting);
      characterised[setting][row] = row_code;
      common_gate_s[setting][row] = gb;
      follower_s[setting][row] = ga;
      output_s[setting][row] = g_out;
      capacitance_f[setting][row] = c_out;
      input_s[setting][row] = g_in;
      rows[setting]++;
    end
    $fclose(handle);

    for (int each = 0; each < SETTINGS; each++)
      if (rows[each] < 2 || characterised[each][0] != 0 || characterised[each][rows[each] - 1] != CODES - 1)
        $fatal(1, "virma_model: %s must cover codes 0 and %0d at gain_lo %0d", PARAMETERS, CODES - 1, each);
    loaded = 1;
  endfunction

  // INTERPOLATION
  // Linear in code between the characterised codes on either side.
  function automatic int segment(input int setting, input int at_code);
    if (at_code < 0 || at_code >= CODES) $fatal(1, "virma_model: code %0d outside 0 to %0d", at_code, CODES - 1);
    load();
    for (int index = 0; index < rows[setting] - 2; index++)
      if (at_code <= characterised[setting][index + 1]) return index;
    return rows[setting] - 2;
  endfunction

  function automatic real weight(input int setting, input int index, input int at_code);
    return real'(at_code - characterised[setting][index])
         / real'(characterised[setting][index + 1] - characterised[setting][index]);
  endfunction

  function automatic real between(input real low, input real high, input real fraction);
    return low + (high - low) * fraction;
  endfunction

  // TWO-PORT TERMS AT A CODE
  // gb is the ideal core's input conductance, the conductance that the replica
  // images. The real input conductance g_in also holds the sink and MB's gds
  // feedback from the output, and stops rising at the top codes, so the match
  // comes from g_in_s and the replica from gb_s. The replica sees the gain_lo
  // low terms, because the setting leaves MB and its bias alone.
  function automatic real gb_s(input int at_code, input int setting = 0);
    int index = segment(setting, at_code);
    return between(common_gate_s[setting][index], common_gate_s[setting][index + 1], weight(setting, index, at_code));
  endfunction

  function automatic real g_in_s(input int at_code, input int setting = 0);
    int index = segment(setting, at_code);
    return between(input_s[setting][index], input_s[setting][index + 1], weight(setting, index, at_code));
  endfunction

  function automatic real ga_s(input int at_code, input int setting = 0);
    int index = segment(setting, at_code);
    return between(follower_s[setting][index], follower_s[setting][index + 1], weight(setting, index, at_code));
  endfunction

  function automatic real g_out_s(input int at_code, input int setting = 0);
    int index = segment(setting, at_code);
    return between(output_s[setting][index], output_s[setting][index + 1], weight(setting, index, at_code));
  endfunction

  function automatic real c_out_f(input int at_code, input int setting = 0);
    int index = segment(setting, at_code);
    return between(capacitance_f[setting][index], capacitance_f[setting][index + 1], weight(setting, index, at_code));
  endfunction

  // GAIN
  // gain = (ga + gb) / (ga + g_out + j omega C_out), pin to loaded rf_out
  function automatic real gain_at(input int at_code, input int setting, input real frequency_hz);
    real forward, real_part, imaginary_part;
    forward = ga_s(at_code, setting) + gb_s(at_code, setting);
    real_part = ga_s(at_code, setting) + g_out_s(at_code, setting);
    imaginary_part = 2.0 * PI * frequency_hz * c_out_f(at_code, setting);
    return 20.0 * $log10(forward / $sqrt(real_part * real_part + imaginary_part * imaginary_part));
  endfunction

  function automatic real gain_db(input real frequency_hz);
    if ($isunknown(code)) $fatal(1, "virma_model: gain asked for at an unknown code");
    if ($isunknown(gain_lo)) $fatal(1, "virma_model: gain asked for at an unknown gain setting");
    return gain_at(int'(code), int'(gain_lo), frequency_hz);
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
