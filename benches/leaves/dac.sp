DAC differential nonlinearity over codes 0 to 31

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFERENCE CURRENT
* Kit pMOS mirror on its own 1.8 V bench supply, as in the macro's benches.
Vbench bench 0 1.8
Ireference reference 0 {iref}
XMR0 reference reference bench bench sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XMR1 iref reference bench bench sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
Viref iref iref_int 0

* CODE PINS
* 1 kohm from sources with 200 ps edges; the sweep sets their DC levels.
Vc0 a0 0 dc 0 pulse(0 {vdd} 10n 200p 200p 20n 40n)
Vc1 a1 0 dc 0 pulse(0 {vdd} 10n 200p 200p 20n 40n)
Vc2 a2 0 dc 0 pulse(0 {vdd} 10n 200p 200p 20n 40n)
Vc3 a3 0 dc 0 pulse(0 {vdd} 10n 200p 200p 20n 40n)
Vc4 a4 0 dc 0 pulse(0 {vdd} 10n 200p 200p 20n 40n)
Rc0 a0 code0 1k
Rc1 a1 code1 1k
Rc2 a2 code2 1k
Rc3 a3 code3 1k
Rc4 a4 code4 1k

XDUT vdd vss iref_int code4 code3 code2 code1 code0 vmaster vbn vbp vbc virma_dac

* GM REPLICA MASTER UNITS
* The core's four units on vmaster. Their drains are held at vmaster through
* the ammeter, so that the copy adds no error of its own. The core's pMOS diode
* would put them in triode at high codes (0.28 V at code 31 at tt). They are
* written as Magic extracts the core, without nrd, nrs, sa, sb and sd, which
* would make them differ from the extracted master by 0.7 % at code 31.
XL0 replica vmaster vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1 replica vmaster vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 replica vmaster vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 replica vmaster vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ehold hold 0 vmaster 0 1
Vload hold replica 0

* GATE LOADS
* The gate bias replicas' 16 units on vbn, two comparator units on vbc.
XLN vss vbn vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1
XLC vss vbc vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

.control
op
let supply_v = v(vdd)
set supply = $&supply_v
setplot const
let idac = vector(32)
let code = 0

* CODE SWEEP
* Every op opens a plot of its own, so results go to the const plot.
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
  let load_ua = 1e6 * i(vload)
  let reference_ua = 1e6 * i(viref)
  set load = $&load_ua
  set reference = $&reference_ua
  setplot const
  let idac[code] = $load
  let code = code + 1
end

* LINEARITY
let steps = idac[1,31] - idac[0,30]
let lsb = (idac[31] - idac[0]) / 31
let dnl = vecmax(abs(steps / lsb - 1))
let codes = vector(32)
let inl = vecmax(abs(idac - idac[0] - codes * lsb)) / lsb
let gain = 100 * (lsb / ($reference / 8) - 1)
let first = idac[0]
let last = idac[31]
let reference = $reference
echo "iref_ua = $&reference"
echo "idac_code0_ua = $&first"
echo "idac_code31_ua = $&last"
echo "lsb_ua = $&lsb"
echo "lsb_error_pct = $&gain"
echo "inl_lsb = $&inl"
echo "dnl_lsb = $&dnl"
.endc
.end
