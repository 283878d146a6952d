virma_core operating point, gain, match and noise at the searched code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/virma_core.spice
.include build/xschem/virma_bias.spice
.include spice/virma_loads.spice
.param vdd=1.8 iref=20u

xdut vdd 0 rf_in rf_out vmaster vgb vga sense_p sense_n vbl core_out gain_lo virma_core
xbias vdd 0 vbn vgb vga vbl sar virma_bias
xloads vdd 0 core_out sar vmaster vbn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 virma_loads
vdd vdd 0 {vdd}

* GAIN SETTING
.param gain_lo = 0
vgain_lo gain_lo 0 dc {gain_lo * vdd}

* BENCH DAC: master of four unit diodes, two-section filter to vbn
idac vdd vmaster dc {18*iref/8}
viref irefv 0 dc {iref*1e6}
rirefv irefv 0 1meg
xmm1 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm3 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm4 vmaster vmaster 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rf1 vmaster vf1 15k
cf1 vf1 0 1p
rf2 vf1 vbn 15k
cf2 vbn 0 1p

* SOURCE AND LOAD
* The source resistor is noiseless and its 290 K noise is added in the control block, because
* ngspice puts a resistor given temp=16.85 at 317 K in .noise at every circuit temperature.
vs src 0 dc 0 ac 1
rsrc src sx 50 noisy=0
cin sx rf_in 1n
cl rf_out 0 250f

* UNIT COPIES
* ngspice's @ accessor stops at the first bracket, so it cannot reach the units
* of the core's arrays (xdut.xmpl[1]). One unit of each array is copied here on
* voltage copies of its terminals, which load nothing, and is probed instead.
emplunit_d mplunit_d 0 core_out 0 1
emplunit_g mplunit_g 0 xdut.blf 0 1
emplunit_s mplunit_s 0 xdut.sl 0 1
emplunit_b mplunit_b 0 vdd 0 1
xmpl_unit mplunit_d mplunit_g mplunit_s mplunit_b sky130_fd_pr__pfet_01v8 L=0.25 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0241666666666667 nrs=0.0241666666666667 sa=0 sb=0 sd=0
em2unit_d m2unit_d 0 xdut.pc 0 1
em2unit_g m2unit_g 0 xdut.g1 0 1
em2unit_s m2unit_s 0 xdut.s2 0 1
xm2_unit m2unit_d m2unit_g m2unit_s 0 sky130_fd_pr__nfet_01v8 L=0.25 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
emnmunit_d mnmunit_d 0 xdut.pmas 0 1
emnmunit_g mnmunit_g 0 vmaster 0 1
xmnm_unit mnmunit_d mnmunit_g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
emncunit_d mncunit_d 0 xdut.vcm 0 1
xmnc_unit mncunit_d mnmunit_g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.control
set num_threads=1
option sparse

* REFERENCE CURRENT
op
let iu = v(irefv) * 1e-6
set iuval = "$&iu"
setplot const

* SEARCH: clear the bit while the replica gm is above target
let code = 0
let bitw = 16
while bitw >= 1
  let trial = code + bitw
  let ival = (8 + trial) * $iuval / 8
  alter idac dc = ival
  op
  let sd = v(sense_p) - v(sense_n)
  if sd < 0
    let const.code = const.trial
  end
  setplot const
  let bitw = bitw / 2
end

* BALANCE: differential at the code and the next one
let ival = (8 + code) * $iuval / 8
alter idac dc = ival
op
let sd0 = v(sense_p) - v(sense_n)
set sd0val = "$&sd0"
setplot const
let ival = (9 + code) * $iuval / 8
alter idac dc = ival
op
let sd1 = v(sense_p) - v(sense_n)
set sd1val = "$&sd1"
setplot const
let code_balance = code - $sd0val / ($sd1val - $sd0val)
let step_mv = 1000 * ($sd1val - $sd0val)
echo "code = $&code"
echo "code_balance = $&code_balance"
echo "step_mv = $&step_mv"

* OPERATING POINT AT THE CODE
let ival = (8 + code) * $iuval / 8
alter idac dc = ival
op
let sense_cm = (v(sense_p) + v(sense_n)) / 2
let idd_ma = -1000 * i(vdd)
let stack_ma = 1000 * @m.xdut.xmb.msky130_fd_pr__nfet_01v8[id]
let idac_ua = 1e6 * ival
echo "idac_ua = $&idac_ua"
echo "sense_cm = $&sense_cm"
echo "idd_ma = $&idd_ma"
echo "stack_ma = $&stack_ma"
echo "v_rf_in = $&v(rf_in)"
echo "v_rf_out = $&v(rf_out)"
echo "v_vgb = $&v(vgb)"
echo "v_vga = $&v(vga)"
let val = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm]
echo "mb_gm = $&val"
let val = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gmbs]
echo "mb_gmbs = $&val"
let val = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gds]
echo "mb_gds = $&val"
let val = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[cgs])
echo "mb_cgs = $&val"
let val = abs(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[cgd])
echo "mb_cgd = $&val"
let val = @m.xdut.xma.msky130_fd_pr__nfet_01v8[gm]
echo "ma_gm = $&val"
let val = @m.xdut.xma.msky130_fd_pr__nfet_01v8[gmbs]
echo "ma_gmbs = $&val"
let val = @m.xdut.xma.msky130_fd_pr__nfet_01v8[gds]
echo "ma_gds = $&val"
let val = abs(@m.xdut.xma.msky130_fd_pr__nfet_01v8[cgs])
echo "ma_cgs = $&val"
let val = abs(@m.xdut.xma.msky130_fd_pr__nfet_01v8[cgd])
echo "ma_cgd = $&val"

