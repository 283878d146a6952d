# Real-number model of the core's gain

## Design

`model/virma_model.sv` models the voltage gain from the `rf_in` pin to `rf_out` loaded by 250 fF, v(rf_out)/v(rf_in) as the ac bench measures it, against frequency and trim code. At each characterised code it holds four terms of the loaded core's two-port and the input conductance:

- ga = Re y22 + Re y12, MA's conductance at the output
- g_out = -Re y12, MB's gds, which also feeds the output back to the input
- gb = -Re y21 - ga, MB's share of the forward conductance
- C_out = Im y22 / omega, the 250 fF load, MA's bootstrapped Cgs, junctions and wiring
- g_in = Re(y11 - y12 y21 / y22) as omega goes to 0, the input conductance with only the load on the output

The gain is

    gain = (ga + gb) / (ga + g_out + j omega C_out)

The input `gain_lo` selects one of two sets of these terms, each fitted at the same characterised codes with the pin held low or high. The step lives in ga and C_out, while gb and g_in move by less than 0.05 mS between the settings. The replica comparator always uses the gain_lo low terms, because the setting leaves MB and its bias alone and the search sets the same code in both.

and every term is linear in code between the characterised codes. In the ideal core gb is also the input conductance. In ours the sink resistors and MB's gds feedback move the input conductance 25 % away from gb at code 0, and further where MB runs out of headroom, so the model keeps g_in as a separate term for the match. g_in is not monotonic at the top codes, where MB runs out of headroom, but gb is, and gb is what the replica images. The replica comparator therefore says `cmp` = gb(code) > `target_s`.

Two further terms were tried and left out. The forward conductance lags by about 6 ps (Im y21 of about 150 fF x omega at tt), which is worth 0.01 dB at 1 GHz. Re y22 rises by about 1 % from 50 MHz to 1 GHz. With both left out the equation stays within 0.07 dB of -y21/y22 over the band at every characterised code and corner (`fit_residual_db`).

| port or function | description |
|---|---|
| `code[4:0]` | trim code |
| `target_s` | replica target conductance, siemens |
| `cmp` | high when gb at `code` is above `target_s`; unknown while `code` is unknown |
| `gb_s(at_code)` | gb, interpolated; rises with code, or the parameter file is refused |
| `g_in_s(at_code)` | input conductance with the 250 fF load, interpolated |
| `ga_s`, `g_out_s`, `c_out_f` | the other terms, interpolated |
| `gain_db(frequency_hz)` | gain at the present code |

The parameter file has one comment line and then one row per characterised code, `code gb_s ga_s g_out_s c_out_f g_in_s`, in rising code from 0 to 31. The model stops with `$fatal` on a missing file, a garbled row, codes out of order, a gb that does not rise, or a term that is not positive.

Icarus 13 does not pass a parameter on to a string parameter ("Unable to bind variable"), so the benches give `PARAMETERS` the path as the macro `VIRMA_MODEL_PARAMETERS`, which it takes as a literal.

## Fit

The model bench (`command = "python3 benches/model_fit.py"`) runs one ngspice deck, `benches/model.sp`, on the whole analog macro, so the core is biased and loaded as in the ac bench. The deck:

- runs the transistor trim search of `benches/trim_search.control`;
- at codes 0, 4, 8, 12, 16, 20, 24, 28 and 31, drives each pin in turn through 50 ohm and 1 nF with the other terminated the same way, from 30 MHz to 1.2 GHz at 20 points a decade, and writes the pin voltages and currents;
- at the searched code, measures v(rf_out)/v(rf_in) at 300 MHz with port 2 open.

`benches/model_fit.py` solves the y-matrix from the two drives, takes the conductances as means from 50 MHz to 1 GHz and C_out as the least-squares slope of Im y22, writes `virma_model.params` in the run folder, runs the model in Icarus at the searched code in each setting and prints `gain_error_high_db` and `gain_error_lo_db`, the magnitude of the difference at 300 MHz with `gain_lo` low and high, and `gain_error_db`, the worse of the two, which the row judges. The searched code is interpolated unless it is one of the characterised codes.

## Results

With the gain step drawn, the model bench at tt (extracted core) gives 14.214 dB against 14.231 dB with `gain_lo` low and 9.158 dB against 9.165 dB with it high, so `gain_error_db` is 0.016 dB (`signoff sim signoff/virma.toml model --corner tt --samples 0`). The table below is from before the gain step.

`signoff sim signoff/virma.toml model --corner X --samples 0 --out build/runs/model`, the model against the extracted core with the other leaves as schematics. CPU time is that of the whole `signoff sim`, ngspice taking about 6 s of it.

| corner | code | model (dB) | transistors (dB) | gain_error_db | fit residual (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 13 | 14.321 | 14.333 | 0.012 | 0.047 | 11.5 |
| ss_hot | 14 | 14.044 | 14.071 | 0.027 | 0.061 | 12.8 |
| ss_cold | 9 | 13.932 | 13.950 | 0.018 | 0.055 | 10.8 |
| ff_cold | 12 | 14.453 | 14.459 | 0.005 | 0.035 | 12.7 |
| ff_hot | 18 | 14.545 | 14.556 | 0.011 | 0.039 | 12.3 |

At ff_cold the searched code is characterised, so only the frequency fit is compared there. `make sweeps` records the gain at every code and the search's landing code under R_ref and gb spread in the model sweeps record. At ss_hot the model shows MB leaving saturation above code 24: g_out rises from 1.2 mS at code 20 to 7.3 mS at code 31, g_in falls to 9.8 mS and the least gain to 7.1 dB. The search lands there when R_ref and gb are together about 20 % low (R_ref 20 % low alone, or 10 % low with gb 10 % low).

## Planted fault

`tests/faults/powerdown_clamp_width.patch` types the rf_out clamp of `virma_powerdown` as W=420 (nanometres for micrometres). It moves C_out of the model from 0.568 pF to 0.912 pF at code 8, ss_cold. The model follows the circuit (`gain_error_db` 0.017 dB at ss_cold on the patched copy), so the ac bench's gain row catches it:

| corner | clean gain (dB) | with the fault (dB) |
|---|---|---|
| tt | 12.37 | 10.39 |
| ss_hot | 11.48 | 9.02 |
| ss_cold | 11.32 | 8.82 |
| ff_cold | 13.08 | 11.65 |
| ff_hot | 13.11 | 11.65 |

The clean column is `signoff sim signoff/virma.toml ac --corner X --samples 0`. The fault column is from `signoff run signoff/virma.toml --only faults`, whose planted copy failed the gain row at ss_hot and ss_cold. That run was stopped in its clean pass, which simulates every row of the ac bench with its mismatch samples on one core. The whole fault check runs in every `signoff run`.

## Design failures

**Input conductance taken as Re y11.** The first fit took gb as Re y11, 25.6 mS at code 12 at tt, while the ac bench's input impedance at code 13 is 48.7 ohm (20.5 mS). y11 is the input with the output shorted, and MB's gds (-y12 of about 1 mS) times the forward gain of about 5.3 takes 5.5 mS off the input conductance when the output carries only its load. The fit now takes g_in = Re(y11 - y12 y21 / y22), which gives 20.5 mS at code 13.

**Input conductance not monotonic.** With g_in in place of gb, the model refused the tt parameters because g_in falls from 24.9 mS at code 28 to 24.8 mS at code 31 (and from 23.1 to 20.7 mS above code 24 at ss_cold), where MB's gds rises. The replica does not see that loss, so gb is now MB's share of the forward conductance, which rises at every corner, and g_in stands beside it for the match.
