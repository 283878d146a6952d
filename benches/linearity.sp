VIRMA linearity bench: two tones at 400 and 410 MHz, -30 dBm each, after the trim search

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}
.include $ROOT/benches/bench_reference.inc

.include $ROOT/benches/control_pins.inc

* TWO-TONE SOURCE
* 20 mV EMF behind 50 ohm is -30 dBm of available power a tone.
vtone1 tone1 0 dc 0 sin(0 20m 400e6)
vtone2 src tone1 dc 0 sin(0 20m 410e6)
rsrc src n1 50 temp=16.85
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

* The tones are off during the search, so its trials run with long steps.
alter @vtone1[sin] = [ 0 0 400e6 ]
alter @vtone2[sin] = [ 0 0 410e6 ]
.include $ROOT/benches/trim_search.control
echo "code = $searched"
alter @vtone1[sin] = [ 0 20m 400e6 ]
alter @vtone2[sin] = [ 0 20m 410e6 ]
let code = $searched
.include $ROOT/benches/set_code.control

* TONES
* 100 ns to settle, then one 10 MHz beat period for the products.
save src rf_out

option method=gear
tran 20p 200n 100n 20p
linearize src rf_out
let src = v(src)
let rf_out = v(rf_out)
wrdata linearity.dat src rf_out
.endc
.end
