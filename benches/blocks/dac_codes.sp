DAC code sweep, accuracy and vbn settling

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}

* BENCH REFERENCE CURRENT
* A kit pMOS mirror on its own supply gives the iref pin a source with real compliance.
Iset pref 0 {iref}
XMR0 pref pref vbench vbench sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XMR1 iref_pin pref vbench vbench sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
Vmeas iref_pin iref_int 0

* CODE DRIVERS
* Code 10 steps to 18 at 100 ns in the transient (bit 3 falls, bit 4 rises).
Vc0 a0 0 dc 0 pwl(0 0 1 0)
Vc1 a1 0 dc 0 pwl(0 {vdd} 1 {vdd})
Vc2 a2 0 dc 0 pwl(0 0 1 0)
Vc3 a3 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vc4 a4 0 dc 0 pwl(0 0 100n 0 100.2n {vdd})
XB0 a0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
XB1 a1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
XB2 a2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
XB3 a3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
XB4 a4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2

XDUT vdd vss iref_int code4 code3 code2 code1 code0 vmaster vbn vbp vbc virma_dac

* NEXT-STAGE LOADS
* Gate loads only: the 16 gate bias replica units on vbn, the gm replica and sense common-mode units on vmaster, two comparator units on vbc.
XLMS vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
XLGM vss vmaster vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 mult=1 m=1
XLBC vss vbc vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* AC PROBE INTO VMASTER
Iprobe 0 vmaster dc 0 ac 1

.save v(vdd) v(vmaster) v(vbn) v(vbc) v(vbp) v(iref_int) i(vmeas) i(vdd)
.save @m.xdut.xmm0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmm1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmm3.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmc.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
op
let supply_v = v(vdd)
set supply = $&supply_v
setplot const
let idac = vector(32)
let vgate = vector(32)
let code = 0

* CODE SWEEP
* Results go to the const plot because every op opens a plot of its own.
while code < 32
  let rest = code
  let level0 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level1 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level2 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level3 = $supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level4 = $supply * (rest - 2 * floor(rest / 2))
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3
  alter vc4 dc = $&level4
  op
  let master_ua = 1e6 * (@m.xdut.xmm0.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmm2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmm3.msky130_fd_pr__nfet_01v8[id])
  let gate_v = v(vmaster)
  let iref_ua = 1e6 * i(vmeas)
  let bias_ua = 1e6 * @m.xdut.xmc.msky130_fd_pr__nfet_01v8[id]
  set master = $&master_ua
  set gate = $&gate_v
  set reference = $&iref_ua
  set bias = $&bias_ua
  setplot const
  let idac[code] = $master
  let vgate[code] = $gate
  let code = code + 1
end

* ACCURACY
let iref_actual = $reference
let unit = iref_actual / 8
let steps = idac[1,31] - idac[0,30]
let lsb = (idac[31] - idac[0]) / 31
let dnl = steps / lsb - 1
let codes = vector(32)
let ideal = (8 + codes) * unit
let error_lsb = (idac - ideal) / unit
let error_pct = 100 * (idac - ideal) / ideal
let dnl_worst = vecmax(abs(dnl))
let error_worst_lsb = vecmax(abs(error_lsb))
let error_worst_pct = vecmax(abs(error_pct))
let monotonic = vecmin(steps) gt 0
let code = 0
while code < 32
  let value = idac[code]
  let deviation = error_pct[code]
  echo "idac_{$&code}_ua = $&value"
  echo "error_{$&code}_pct = $&deviation"
  let code = code + 1
end
let ibc = $bias
let vmaster_min = vgate[0]
let vmaster_max = vgate[31]
echo "iref_ua = $&iref_actual"
echo "lsb_ua = $&lsb"
echo "dnl_lsb = $&dnl_worst"
echo "error_lsb = $&error_worst_lsb"
echo "error_pct = $&error_worst_pct"
echo "monotonic = $&monotonic"
echo "vmaster_code0_v = $&vmaster_min"
echo "vmaster_code31_v = $&vmaster_max"
echo "ivbc_ua = $&ibc"

* FILTER ATTENUATION
alter vc0 dc = 0
alter vc1 dc = $supply
alter vc2 dc = 0
alter vc3 dc = $supply
alter vc4 dc = 0
ac lin 1 100meg 100meg
let attenuation_db = -db(v(vbn) / v(vmaster))
echo "filter_100mhz_db = $&attenuation_db"

* CODE STEP
tran 0.1n 500n
meas tran vbn_start avg v(vbn) from=80n to=99n
meas tran vbn_end avg v(vbn) from=480n to=500n
meas tran vm_start avg v(vmaster) from=80n to=99n
meas tran vm_end avg v(vmaster) from=480n to=500n
let quarter = abs(vm_end - vm_start) / 32
let late_vbn = (abs(v(vbn) - vbn_end) gt quarter) * time
let late_vm = (abs(v(vmaster) - vm_end) gt quarter) * time
let settle_vbn = (vecmax(late_vbn) - 100.1e-9) * 1e9
let settle_vm = (vecmax(late_vm) - 100.1e-9) * 1e9
let vm_mark = vm_start + 0.9 * (vm_end - vm_start)
let vbn_mark = vbn_start + 0.9 * (vbn_end - vbn_start)
meas tran t_vm90 when v(vmaster)=$&vm_mark cross=1
meas tran t_vbn90 when v(vbn)=$&vbn_mark cross=1
let rise_vm = (t_vm90 - 100.1e-9) * 1e9
let rise_vbn = (t_vbn90 - 100.1e-9) * 1e9
let quarter_mv = quarter * 1e3
echo "rise90_vmaster_ns = $&rise_vm"
echo "rise90_vbn_ns = $&rise_vbn"
echo "quarter_lsb_mv = $&quarter_mv"
echo "settle_vbn_ns = $&settle_vbn"
echo "settle_vmaster_ns = $&settle_vm"
.endc
.end
