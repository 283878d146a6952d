virma_core operating point, gain, match and noise at the searched code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/virma_core.spice
.include build/xschem/virma_bias.spice
.param vdd=1.8 iref=20u

xdut vdd 0 rf_in rf_out vbn vmaster vgb vga sense_p sense_n virma_core
xbias vdd 0 vbn vgb vga virma_bias
vdd vdd 0 {vdd}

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
let val = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mb = $&val"
let val = @m.xdut.xma.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xma.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_ma = $&val"
let val = @m.xbias.xmbr.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmbr.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mbr = $&val"
let val = @m.xbias.xmar.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmar.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mar = $&val"
let val = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_m1 = $&val"
let val = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_m2a = $&val"
let val = @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_m2b = $&val"
let val = @m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_m2c = $&val"
let val = @m.xdut.xm2d.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2d.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_m2d = $&val"
let val = @m.xbias.xmnb1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mnb1 = $&val"
let val = @m.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mnm1 = $&val"
let val = @m.xdut.xmn1d.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1d.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mn1d = $&val"
let val = @m.xdut.xmn1o.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn1o.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mn1o = $&val"
let val = @m.xdut.xmn2d.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2d.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mn2d = $&val"
let val = @m.xdut.xmn2o.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2o.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mn2o = $&val"
let val = @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_mnc1 = $&val"
let val = abs(@m.xbias.xmpb0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpb0.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpb0 = $&val"
let val = abs(@m.xbias.xmpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpb1.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpb1 = $&val"
let val = abs(@m.xbias.xmpb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpb2.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpb2 = $&val"
let val = abs(@m.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpm0 = $&val"
let val = abs(@m.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpm1 = $&val"
let val = abs(@m.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpm2 = $&val"
let val = abs(@m.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpm3 = $&val"
let val = abs(@m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpc0 = $&val"
let val = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpc1 = $&val"
let val = abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_mpc2 = $&val"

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
let val = onoise_total.m.xdut.xmb.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mb = $&val"
let val = onoise_total.m.xdut.xma.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_ma = $&val"
let val = onoise_total.m.xbias.xmnb1.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnb1 = $&val"
let val = onoise_total.m.xbias.xmnb2.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnb2 = $&val"
let val = onoise_total.m.xbias.xmnb3.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnb3 = $&val"
let val = onoise_total.m.xbias.xmnb4.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnb4 = $&val"
let val = onoise_total.m.xbias.xmpb0.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpb0 = $&val"
let val = onoise_total.m.xbias.xmpb1.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpb1 = $&val"
let val = onoise_total.m.xbias.xmpb2.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpb2 = $&val"
let val = onoise_total.m.xbias.xmbr.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mbr = $&val"
let val = onoise_total.m.xbias.xmar.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mar = $&val"
let val = onoise_total.m.xdut.xmnm1.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnm1 = $&val"
let val = onoise_total.m.xdut.xmnm2.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnm2 = $&val"
let val = onoise_total.m.xdut.xmnm3.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnm3 = $&val"
let val = onoise_total.m.xdut.xmnm4.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnm4 = $&val"
let val = onoise_total.m.xdut.xmpm0.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpm0 = $&val"
let val = onoise_total.m.xdut.xmpm1.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpm1 = $&val"
let val = onoise_total.m.xdut.xmpm2.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpm2 = $&val"
let val = onoise_total.m.xdut.xmpm3.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpm3 = $&val"
let val = onoise_total.m.xdut.xm1.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_m1 = $&val"
let val = onoise_total.m.xdut.xm2a.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_m2a = $&val"
let val = onoise_total.m.xdut.xm2b.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_m2b = $&val"
let val = onoise_total.m.xdut.xm2c.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_m2c = $&val"
let val = onoise_total.m.xdut.xm2d.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_m2d = $&val"
let val = onoise_total.m.xdut.xmpc0.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpc0 = $&val"
let val = onoise_total.m.xdut.xmpc1.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpc1 = $&val"
let val = onoise_total.m.xdut.xmpc2.msky130_fd_pr__pfet_01v8^2 / ns
echo "noise_mpc2 = $&val"
let val = onoise_total.m.xdut.xmn1d.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mn1d = $&val"
let val = onoise_total.m.xdut.xmn1o.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mn1o = $&val"
let val = onoise_total.m.xdut.xmn2d.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mn2d = $&val"
let val = onoise_total.m.xdut.xmn2o.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mn2o = $&val"
let val = onoise_total.m.xdut.xmnc1.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnc1 = $&val"
let val = onoise_total.m.xdut.xmnc2.msky130_fd_pr__nfet_01v8^2 / ns
echo "noise_mnc2 = $&val"
let val = (onoise_total_r.xdut.xrg.rbody^2 + onoise_total_r.xdut.xrg.rhead^2) / ns
echo "noise_rg = $&val"
let val = (onoise_total_r.xdut.xra.rbody^2 + onoise_total_r.xdut.xra.rhead^2) / ns
echo "noise_ra = $&val"
let val = (onoise_total_r.xdut.xrs1.rbody^2 + onoise_total_r.xdut.xrs1.rhead^2) / ns
echo "noise_rs1 = $&val"
let val = (onoise_total_r.xdut.xrs2.rbody^2 + onoise_total_r.xdut.xrs2.rhead^2) / ns
echo "noise_rs2 = $&val"
let val = (onoise_total_r.xdut.xrs3.rbody^2 + onoise_total_r.xdut.xrs3.rhead^2) / ns
echo "noise_rs3 = $&val"
let val = (onoise_total_r.xdut.xrs4.rbody^2 + onoise_total_r.xdut.xrs4.rhead^2) / ns
echo "noise_rs4 = $&val"
let val = (onoise_total_r.xdut.xrs5.rbody^2 + onoise_total_r.xdut.xrs5.rhead^2) / ns
echo "noise_rs5 = $&val"
let val = (onoise_total_r.xdut.xrs6.rbody^2 + onoise_total_r.xdut.xrs6.rhead^2) / ns
echo "noise_rs6 = $&val"
let val = (onoise_total_r.xbias.xrbr1.rbody^2 + onoise_total_r.xbias.xrbr1.rhead^2) / ns
echo "noise_rbr1 = $&val"
let val = (onoise_total_r.xbias.xrbr2.rbody^2 + onoise_total_r.xbias.xrbr2.rhead^2) / ns
echo "noise_rbr2 = $&val"
let val = (onoise_total_r.xbias.xrbr3.rbody^2 + onoise_total_r.xbias.xrbr3.rhead^2) / ns
echo "noise_rbr3 = $&val"
let val = (onoise_total_r.xbias.xrbr4.rbody^2 + onoise_total_r.xbias.xrbr4.rhead^2) / ns
echo "noise_rbr4 = $&val"
let val = (onoise_total_r.xbias.xrar1.rbody^2 + onoise_total_r.xbias.xrar1.rhead^2) / ns
echo "noise_rar1 = $&val"
let val = (onoise_total_r.xbias.xrar2.rbody^2 + onoise_total_r.xbias.xrar2.rhead^2) / ns
echo "noise_rar2 = $&val"
let val = (onoise_total_r.xbias.xrar3.rbody^2 + onoise_total_r.xbias.xrar3.rhead^2) / ns
echo "noise_rar3 = $&val"
let val = (onoise_total_r.xbias.xrar4.rbody^2 + onoise_total_r.xbias.xrar4.rhead^2) / ns
echo "noise_rar4 = $&val"
let val = (onoise_total_r.xbias.xrar5.rbody^2 + onoise_total_r.xbias.xrar5.rhead^2) / ns
echo "noise_rar5 = $&val"
let val = (onoise_total_r.xbias.xrar6.rbody^2 + onoise_total_r.xbias.xrar6.rhead^2) / ns
echo "noise_rar6 = $&val"
let val = (onoise_total_r.xbias.xrar7.rbody^2 + onoise_total_r.xbias.xrar7.rhead^2) / ns
echo "noise_rar7 = $&val"
let val = (onoise_total_r.xbias.xrar8.rbody^2 + onoise_total_r.xbias.xrar8.rhead^2) / ns
echo "noise_rar8 = $&val"
let val = (onoise_total_r.xdut.xrref.rbody^2 + onoise_total_r.xdut.xrref.rhead^2) / ns
echo "noise_rref = $&val"
let val = (onoise_total_r.xdut.xrlp.rbody^2 + onoise_total_r.xdut.xrlp.rhead^2) / ns
echo "noise_rlp = $&val"
let val = (onoise_total_r.xdut.xrln.rbody^2 + onoise_total_r.xdut.xrln.rhead^2) / ns
echo "noise_rln = $&val"
let val = (onoise_total_r.xdut.xrcm.rbody^2 + onoise_total_r.xdut.xrcm.rhead^2) / ns
echo "noise_rcm = $&val"
let val = 6 * (onoise_total_r.xdut.xrs1.rbody^2 + onoise_total_r.xdut.xrs1.rhead^2) / ns
echo "noise_sink = $&val"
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
