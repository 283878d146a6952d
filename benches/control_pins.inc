* CONTROL PINS
* pd low, gain_lo static at the parameter gain_lo (0 for high gain, 1 for low),
* and the code held by DC levels through 1 kohm, as the logic holds it.
.param gain_lo = 0
vpd pd_source 0 dc 0
rpd pd_source pd 1k
vgain_lo gain_lo_source 0 dc {gain_lo * vdd}
rgain_lo gain_lo_source gain_lo 1k
vcode4 code4_source 0 dc 0
vcode3 code3_source 0 dc 0
vcode2 code2_source 0 dc 0
vcode1 code1_source 0 dc 0
vcode0 code0_source 0 dc 0
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
ccmp cmp 0 2f
