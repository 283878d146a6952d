VIRMA sensor bench: DAC step at the comparator, settling of an 8-code step, comparator hysteresis

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}

.include $ROOT/benches/bench_reference.inc

* CODE FROM ONE SWEPT LEVEL
* vsweep carries the code as a number: swept by .dc for the operating points and
* stepped by its PWL in transient, with the logic's 200 ps edge.
vpd pd 0 dc 0
vsweep sweep 0 pwl(0 0 20n 0 20.2n 0)
bcode4 code4_source 0 v = {vdd} * floor((v(sweep) + 0.5) / 16)
bcode3 code3_source 0 v = {vdd} * (floor((v(sweep) + 0.5) / 8) - 2 * floor((v(sweep) + 0.5) / 16))
bcode2 code2_source 0 v = {vdd} * (floor((v(sweep) + 0.5) / 4) - 2 * floor((v(sweep) + 0.5) / 8))
bcode1 code1_source 0 v = {vdd} * (floor((v(sweep) + 0.5) / 2) - 2 * floor((v(sweep) + 0.5) / 4))
bcode0 code0_source 0 v = {vdd} * (floor(v(sweep) + 0.5) - 2 * floor((v(sweep) + 0.5) / 2))
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
ccmp cmp 0 2f

* LNA PORTS
rsrc src rf_in_ac 50 temp=16.85
vsrc src 0 dc 0
ccouple rf_in_ac rf_in 1n
cload rf_out 0 250f

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 virma_analog

* COMPARATOR UNDER A SLOW RAMP
* Driven through the sense nodes' own impedance and loaded by the kit inverter.
ibias vdd vbc_test {iref / 2}
xbias vbc_test vbc_test 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
vcm common 0 dc 1.2
vramp ramp common pwl(0 -15m 200n -15m 3.2u 15m 6.2u -15m)
rinp ramp inp 20k
rinn common inn 20k
xcomparator_test vdd 0 inp inn vbc_test out_test virma_comparator
xinverter_test out_test 0 0 vdd vdd out_next sky130_fd_sc_hd__inv_2

.control
.include $ROOT/benches/well_diodes.control
option sparse

* STEP AT THE TRIP POINT
dc vsweep 0 31 1
let difference = v(xmacro.sense_n) - v(xmacro.sense_p)
let common_mode = (v(xmacro.sense_n) + v(xmacro.sense_p)) / 2
let below = difference[0,30]
let above = difference[1,31]
let crossing = (below ge 0) * (above lt 0)
if vecmax(crossing) < 1
  echo "sensor: the comparator input does not change sign over the codes"
  quit 1
end
let codes = vector(31)
let trip = vecmax(codes * crossing)
let next = trip + 1
set trip = "$&trip"
set next = "$&next"
let step = difference[$trip] - difference[$next]
let step_mv = step * 1e3
let trip_common_mode = (common_mode[$trip] + common_mode[$next]) / 2
echo "trip_code = $trip"
echo "step_mv = $&step_mv"
echo "common_mode_v = $&trip_common_mode"
set step = "$&step"
set cm = "$&trip_common_mode"

* EIGHT-CODE STEP ACROSS THE TRIP
let from = trip - 4
let to = trip + 4
if from < 0
  let from = 0
end
if to > 31
  let to = 31
end
set from = "$&from"
set to = "$&to"
let final = difference[$to]
set final = "$&final"
alter @vsweep[pwl] = [ 0 $from 20n $from 20.2n $to ]
tran 1n 300n
let settled = abs(v(xmacro.sense_n) - v(xmacro.sense_p) - $final) lt $step / 4
let late = time * (1 - settled)
let settle_ns = (vecmax(late) - 20.1e-9) * 1e9
if settle_ns < 0
  let settle_ns = 0
end
echo "settle_ns = $&settle_ns"
destroy

* HYSTERESIS FROM A SLOW RAMP UP AND DOWN
* 10 mV/us, so the comparator delay widens the reading by well under 1 mV.
alter vcm dc = $cm
tran 2n 6.2u
let half = v(vdd)[0] / 2
meas tran rise_time when v(out_test)=$&half rise=1
meas tran fall_time when v(out_test)=$&half fall=1
let input = v(inp) - v(inn)
meas tran trip_up find input at=$&rise_time
meas tran trip_down find input at=$&fall_time
let hysteresis = (trip_up - trip_down) * 1e3
echo "hysteresis_mv = $&hysteresis"
let ratio = hysteresis / ($step * 1e3)
echo "hysteresis_ratio = $&ratio"
.endc
.end
