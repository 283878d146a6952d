Passive network of known S11 under the 250 fF load, measured as the ac bench measures

* SOURCE AND PORTS, AS IN THE AC BENCH
vsrc src 0 dc 0 ac 1
rsrc src n1 50 temp=16.85
vport1 n1 0 dc 0 ac 0 portnum 1 z0=1e12
ccouple n1 rf_in 1n
cblock rf_out p2 1n
vport2 p2 0 dc 0 ac 0 portnum 2 z0=1e12
cload rf_out 0 250f

* NETWORK
rshunt rf_in 0 60
rseries rf_in rf_out 200

.control
set wr_vecnames
set wr_singlescale

ac dec 20 50e6 1e9
let src_re = real(v(src))
let src_im = imag(v(src))
let n1_re = real(v(n1))
let n1_im = imag(v(n1))
let rf_in_re = real(v(rf_in))
let rf_in_im = imag(v(rf_in))
let rf_out_re = real(v(rf_out))
let rf_out_im = imag(v(rf_out))
wrdata ac_searched.dat src_re src_im n1_re n1_im rf_in_re rf_in_im rf_out_re rf_out_im

alter rsrc r=1e12
alter vport1 z0=50
alter vport2 z0=50
sp dec 20 10e6 10e9
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
wrdata sp.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
.endc
.end
