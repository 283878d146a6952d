* VIRMA loads: well junctions that the extraction does not see, and wires between the leaves

.subckt virma_loads vdd vss core_out sar vmaster vbn vbc decision bit4 bit3 bit2 bit1 bit0
+ vbp vgb vga vbl iref_int sense_p sense_n rf_in rf_out

* CORE WELLS
* MA's and MA2's p-well sits on their source core_out, inside a deep n-well at
* vdd. Sizes as layout/virma_core.tcl prints them.
xdpwa core_out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=83.2 perim=36.9
xddna vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=133.3 perim=46.5

* BIAS WELLS
* The MA replica's p-well sits on its source sar, inside a deep n-well at vdd.
* Sizes as layout/virma_bias.tcl prints them.
xdpwr sar vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=51.2 perim=28.7
xddnr vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=91.4 perim=38.3

* ROUTES OF THE TOP LEVEL
* Each net's capacitance in the extracted macro less that of the same ports
* in the leaves' own extractions, from `make route-caps` on the drawn macro
* (layout/virma.tcl). Coupling to other nets is taken to ground.
croute_vmaster vmaster vss 84.1f
croute_vbn vbn vss 36.7f
croute_vbp vbp vss 35.3f
croute_vbc vbc vss 70.8f
croute_vgb vgb vss 77.8f
croute_vga vga vss 84.0f
croute_vbl vbl vss 80.0f
croute_iref_int iref_int vss 48.6f
croute_sense_p sense_p vss 8.3f
croute_sense_n sense_n vss 10.1f
croute_decision decision vss 3.2f
croute_bit4 bit4 vss 8.1f
croute_bit3 bit3 vss 8.6f
croute_bit2 bit2 vss 8.2f
croute_bit1 bit1 vss 10.1f
croute_bit0 bit0 vss 13.0f
croute_rf_in rf_in vss 1.4f
croute_rf_out rf_out vss 8.5f

.ends
