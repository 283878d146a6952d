VIRMA wake bench: power-down release with the search logic in d_cosim, -40 dBm tone at 300 MHz

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}
.include $ROOT/benches/bench_reference.inc

* POWER-DOWN
* pd with a 200 ps edge, released at 100 ns.
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd_link pd_source pd 1k

.include $ROOT/benches/search_logic.inc

* SETTLED-RUN DRIVERS
* For the settled runs after the transient, the logic's links are opened and
* vcode4 to vcode0 drive the pins instead.
vcode4 code4_source 0 dc 0
vcode3 code3_source 0 dc 0
vcode2 code2_source 0 dc 0
vcode1 code1_source 0 dc 0
vcode0 code0_source 0 dc 0
rforce4 code4_source code4 1e12
rforce3 code3_source code3 1e12
rforce2 code2_source code2 1e12
rforce1 code1_source code1 1e12
rforce0 code0_source code0 1e12
rforce_pd pd 0 1e12

* TONE
* 2 mV EMF behind 50 ohm is -40 dBm of available power.
vsrc src 0 dc 0 sin(0 2m 300e6) ac 1
rsrc src n1 50 temp=16.85
ccouple n1 rf_in 1n
cload rf_out 0 250f

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 virma_analog
.include $ROOT/benches/macro_loads.inc

* COMPARATOR START STATE
* The first stage is set to out high (cmp low), the state that keeps a trial bit.
.ic v(xmacro.xcomparator.drain_p)={vdd - 0.7} v(xmacro.xcomparator.drain_n)={vdd - 0.2}

.control
.include $ROOT/benches/well_diodes.control
set wr_vecnames
set wr_singlescale
option sparse

* RELEASE AND SEARCH IN TRANSIENT
* 1.2 us after the release, so a drift slower than the search shows in the record.
save rf_in rf_out done code4 code3 code2 code1 code0 iref vdd i(vdd)
save xmacro.vmaster xmacro.vbn xmacro.vbp xmacro.vgb xmacro.vga xmacro.xcore.gb xmacro.xcore.ga
tran 104.1666667p 1300n 0 104.1666667p
let half = v(vdd)[0] / 2
let last = length(time) - 1
let logic_code = 16 * (v(code4)[last] gt half) + 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
let done_time = -1
meas tran done_time when v(done)=$&half rise=1
if done_time < 0
  echo "wake: done never rose"
  quit 1
end
let done_ns = (done_time - 100e-9) * 1e9
meas tran supply_current avg i(vdd) from=1100n to=1300n
let power_mw = -supply_current * v(vdd)[0] * 1e3
let done_end = done_time + 20e-9
meas tran rf_in_at_done avg v(rf_in) from=$&done_time to=$&done_end
meas tran iref_v find v(iref) at=1300n
echo "code = $&logic_code"
echo "done_ns = $&done_ns"
echo "power_mw = $&power_mw"
echo "rf_in_at_done_v = $&rf_in_at_done"
echo "iref_v = $&iref_v"
set logic_code = "$&logic_code"

* CODE PINS FOR THE DATASHEET PLOT
wrdata wake_code.dat done code4 code3 code2 code1 code0

* BIAS SETTLING
* Time after the release at which each bias node last left a band of 10 mV
* around its value at the end of the record (gate_gb and gate_ga are MB's and
* MA's gates behind Rg and Ra).
wrdata wake_bias.dat xmacro.vmaster xmacro.vbn xmacro.vbp xmacro.vgb xmacro.vga xmacro.xcore.gb xmacro.xcore.ga rf_in
foreach node vmaster vbn vgb vga
  let trace = v(xmacro.$node)
  let outside = abs(trace - trace[last]) gt 10e-3
  let settled_ns = (vecmax(time * outside) - 100e-9) * 1e9
  echo "{$node}_settle_ns = $&settled_ns"
end
foreach node gb ga
  let trace = v(xmacro.xcore.$node)
  let outside = abs(trace - trace[last]) gt 10e-3
  let settled_ns = (vecmax(time * outside) - 100e-9) * 1e9
  echo "gate_{$node}_settle_ns = $&settled_ns"
end
let trace = v(rf_in)
let outside = abs(trace - trace[last]) gt 10e-3
let settled_ns = (vecmax(time * outside) - 100e-9) * 1e9
echo "rf_in_settle_ns = $&settled_ns"

linearize rf_in rf_out
let rf_in = v(rf_in)
let rf_out = v(rf_out)
wrdata wake.dat rf_in rf_out
destroy all
save all

* SETTLED GAIN AT THE LOGIC'S CODE
alter rlink4 r=1e12
alter rlink3 r=1e12
alter rlink2 r=1e12
alter rlink1 r=1e12
alter rlink0 r=1e12
alter rforce4 r=1k
alter rforce3 r=1k
alter rforce2 r=1k
alter rforce1 r=1k
alter rforce0 r=1k
alter rpd_link r=1e12
alter rforce_pd r=1k
op
let logic_high = v(vdd)
set logic_high = "$&logic_high"
let code = $logic_code
.include $ROOT/benches/set_code.control
ac lin 1 300e6 300e6
set table = wake_final.dat
.include $ROOT/benches/port_table.control
destroy all

* SETTLED SEARCH IN THE SAME CIRCUIT
.include $ROOT/benches/trim_search.control
let code_difference = abs($logic_code - $searched)
echo "searched_code = $searched"
echo "code_difference = $&code_difference"
.endc
.end
