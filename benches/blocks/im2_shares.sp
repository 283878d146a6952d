virma_core second-order products of MB, MA, MA2 and the bleed, two tones at the searched code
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

* TWO TONES AND LOAD
* 20 mV EMF behind 50 ohm is -30 dBm of available power a tone, as in the linearity bench.
vtone1 tone1 0 dc 0 sin(0 20m 400e6) ac 0
vtone2 src tone1 dc 0 sin(0 20m 410e6)
rsrc src sx 50
cin sx rf_in 1n
cl rf_out 0 250f

* TRANSFER PROBES
* Zero in the transient. The ac pass drives one at a time to get the
* transimpedance from each node where a device's current enters to rf_out.
iprobe_out 0 core_out dc 0 ac 0
iprobe_in 0 rf_in dc 0 ac 0
iprobe_sl 0 xdut.sl dc 0 ac 0

* BLEED UNIT COPY
* The @ accessor cannot reach the units of xdut.xmpl[7:1], so one unit is
* copied on voltage copies of its terminals and read instead.
emplunit_d mplunit_d 0 core_out 0 1
emplunit_g mplunit_g 0 xdut.blf 0 1
emplunit_s mplunit_s 0 xdut.sl 0 1
emplunit_b mplunit_b 0 vdd 0 1
xmpl_unit mplunit_d mplunit_g mplunit_s mplunit_b sky130_fd_pr__pfet_01v8 L=0.25 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0241666666666667 nrs=0.0241666666666667 sa=0 sb=0 sd=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option sparse

* REFERENCE CURRENT
alter @vtone1[sin] = [ 0 0 400e6 ]
alter @vtone2[sin] = [ 0 0 410e6 ]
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
let ival = (8 + code) * $iuval / 8
alter idac dc = ival
echo "code = $&code"

* TRANSIMPEDANCES AT 10 AND 810 MHZ
foreach probe iprobe_out iprobe_in iprobe_sl
  alter @{$probe}[acmag] = 1
  ac lin 3 10e6 810e6
  let zre = real(v(rf_out))
  let zim = imag(v(rf_out))
  wrdata z_{$probe}.dat zre zim
  alter @{$probe}[acmag] = 0
end

* TONES
* 100 ns to settle, then one 10 MHz beat period. The id vectors are the
* channel currents alone, without the charge currents of the device.
alter @vtone1[sin] = [ 0 20m 400e6 ]
alter @vtone2[sin] = [ 0 20m 410e6 ]
save src rf_out core_out rf_in xdut.gb xdut.ga xdut.ga2 xdut.blf xdut.sl @m.xdut.xmb.msky130_fd_pr__nfet_01v8[id] @m.xdut.xma.msky130_fd_pr__nfet_01v8[id] @m.xdut.xma2.msky130_fd_pr__nfet_01v8[id] @m.xmpl_unit.msky130_fd_pr__pfet_01v8[id]
option method=gear
tran 20p 200n 100n 20p
linearize
let mb_id = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[id]
let ma_id = @m.xdut.xma.msky130_fd_pr__nfet_01v8[id]
let ma2_id = @m.xdut.xma2.msky130_fd_pr__nfet_01v8[id]
let bleed_id = 7 * @m.xmpl_unit.msky130_fd_pr__pfet_01v8[id]
let src = v(src)
let rf_out = v(rf_out)
let core_out = v(core_out)
let rf_in = v(rf_in)
let gb = v(xdut.gb)
let ga = v(xdut.ga)
let ga2 = v(xdut.ga2)
let blf = v(xdut.blf)
let sl = v(xdut.sl)
wrdata im2_shares.dat src rf_out core_out rf_in gb ga ga2 blf sl mb_id ma_id ma2_id bleed_id
.endc
.end
