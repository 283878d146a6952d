VIRMA wake bench: power-down release with the search logic in d_cosim, -40 dBm tone at 300 MHz

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}
.include $ROOT/benches/bench_reference.inc

* POWER-DOWN
* pd with a 200 ps edge, released at 100 ns.
vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd_link pd_source pd 1k
vgain_lo gain_lo 0 dc 0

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

* REPLAY DRIVERS
* For the quiet run, vreplay4 to vreplay0 play back the code pins of the toned
* run. ngspice keeps the logic's event states from one run to the next, so a
* second run of the logic itself starts with the wrong code on the pins whose
* bits did not change.
vreplay4 replay4 0 pwl(0 0)
vreplay3 replay3 0 pwl(0 0)
vreplay2 replay2 0 pwl(0 0)
vreplay1 replay1 0 pwl(0 0)
vreplay0 replay0 0 pwl(0 0)
rreplay4 replay4 code4 1e12
rreplay3 replay3 code3 1e12
rreplay2 replay2 code2 1e12
rreplay1 replay1 code1 1e12
rreplay0 replay0 code0 1e12

* TONE
* 2 mV EMF behind 50 ohm is -40 dBm of available power.
vsrc src 0 dc 0 sin(0 2m 300e6) ac 1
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

* QUIET REPLAY
* The same release without the tone, with the code pins played back from the
* toned run, which changes them 1.2 ns after each rising clock edge. The edges
* are taken from vclock's pulse (delay, rise, period), so the replay follows the
* clock. The quiet run's rf_in and rf_out are subtracted from the toned run's, so
* the recharge of rf_in and the bias transients cancel and the gain track holds
* the tone alone.
set half = "$&half"
linearize rf_in rf_out code4 code3 code2 code1 code0
set toned_plot = $curplot
let step = time[1] - time[0]
let clock_pulse = @vclock[pulse]
let period = clock_pulse[6]
let first_edge = clock_pulse[2] + clock_pulse[3] / 2
let cycles = ceil((time[length(time) - 1] - first_edge) / period)
foreach bit 4 3 2 1 0
  let level = v(code$bit)[0]
  set points = ( 0 $&level )
  let cycle = 0
  while cycle < cycles
    let edge = first_edge + period * cycle + 1.2e-9
    let index = floor((edge + period / 2) / step + 0.5)
    if index > length(time) - 1
      let index = length(time) - 1
    end
    let before = edge - 0.1e-9
    let after = edge + 0.1e-9
    set points = ( $points $&before $&level )
    let level = v(code$bit)[index]
    set points = ( $points $&after $&level )
    let cycle = cycle + 1
  end
  alter @vreplay{$bit}[pwl] = [ $points ]
  alter rreplay$bit r=1k
  alter rlink$bit r=1e12
end
alter @vsrc[sin] = [ 0 0 300e6 ]
save rf_in rf_out code4 code3 code2 code1 code0
tran 104.1666667p 1300n 0 104.1666667p
let half = $half
let last = length(time) - 1
let replay_code = 16 * (v(code4)[last] gt half) + 8 * (v(code3)[last] gt half) + 4 * (v(code2)[last] gt half) + 2 * (v(code1)[last] gt half) + (v(code0)[last] gt half)
if replay_code <> $logic_code
  echo "wake: the replay ends at code $&replay_code, the logic at $logic_code"
  quit 1
end
linearize rf_in rf_out
let rf_in = {$toned_plot}.rf_in - v(rf_in)
let rf_out = {$toned_plot}.rf_out - v(rf_out)
wrdata wake.dat rf_in rf_out
destroy all
save all
foreach bit 4 3 2 1 0
  alter rreplay$bit r=1e12
end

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
