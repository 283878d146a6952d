VIRMA bias leaf bench: gate bias outputs at the highest searched code

* The search lands at code 18 or lower at the five corners (18 at ff_hot), so
* the bench runs two codes above it.
.param code = 20

* SUPPLY
vdd vdd 0 {vdd}

* BENCH MASTER
* A kit pMOS mirror on its own bench supply sets Idac = (8 + code) iref / 8 into
* four master units, and vbn follows through the DAC's two-pole filter.
vbench bench 0 1.8
ireference reference 0 {iref}
xreference reference reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=8
xsource vmaster reference bench bench sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m={8 + code}
xmaster vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=4
rfilter1 vmaster vfilter 31k
cfilter1 vfilter 0 0.5p
rfilter2 vfilter vbn 15k
cfilter2 vbn 0 0.5p

xbias vdd 0 vbn vgb vga vbl sar virma_bias

* NEXT STAGES
* MB's gate behind Rg and Cdec, MA's behind RA and Cc, the bleed gates behind
* the core's filter to vdd.
rg vgb gb 5k
cdec gb 0 10p
ra vga ga 14k
cc ga 0 5p
rlf vbl blf 20k
clf blf vdd 2p

* WELL JUNCTION
* MAR's p-well to deep n-well, at the size that the layout script prints.
xdpwr sar vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=51.2 perim=28.7

.control
op
let vga_headroom_mv = 1000 * (v(vdd) - v(vga))
let vgb_v = v(vgb)
let vga_v = v(vga)
let vbl_v = v(vbl)
let sar_v = v(sar)
let vbn_v = v(vbn)
let idd_ua = -1e6 * i(vdd)
echo "vga_headroom_mv = $&vga_headroom_mv"
echo "vgb_v = $&vgb_v"
echo "vga_v = $&vga_v"
echo "vbl_v = $&vbl_v"
echo "sar_v = $&sar_v"
echo "vbn_v = $&vbn_v"
echo "idd_ua = $&idd_ua"
.endc
.end
