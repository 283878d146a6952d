* VIRMA loads: well junctions that the extraction does not see, and wires between the leaves

.subckt virma_loads vdd vss core_out sar vmaster vbn vbc decision bit4 bit3 bit2 bit1 bit0

* CORE WELLS
* MA's p-well sits on its source core_out, inside a deep n-well at vdd. Sizes as
* layout/virma_core.tcl prints them.
xdpwa core_out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=60.4 perim=31.1
xddna vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=103.4 perim=40.7

* BIAS WELLS
* The MA replica's p-well sits on its source sar, inside a deep n-well at vdd.
* Sizes as layout/virma_bias.tcl prints them.
xdpwr sar vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=51.2 perim=28.7
xddnr vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=91.4 perim=38.3

* WIRES BETWEEN THE LEAVES
* Estimates, at about 0.1 fF/um over assumed lengths of the routes (the bias
* lines 100 to 200 um). Each leaf's own wiring comes from its extraction.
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
