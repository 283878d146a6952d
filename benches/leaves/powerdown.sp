VIRMA power-down leaf bench: leaf supply current with pd asserted

* SUPPLIES
* The leaf has vdd to itself. The loads run from their own source at the same
* voltage, so that i(vdd) is the leaf's own current.
vdd vdd 0 {vdd}
vload load 0 {vdd}

* REFERENCE CURRENT
* Kit pMOS mirror on its own bench supply, as in the macro's benches, with a
* zero-volt source that reads the current into the iref pin.
vbench bench 0 1.8
ireference reference 0 {iref}
xreference reference reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xmirror mirror reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
viref mirror iref 0

* POWER-DOWN
vpd pd_source 0 pulse(0 {vdd} 100n 200p 200p 10u 20u)
rpd pd_source pd 1k

xpowerdown vdd 0 pd iref iref_int vmaster vbn vbp vbc vgb vga rf_out vbl virma_powerdown

* DAC LOADS
* Input diode and its copy into the pMOS diode, the pMOS units at code 10 into
* the master and the comparator bias, and the two-pole filter to vbn.
xinput iref_int iref_int 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 m=4
xcopy vbp iref_int 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 m=8
xdiode vbp vbp load load sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=16
xunits vmaster vbp load load sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=18
xmaster vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=4
rfilter1 vmaster vfilter 31k
cfilter1 vfilter 0 0.5p
rfilter2 vfilter vbn 15k
cfilter2 vbn 0 0.5p
xcomparator_units vbc vbp load load sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=4
xcomparator_diode vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=4

* GATE BIAS LOADS
* Replica masters on vbn and the pMOS mirror they feed, the MB and MA gate
* replicas behind their mirror outputs with Rg and Cdec, RA and Cc, and the
* bleed replica with the core's bleed filter.
xmasters pbias vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=16
xmirror0 pbias pbias load load sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0
xmirror1 vgb pbias load load sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0
xmirror2 vga pbias load load sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0
xgb_replica vgb vgb sbr 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=8
rgb_sink sbr 0 1.1k
rg vgb gb 5k
cdec gb 0 10p
xga_replica vga vga sar sar sky130_fd_pr__nfet_01v8 w=5 l=0.4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=2
rga_sink sar 0 1.5k
ra vga ga 14k
cc ga 0 5p
xbleed_masters vbl vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=8
xbleed_replica vbl vbl sl0 load sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=3
rbleed_replica load sl0 2.2k
rlf vbl blf 20k
clf blf load 2p

* CORE OUTPUT
* MB's drain, MA's source and the bleed units on rf_out, with the mixer gate.
xmb rf_out gb rf_in 0 sky130_fd_pr__nfet_01v8 w=240 l=0.25 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5 nrd=0.0012083 nrs=0.0012083 sa=0 sb=0 sd=0
rsink rf_in 0 214
xma load ga rf_out rf_out sky130_fd_pr__nfet_01v8 w=25 l=0.4 nf=5 ad=4.35 as=5.8 pd=33.48 ps=45.26 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0
xbleed rf_out blf sl load sky130_fd_pr__pfet_01v8 w=84 l=0.25 nf=21 ad=12.18 as=12.76 pd=89.16 ps=93.94 nrd=0.0034524 nrs=0.0034524 sa=0 sb=0 sd=0
rbleed load sl 310
cload rf_out 0 250f

.control
option sparse
tran 1n 1.6u
meas tran supply_current avg i(vdd) from=1.2u to=1.6u
meas tran reference_current avg i(viref) from=1.2u to=1.6u
let idd_na = -1e9 * supply_current
let iref_na = 1e9 * reference_current
meas tran rf_out_v find v(rf_out) at=1.6u
meas tran vgb_v find v(vgb) at=1.6u
meas tran vbl_v find v(vbl) at=1.6u
echo "idd_na = $&idd_na"
echo "iref_na = $&iref_na"
echo "rf_out_v = $&rf_out_v"
echo "vgb_v = $&vgb_v"
echo "vbl_v = $&vbl_v"
.endc
.end
