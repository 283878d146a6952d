* VIRMA analog macro: core, DAC, comparator and power-down with the kit interface cells

* Connectivity only, so that it can serve as the layout's reference. The well
* junctions that the extraction does not see and the wires between the leaves
* are in virma_loads, which every bench adds in both views.
.subckt virma_analog vdd vss rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo

* BIAS AND POWER-DOWN
xpowerdown vdd vss pd iref iref_int vmaster vbn vbp vbc vgb vga rf_out vbl virma_powerdown
xdac vdd vss iref_int bit4 bit3 bit2 bit1 bit0 vmaster vbn vbp vbc virma_dac

* SIGNAL PATH AND GM REPLICA
xcore vdd vss rf_in rf_out vmaster vgb vga sense_p sense_n vbl core_out gain_lo virma_core
xbias vdd vss vbn vgb vga vbl sar virma_bias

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

.ends
