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

* SATURATION PROBES
* Copies of the leaf's devices on buffered copies of their nodes give vdsat in
* either view, since an extracted leaf's devices are renumbered. Each line ends
* with the schematic device that it copies.
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_vbn copy_vbn 0 vbn 0 1
ecopy_vgb copy_vgb 0 vgb 0 1
ecopy_vga copy_vga 0 vga 0 1
ecopy_vbl copy_vbl 0 vbl 0 1
ecopy_sar copy_sar 0 sar 0 1
ecopy_sbr copy_sbr 0 xbias.sbr 0 1
ecopy_pbias copy_pbias 0 xbias.pbias 0 1
ecopy_sl0 copy_sl0 0 xbias.sl0 0 1
xprobe_mnb copy_pbias copy_vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 $ XMNB1
xprobe_mnl copy_vbl copy_vbn 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 $ XMNL1
xprobe_mbr copy_vgb copy_vgb copy_sbr 0 sky130_fd_pr__nfet_01v8 l=0.25 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 $ XMBR1
xprobe_mar copy_vga copy_vga copy_sar copy_sar sky130_fd_pr__nfet_01v8 l=0.4 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 $ XMAR1
xprobe_mf copy_vdd copy_vgb copy_sar 0 sky130_fd_pr__nfet_01v8 l=0.25 w=600 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38 nrd=0.000483333 nrs=0.000483333 sa=0 sb=0 sd=0 mult=1 $ XMF
xprobe_mpb0 copy_pbias copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 mult=1 $ XMPB0
xprobe_mpb1 copy_vgb copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 mult=1 $ XMPB1
xprobe_mpb2 copy_vga copy_pbias copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=320 nf=64 ad=46.4 as=47.85 pd=338.56 ps=349.14 nrd=0.00090625 nrs=0.00090625 sa=0 sb=0 sd=0 mult=1 $ XMPB2
xprobe_mplr copy_vbl copy_vbl copy_sl0 copy_vdd sky130_fd_pr__pfet_01v8 l=0.25 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 $ XMPLR1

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

* SATURATION OVER THE CODES
* Every device's vds - vdsat at each code from 0 to 31. Under mismatch at ss
* MOS, low resistors and 85 C the search lands as high as code 28, so
* saturation_margin_mv is the least margin over codes 0 to 30 and
* saturation_margin_full_mv the least over the whole range.
set nmos_devices = ( mnb mnl mbr mar mf )
set pmos_devices = ( mpb0 mpb1 mpb2 mplr )
set served_code = 30
set margin_served = 10000
set margin_full = 10000
let step = 0
while step < 32
  set step = "$&step"
  alterparam code = $step
  reset
  op
  let least = 10000
  set least_device = none
  set margins = ""
  foreach device $nmos_devices
    let margin = 1000 * (@m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    set margins = "$margins $device $&margin"
    if margin < least
      let least = margin
      set least_device = $device
    end
  end
  foreach device $pmos_devices
    let margin = 1000 * (abs(@m.xprobe_{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    set margins = "$margins $device $&margin"
    if margin < least
      let least = margin
      set least_device = $device
    end
  end
  echo "margins at code $step (mV):$margins"
  echo "least margin at code $step: $&least mV on $least_device"
  if least < $margin_full
    set margin_full = "$&least"
    set margin_full_at = "$least_device at code $step"
  end
  if $step <= $served_code
    if least < $margin_served
      set margin_served = "$&least"
      set margin_served_at = "$least_device at code $step"
    end
  end
  destroy all
  let step = $step + 1
end
echo "saturation_margin_mv = $margin_served"
echo "least margin to code $served_code: $margin_served_at"
echo "saturation_margin_full_mv = $margin_full"
echo "least margin over the range: $margin_full_at"
.endc
.end
