* VIRMA analog macro: core, DAC, comparator and power-down with the kit interface cells

.subckt virma_analog vdd vss rf_in rf_out iref pd cmp code4 code3 code2 code1 code0

* BIAS AND POWER-DOWN
xpowerdown vdd vss pd iref iref_int vmaster vbn vbp vbc vgb vga rf_out vbl virma_powerdown
xdac vdd vss iref_int bit4 bit3 bit2 bit1 bit0 vmaster vbn vbp vbc virma_dac

* SIGNAL PATH AND GM REPLICA
xcore vdd vss rf_in rf_out vmaster vgb vga sense_p sense_n vbl virma_core
xwells vdd vss rf_out virma_core_wells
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
* Estimates, at about 0.1 fF/um over assumed lengths of the routes between the
* leaves (the bias lines 100 to 200 um). The core's own wiring, rf_in, rf_out
* and the sense nodes included, comes from its extraction.
cwire_vmaster vmaster vss 10f
cwire_vbn vbn vss 20f
cwire_vbc vbc vss 10f
cwire_decision decision vss 2f
cwire_bit4 bit4 vss 5f
cwire_bit3 bit3 vss 5f
cwire_bit2 bit2 vss 5f
cwire_bit1 bit1 vss 5f
cwire_bit0 bit0 vss 5f

.ends

* WELL JUNCTIONS OF THE DRAWN CORE
* MA's p-well in its deep n-well, and that well on the substrate. Magic does not
* extract these junctions, so they stand here at the drawn sizes that the core's
* layout script prints. The p-well sits on MA's source core_out, inside the core,
* and is placed on rf_out here, on the far side of RO. That is the pessimistic
* side for stability: K of the core alone at ss_hot, code 0, is 3.84 here and
* 4.22 with the junction on core_out.
.subckt virma_core_wells vdd vss rf_out
xdpwa rf_out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60.4 perim=31.1
xddna vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=103.4 perim=40.7
.ends
