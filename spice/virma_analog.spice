* VIRMA analog macro: core, DAC, comparator and power-down with the kit interface cells

.subckt virma_analog vdd vss rf_in rf_out iref pd cmp code4 code3 code2 code1 code0

* BIAS AND POWER-DOWN
xpowerdown vdd vss pd iref iref_int vmaster vbn vbp vbc vgb vga rf_out vbl virma_powerdown
xdac vdd vss iref_int bit4 bit3 bit2 bit1 bit0 vmaster vbn vbp vbc virma_dac

* SIGNAL PATH AND GM REPLICA
xcore vdd vss rf_in rf_out vbn vmaster vgb vga sense_p sense_n vbl virma_core
xbias vdd vss vbn vgb vga vbl virma_bias

* TRIM COMPARATOR
* Inputs are crossed so that cmp is high when the replica gm is above target.
xcomparator vdd vss sense_n sense_p vbc decision virma_comparator
xcmp decision vss vss vdd vdd cmp sky130_fd_sc_hd__inv_2

* CODE BUFFERS
xbuffer4 code4 vss vss vdd vdd bit4 sky130_fd_sc_hd__buf_2
xbuffer3 code3 vss vss vdd vdd bit3 sky130_fd_sc_hd__buf_2
xbuffer2 code2 vss vss vdd vdd bit2 sky130_fd_sc_hd__buf_2
xbuffer1 code1 vss vss vdd vdd bit1 sky130_fd_sc_hd__buf_2
xbuffer0 code0 vss vss vdd vdd bit0 sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
* Routing before layout, at about 0.1 fF/um over assumed lengths (rf_in 300 um,
* rf_out 150 um, the bias lines 100 to 200 um).
cwire_rf_in rf_in vss 30f
cwire_rf_out rf_out vss 15f
cwire_vmaster vmaster vss 10f
cwire_vbn vbn vss 20f
cwire_sense_p sense_p vss 5f
cwire_sense_n sense_n vss 5f
cwire_vbc vbc vss 10f
cwire_decision decision vss 2f
cwire_bit4 bit4 vss 5f
cwire_bit3 bit3 vss 5f
cwire_bit2 bit2 vss 5f
cwire_bit1 bit1 vss 5f
cwire_bit0 bit0 vss 5f

.ends
