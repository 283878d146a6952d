comparator hysteresis and decision delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/xschem/virma_comparator.spice

.param vdd=1.8 iref=20e-6 cm=1.2

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vbench vbench 0 1.8

* BIAS
* The DAC's comparator bias is iref/2 in a W=2 L=1 diode. It comes here
* through a kit pMOS mirror on the bench's own supply, as the DAC's iref does.
ibias source 0 {iref/2}
xsource source source vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xcopy vbc source vbench vbench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbias vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* INPUTS
* Start far below the trip point so that the latch state is known, ramp the
* difference up and down at 10 mV/us, step it by 40 mV both ways, then hold
* one input far from the other. The 60 kohm resistors stand for the sense
* nodes' output resistance.
vinp sp 0 pwl(
+ 0 {cm-0.05} 0.5u {cm-0.05} 0.6u {cm-0.01} 1u {cm-0.01} 5u {cm+0.01}
+ 5.5u {cm+0.01} 9.5u {cm-0.01} 10.5u {cm-0.01} 10.501u {cm+0.01} 11u {cm+0.01} 11.001u {cm-0.01}
+ 11.5u {cm-0.01} 11.501u 0.3 12u 0.3 12.001u {vdd} 12.5u {vdd} 12.501u {cm} 13.5u {cm})
vinn sn 0 pwl(
+ 0 {cm+0.05} 0.5u {cm+0.05} 0.6u {cm+0.01} 1u {cm+0.01} 5u {cm-0.01}
+ 5.5u {cm-0.01} 9.5u {cm+0.01} 10.5u {cm+0.01} 10.501u {cm-0.01} 11u {cm-0.01} 11.001u {cm+0.01}
+ 11.5u {cm+0.01} 11.501u {cm} 12.5u {cm} 12.501u 0.3 13u 0.3 13.001u {vdd} 13.5u {vdd})
rsp sp inp 60k
rsn sn inn 60k

* DEVICE UNDER TEST
xdut vdd_dut 0 inp inn vbc out virma_comparator
xinv out 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_2

* WIRE LOADS
cwire_out out 0 2f
cwire_cmp cmp 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(out) v(cmp) v(vdd) v(vbc) i(vdut)
tran 0.1n 13.5u 0 0.25n

* TRIP POINTS
let half = v(vdd)[0]/2
meas tran t_up when v(cmp)=$&half fall=1 td=1u
meas tran t_down when v(cmp)=$&half rise=1 td=5.5u
let difference = v(inp) - v(inn)
meas tran vd_up find difference at=t_up
meas tran vd_down find difference at=t_down
let trip_up_mv = vd_up*1e3
let trip_down_mv = vd_down*1e3
let hysteresis_mv = trip_up_mv - trip_down_mv
let offset_mv = (trip_up_mv + trip_down_mv)/2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* DECISION DELAY
meas tran t_step_up when v(cmp)=$&half fall=1 td=10.5u
meas tran t_step_down when v(cmp)=$&half rise=1 td=11u
let delay_up_ns = (t_step_up - 10.5005e-6)*1e9
let delay_down_ns = (t_step_down - 11.0005e-6)*1e9
let delay_ns = max(delay_up_ns, delay_down_ns)
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
echo "delay_ns = $&delay_ns"

* FAR INPUTS
* cmp must be high (inp < inn) at 12 us and 13.5 us, low at 12.5 us and 13 us.
meas tran cmp_a find v(cmp) at=11.99u
meas tran cmp_b find v(cmp) at=12.49u
meas tran cmp_c find v(cmp) at=12.99u
meas tran cmp_d find v(cmp) at=13.49u
let far_errors = (cmp_a lt half) + (cmp_b gt half) + (cmp_c gt half) + (cmp_d lt half)
echo "far_errors = $&far_errors"

* SUPPLY CURRENT
meas tran idd_low avg i(vdut) from=0.3u to=0.5u
meas tran idd_high avg i(vdut) from=5.2u to=5.5u
let idd_ua = max(-idd_low, -idd_high)*1e6
echo "idd_ua = $&idd_ua"
meas tran vbc_v find v(vbc) at=0.5u
.endc
.end
