VIRMA comparator leaf: hysteresis from a slow differential ramp at the sense common mode

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* iref/2 into a W 2 L 1 diode, as the DAC biases vbc
ibias vdd vbc {iref / 2}
xbias vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* INPUTS
* The sense nodes sit about 0.6 V under vdd and reach the comparator through
* their own 100 k load resistance. The difference ramps from -40 mV to +40 mV
* and back at 10 mV/us, so the comparator delay widens the reading by well
* under 1 mV.
vcm common 0 {vdd - 0.6}
vdrive_p drive_p common pwl(0 -20m 0.5u -20m 8.5u 20m 16.5u -20m)
edrive_n drive_n common drive_p common -1
rinp drive_p inp 100k
rinn drive_n inn 100k

* COMPARATOR AND ITS LOAD
xcomparator vdd 0 inp inn vbc out virma_comparator
cwire out 0 2f
xinverter out 0 0 vdd vdd out_next sky130_fd_sc_hd__inv_2
cnext out_next 0 2f

.control
tran 2n 16.5u

* TRIP POINTS
let half = v(vdd)[0] / 2
meas tran rise_time when v(out)=$&half rise=1
meas tran fall_time when v(out)=$&half fall=1
let input = v(drive_p) - v(drive_n)
meas tran trip_up find input at=$&rise_time
meas tran trip_down find input at=$&fall_time
let trip_up_mv = trip_up * 1e3
let trip_down_mv = trip_down * 1e3
let hysteresis_mv = trip_up_mv - trip_down_mv
let offset_mv = (trip_up_mv + trip_down_mv) / 2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
