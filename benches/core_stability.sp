VIRMA core stability bench: least Rollett K of the core alone, 10 MHz to 10 GHz, at every DAC code in both gain settings

.include $ROOT/spice/virma_loads.spice
.include $ROOT/build/xschem/virma_bias.spice

.param code = 0

* SUPPLY
vdd vdd 0 {vdd}

* GAIN SETTING
.param gain_lo = 0
vgain_lo gain_lo 0 dc {gain_lo * vdd}

* BIAS AS THE DAC FEEDS IT
* A kit pMOS mirror of the bench reference: eight units carry iref and 8 + code
* units feed the four master diodes, so Idac = (8 + code) * iref / 8. vbn comes
* through the DAC's two RC sections.
ireference reference 0 {iref}
xreference reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=8
xsource vmaster reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m={8 + code}
xmaster1 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmaster2 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmaster3 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xmaster4 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xfilter1 vmaster vfilter 0 sky130_fd_pr__res_high_po w=0.35 l=7 mult=1
xcfilter1 vfilter 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1
xfilter2 vfilter vbn 0 sky130_fd_pr__res_high_po w=0.35 l=14 mult=1
xcfilter2 vbn 0 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 mf=1

* CORE, ITS GATE BIAS AND THEIR WELLS
* The loads on nets that this bench does not have go to ground.
xcore vdd 0 rf_in rf_out vmaster vgb vga sense_p sense_n vbl core_out gain_lo virma_core
xbias vdd 0 vbn vgb vga vbl sar virma_bias
xloads vdd 0 core_out sar vmaster vbn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 virma_loads

* PORTS
* 50 ohm on both, each behind 1 nF, with the 250 fF load on rf_out.
vport1 p1 0 dc 0 ac 1 portnum 1 z0=50
ccouple p1 rf_in 1n
cload rf_out 0 250f
cblock rf_out p2 1n
vport2 p2 0 dc 0 ac 0 portnum 2 z0=50

.control
let k_least = 1e9
let b1_least = 1e9
let code_least = 0
set setting_least = high
foreach setting high low
  strcmp is_low $setting low
  if $is_low = 0
    alterparam gain_lo = 1
  else
    alterparam gain_lo = 0
  end
  let k_setting = 1e9
  let b1_setting = 1e9
  let step = 0
  while step < 32
    alterparam code = $&step
    reset
    sp dec 20 10e6 10e9
    let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
    let k = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
    let b1 = 1 + abs(s_1_1)^2 - abs(s_2_2)^2 - abs(delta)^2
    let k_code = vecmin(k)
    let b1_code = vecmin(b1)
    echo "gain $setting, code $&step: least K $&k_code, least B1 $&b1_code"
    if k_code < const.k_setting
      let const.k_setting = k_code
    end
    if k_code < const.k_least
      let const.k_least = k_code
      let const.code_least = const.step
      set setting_least = $setting
    end
    if b1_code < const.b1_setting
      let const.b1_setting = b1_code
    end
    if b1_code < const.b1_least
      let const.b1_least = b1_code
    end
    destroy all
    setplot const
    let step = step + 1
  end
  echo "k_min_{$setting} = $&k_setting"
  echo "b1_min_{$setting} = $&b1_setting"
end
echo "k_min = $&k_least"
echo "b1_min = $&b1_least"
echo "k_min_code = $&code_least"
echo "least K in the $setting_least gain setting"
.endc
.end
