VIRMA sensor bench: DAC step at the comparator, settling of an 8-code step, comparator hysteresis and delay, decision margin

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}

.include $ROOT/benches/bench_reference.inc

* CODE FROM ONE SWEPT LEVEL
* vsweep carries the code as a number: swept by .dc for the operating points and
* stepped by its PWL in transient, with the logic's 200 ps edge.
vpd pd 0 dc 0
vgain_lo gain_lo 0 dc 0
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

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
.include $ROOT/benches/macro_loads.inc

* COMPARATOR UNDER TEST
* A copy of the macro's comparator at the trip point's common mode, driven
* symmetrically through the sense nodes' own load resistance and loaded by
* the kit inverter, as the macro's comparator is.
ibias vdd vbc_test {iref / 2}
xbias vbc_test vbc_test 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
vcm common 0 dc 1.2
vdrive_p drive_p common pwl(0 -7.5m 200n -7.5m 3.2u 7.5m 6.2u -7.5m)
edrive_n drive_n common drive_p common -1
rinp drive_p inp 100k
rinn drive_n inn 100k
xcomparator_test vdd 0 inp inn vbc_test out_test virma_comparator
xinverter_test out_test 0 0 vdd vdd out_next sky130_fd_sc_hd__inv_2
cnext out_next 0 2f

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
set settle_ns = "$&settle_ns"
destroy

* HYSTERESIS FROM A SLOW RAMP UP AND DOWN
* 10 mV/us, so the comparator delay widens the reading by well under 1 mV.
alter vcm dc = $cm
tran 2n 6.2u
let half = v(vdd)[0] / 2
meas tran rise_time when v(out_test)=$&half rise=1
meas tran fall_time when v(out_test)=$&half fall=1
let input = v(drive_p) - v(drive_n)
meas tran trip_up find input at=$&rise_time
meas tran trip_down find input at=$&fall_time
let hysteresis = (trip_up - trip_down) * 1e3
echo "hysteresis_mv = $&hysteresis"
let ratio = hysteresis / ($step * 1e3)
echo "hysteresis_ratio = $&ratio"
set trip_up = "$&trip_up"
set trip_down = "$&trip_down"
destroy

* COMPARATOR DELAY
* Each step starts four DAC steps on the far side and ends a quarter step past
* the comparator's own trip point, the residue that settle_ns allows. The delay
* runs from the middle of the 200 ps edge to the inverter output at mid-supply.
let far_low = ($trip_down - 4 * $step) / 2
let near_high = ($trip_up + $step / 4) / 2
let far_high = ($trip_up + 4 * $step) / 2
let near_low = ($trip_down - $step / 4) / 2
set a = "$&far_low"
set b = "$&near_high"
set c = "$&far_high"
set d = "$&near_low"
alter @vdrive_p[pwl] = [ 0 $a 100n $a 100.2n $b 200n $b 200.2n $c 300n $c 300.2n $d ]
tran 0.5n 400n
let half = v(vdd)[0] / 2
let delay_up = -1
let delay_down = -1
meas tran delay_up when v(out_next)=$&half fall=1 from=100n
meas tran delay_down when v(out_next)=$&half rise=1 from=300n
if delay_up < 0
  echo "sensor: the comparator never decided on the rising step"
  quit 1
end
if delay_down < 0
  echo "sensor: the comparator never decided on the falling step"
  quit 1
end
let comparator_delay_up_ns = (delay_up - 100.1e-9) * 1e9
let comparator_delay_down_ns = (delay_down - 300.1e-9) * 1e9
let comparator_delay_ns = max(comparator_delay_up_ns, comparator_delay_down_ns)
echo "comparator_delay_up_ns = $&comparator_delay_up_ns"
echo "comparator_delay_down_ns = $&comparator_delay_down_ns"
echo "comparator_delay_ns = $&comparator_delay_ns"

* DECISION MARGIN
* The decision time runs from a code edge to the clock edge that samples cmp,
* SETTLE_CYCLES of virma_search (4) at the 50 MHz clock; keep the two equal.
* The margin is that time less 1.25 times the sum of the sensor's settling and
* the comparator's delay, and must not be negative.
set decision_time_ns = 80
let decision_margin_ns = $decision_time_ns - 1.25 * ($settle_ns + comparator_delay_ns)
echo "decision_margin_ns = $&decision_margin_ns"
.endc
.end