* HEADROOM: vds - vdsat of every transistor
foreach device xdut.xmb xdut.xma xbias.xmbr1 xbias.xmar1 xbias.xmf xbias.xmnb1 xbias.xmnl1 xdut.xm1 xm2_unit xmnm_unit xdut.xmn1d xdut.xmn1o xdut.xmn2d xdut.xmn2o xmnc_unit
  let val = @m.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  echo "headroom_{$device} = $&val"
end
foreach device xbias.xmpb0 xbias.xmpb1 xbias.xmpb2 xbias.xmplr1 xmpl_unit xdut.xmpm0 xdut.xmpm1 xdut.xmpm2 xdut.xmpm3 xdut.xmpc0 xdut.xmpc1 xdut.xmpc2
  let val = abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "headroom_{$device} = $&val"
end
let ma_ma = 1000 * @m.xdut.xma.msky130_fd_pr__nfet_01v8[id]
echo "ma_ma = $&ma_ma"
let bleed_ma = 7000 * abs(@m.xmpl_unit.msky130_fd_pr__pfet_01v8[id])
echo "bleed_ma = $&bleed_ma"
echo "v_vbl = $&v(vbl)"
let val = @m.xmpl_unit.msky130_fd_pr__pfet_01v8[gm]
echo "mpl_gm = $&val"

* GAIN AND MATCH
ac dec 20 10e6 2e9
let gain = db(abs(v(rf_out) / v(rf_in)))
let zin = v(rf_in) / (-i(vs))
let rzin = real(zin)
let s11 = db(abs((zin - 50) / (zin + 50)))
meas ac gain_50m_db find gain at=50e6
meas ac gain_1g_db find gain at=1e9
meas ac rzin_100m_ohm find rzin at=100e6
meas ac s11_max_db max s11 from=50e6 to=1e9

* NOISE AT 100 MHZ: share of the noise factor from each source, over a 1 MHz band
setplot const
let ksrc = 4 * 1.380649e-23 * 290 * 50
noise v(rf_out) vs lin 2 99.5e6 100.5e6 1
let ns = ksrc * 1e6 * (onoise_total / inoise_total)^2
let nf_100m_db = 10 * log10(1 + inoise_total^2 / (ksrc * 1e6))
echo "nf_100m_db = $&nf_100m_db"
foreach device xdut.xmb xdut.xma xbias.xmbr1 xbias.xmar1 xbias.xmnb1 xbias.xmnl1 xdut.xm1 xdut.xm2[0] xdut.xmnm[1] xdut.xmn1d xdut.xmn1o xdut.xmn2d xdut.xmn2o xdut.xmnc[1]
  let val = "onoise_total.m.{$device}.msky130_fd_pr__nfet_01v8"^2 / ns
  echo "noise_{$device} = $&val"
end
foreach device xbias.xmpb0 xbias.xmpb1 xbias.xmpb2 xbias.xmplr1 xdut.xmpl[1] xdut.xmpm0 xdut.xmpm2 xdut.xmpc0 xdut.xmpc1
  let val = "onoise_total.m.{$device}.msky130_fd_pr__pfet_01v8"^2 / ns
  echo "noise_{$device} = $&val"
end
foreach device xdut.xrg xdut.xra xdut.xrs[1] xdut.xrlf xdut.xrl[1] xbias.xrbr1 xbias.xrar1 xbias.xrar2 xbias.xrl0 xdut.xrref[0] xdut.xrref[1] xdut.xrlp xdut.xrln xdut.xrcm
  let val = ("onoise_total_r.{$device}.rbody"^2 + "onoise_total_r.{$device}.rhead"^2) / ns
  echo "noise_{$device} = $&val"
end

* GROUPS
* Equal units in parallel contribute equally, so a group is its first unit times the count.
let val = 6 * ("onoise_total_r.xdut.xrs[1].rbody"^2 + "onoise_total_r.xdut.xrs[1].rhead"^2) / ns
echo "noise_sink = $&val"
let val = 7 * ("onoise_total.m.xdut.xmpl[1].msky130_fd_pr__pfet_01v8"^2 + "onoise_total_r.xdut.xrl[1].rbody"^2 + "onoise_total_r.xdut.xrl[1].rhead"^2) / ns
echo "noise_bleed = $&val"
let val = (8 * onoise_total.m.xbias.xmnl1.msky130_fd_pr__nfet_01v8^2 + 3 * onoise_total.m.xbias.xmplr1.msky130_fd_pr__pfet_01v8^2 + onoise_total_r.xbias.xrl0.rbody^2 + onoise_total_r.xbias.xrl0.rhead^2 + onoise_total_r.xdut.xrlf.rbody^2 + onoise_total_r.xdut.xrlf.rhead^2) / ns
echo "noise_bleed_replica = $&val"
let val = onoise_total.m.xdut.xma.msky130_fd_pr__nfet_01v8.1overf^2 / ns
echo "noise_ma_flicker = $&val"
let val = onoise_total.m.xdut.xmb.msky130_fd_pr__nfet_01v8.1overf^2 / ns
echo "noise_mb_flicker = $&val"

* NOISE FIGURE OVER THE BAND
noise v(rf_out) vs dec 10 100e6 1e9
setplot previous
let nf = 10 * log10(1 + inoise_spectrum^2 / ksrc)
let nf_max_db = vecmax(nf)
let nf_1g_db = nf[length(nf) - 1]
echo "nf_max_db = $&nf_max_db"
echo "nf_1g_db = $&nf_1g_db"
.endc
.end
