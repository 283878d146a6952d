VIRMA macro wake bench: power-down release of the whole macro, -40 dBm tone at 300 MHz

* SUPPLY
vdd vdd 0 {vdd}
.include $ROOT/benches/bench_reference.inc

* POWER-DOWN
* pd with a 200 ps edge, released at 100 ns.
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_source pd 1k

.include $ROOT/benches/clock.inc

* TONE
* 2 mV EMF behind 50 ohm is -40 dBm of available power.
vsrc src 0 dc 0 sin(0 2m 300e6) ac 1
rsrc src n1 50 temp=16.85
ccouple n1 rf_in 1n
cload rf_out 0 250f
cdone done 0 2f

vgain_lo gain_lo 0 dc 0
xmacro vdd 0 rf_in rf_out iref pd clock done gain_lo virma

* WELL LOADS
* The extraction of the whole macro holds the routes between the leaves, so the
* route ports of the loads are tied to ground and only the well junctions remain.
.include $ROOT/spice/virma_loads.spice
xloads vdd 0 xmacro.xanalog.core_out xmacro.xanalog.sar 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 virma_loads

* CODE DRIVERS
* Open during the transients. For the settled gain they hold the logic's code
* through 1 ohm against its output buffers, since the flops cannot be set in an
* operating point.
vcode4 code4_source 0 dc 0
vcode3 code3_source 0 dc 0
vcode2 code2_source 0 dc 0
vcode1 code1_source 0 dc 0
vcode0 code0_source 0 dc 0
rforce4 code4_source xmacro.code4 1e12
rforce3 code3_source xmacro.code3 1e12
rforce2 code2_source xmacro.code2 1e12
rforce1 code1_source xmacro.code1 1e12
rforce0 code0_source xmacro.code0 1e12

* COMPARATOR START STATE
* The first stage is set to out high (cmp low), the state that keeps a trial bit.
.ic v(xmacro.xanalog.xcomparator.drain_p)={vdd - 0.7} v(xmacro.xanalog.xcomparator.drain_n)={vdd - 0.2}

.control
.include $ROOT/benches/well_diodes.control
option sparse

* RELEASE AND SEARCH WITH THE TONE
save vdd rf_in rf_out done xmacro.code4 xmacro.code3 xmacro.code2 xmacro.code1 xmacro.code0
tran 104.1666667p 1300n 0 104.1666667p
let half = v(vdd)[0] / 2
let last = length(time) - 1
let code = 16 * (v(xmacro.code4)[last] gt half) + 8 * (v(xmacro.code3)[last] gt half) + 4 * (v(xmacro.code2)[last] gt half) + 2 * (v(xmacro.code1)[last] gt half) + (v(xmacro.code0)[last] gt half)
let done_time = -1
meas tran done_time when v(done)=$&half rise=1
if done_time < 0
  echo "macro_wake: done never rose"
  quit 1
end
let done_ns = (done_time - 100e-9) * 1e9
echo "code = $&code"
echo "done_ns = $&done_ns"
set code = "$&code"
set done_ns = "$&done_ns"
set half = "$&half"
linearize rf_in rf_out
set toned_plot = $curplot

* QUIET RUN
* The same release without the tone. Its rf_in and rf_out are subtracted from
* the toned run's, so the recharge of rf_in and the bias transients cancel and
* the gain track holds the tone alone. The logic is in transistors here, so the
* run repeats the search, and it must reach the same code at the same time.
alter @vsrc[sin] = [ 0 0 300e6 ]
tran 104.1666667p 1300n 0 104.1666667p
let half = $half
let last = length(time) - 1
let quiet_code = 16 * (v(xmacro.code4)[last] gt half) + 8 * (v(xmacro.code3)[last] gt half) + 4 * (v(xmacro.code2)[last] gt half) + 2 * (v(xmacro.code1)[last] gt half) + (v(xmacro.code0)[last] gt half)
let quiet_done = -1
meas tran quiet_done when v(done)=$&half rise=1
let quiet_done_ns = (quiet_done - 100e-9) * 1e9
if quiet_code <> $code or abs(quiet_done_ns - $done_ns) > 1
  echo "macro_wake: the quiet run ends at code $&quiet_code with done at $&quiet_done_ns ns"
  quit 1
end
linearize rf_in rf_out
let rf_in = {$toned_plot}.rf_in - v(rf_in)
let rf_out = {$toned_plot}.rf_out - v(rf_out)
set wr_vecnames
set wr_singlescale
wrdata wake.dat rf_in rf_out
destroy all

* SETTLED GAIN AT THE LOGIC'S CODE
alter @vpd[pwl] = [ 0 0 ]
let logic_high = $half * 2
set logic_high = "$&logic_high"
let code = $code
.include $ROOT/benches/set_code.control
foreach bit 4 3 2 1 0
  alter rforce$bit r=1
end
save all
ac lin 1 300e6 300e6
set table = wake_final.dat
.include $ROOT/benches/port_table.control
.endc
.end
