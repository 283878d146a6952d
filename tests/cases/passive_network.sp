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
set table = ac_searched.dat
.include ../../benches/port_table.control

.include ../../benches/two_port.control
.endc
.end
