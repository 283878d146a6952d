VIRMA gain setting bench: the trim search in both settings, then gain, S11 and NF at the searched code with gain_lo low and high

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}

.include $ROOT/benches/bench_reference.inc

.include $ROOT/benches/control_pins.inc

* SOURCE AND LOAD
* The source resistor is noiseless and its 290 K noise is added by the post
* script, as in the ac bench.
vsrc src 0 dc 0 ac 1
rsrc src n1 50 noisy=0
ccouple n1 rf_in 1n
cload rf_out 0 250f

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
.include $ROOT/benches/macro_loads.inc

* COMPARATOR START STATE
* The first stage is set to out high (cmp low), the state that keeps a trial bit.
.ic v(xmacro.xcomparator.drain_p)={vdd - 0.7} v(xmacro.xcomparator.drain_n)={vdd - 0.2}

.control
.include $ROOT/benches/well_diodes.control
set wr_vecnames
set wr_singlescale
option sparse

* SEARCH IN BOTH SETTINGS
* gain_lo low first, so that the code used below is the one the high-gain
* setting searches.
foreach setting high low
  strcmp is_low $setting low
  if $is_low = 0
    alter vgain_lo dc = $logic_high
  else
    alter vgain_lo dc = 0
  end
.include $ROOT/benches/trim_search.control
  echo "code_{$setting} = $searched"
  set code_{$setting} = $searched
end
let code_difference = abs($code_high - $code_low)
echo "code_difference = $&code_difference"

* GAIN, S11 AND NF AT THE HIGH-GAIN SETTING'S CODE
let code = $code_high
.include $ROOT/benches/set_code.control
foreach setting high low
  strcmp is_low $setting low
  if $is_low = 0
    alter vgain_lo dc = $logic_high
  else
    alter vgain_lo dc = 0
  end
  ac dec 20 50e6 1e9
  set table = setting_{$setting}.dat
.include $ROOT/benches/port_table.control
  destroy all
  noise v(rf_out) vsrc dec 10 100e6 1e9
  setplot noise1
  wrdata noise_{$setting}.dat inoise_spectrum
  destroy all
end
.endc
.end
