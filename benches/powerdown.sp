VIRMA powerdown bench: supply current with pd asserted and the clock running

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}
.include $ROOT/benches/bench_reference.inc

* POWER-DOWN
* gain_lo is held by the receiver through power-down, at the parameter's level.
.param gain_lo = 0
vpd pd_source 0 dc {vdd}
rpd pd_source pd 1k
vgain_lo gain_lo_source 0 dc {gain_lo * vdd}
rgain_lo gain_lo_source gain_lo 1k

* The clock runs through power-down.
.include $ROOT/benches/clock.inc

* SEARCH LOGIC
* The flow's routed gate netlist in kit transistors, on the macro's supply.
.include $ROOT/build/flow/virma_search.spice
xsearch vdd 0 clock pd cmp code4 code3 code2 code1 code0 done virma_search
cdone done 0 2f

* LNA PORTS
vsrc src 0 dc 0
rsrc src n1 50 temp=16.85
ccouple n1 rf_in 1n
cload rf_out 0 250f

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
.include $ROOT/benches/macro_loads.inc

* CLAMP PROBES
* Copies of the clamps, each on buffered copies of its nodes, so that their
* currents read the same in either view. The devices of an extracted leaf are
* renumbered and cannot be probed by name. Each line ends with the leaf and
* the schematic device that it copies.
ecopy_pd copy_pd 0 pd 0 1
ecopy_pdb copy_pdb 0 xmacro.xpowerdown.pdb 0 1
ecopy_vdd copy_vdd 0 vdd 0 1
ecopy_iref_int copy_iref_int 0 xmacro.iref_int 0 1
ecopy_vmaster copy_vmaster 0 xmacro.vmaster 0 1
ecopy_vbn copy_vbn 0 xmacro.vbn 0 1
ecopy_vbc copy_vbc 0 xmacro.vbc 0 1
ecopy_vgb copy_vgb 0 xmacro.vgb 0 1
ecopy_vga copy_vga 0 xmacro.vga 0 1
ecopy_rf_out copy_rf_out 0 rf_out 0 1
ecopy_vbp copy_vbp 0 xmacro.vbp 0 1
ecopy_vbl copy_vbl 0 xmacro.vbl 0 1
xclamp_iref_int copy_iref_int copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_iref_int
xclamp_vmaster copy_vmaster copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_vmaster
xclamp_vbn copy_vbn copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_vbn
xclamp_vbc copy_vbc copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_vbc
xclamp_vgb copy_vgb copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_vgb
xclamp_vga copy_vga copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_vga
xclamp_rf_out copy_rf_out copy_pd 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_rf_out
xclamp_vbp copy_vbp copy_pdb copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_vbp
xclamp_vbl copy_vbl copy_pdb copy_vdd copy_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 $ virma_powerdown XMC_vbl

.control
.include $ROOT/benches/well_diodes.control
option sparse
save i(vdd) vdd iref rf_out rf_in done
foreach node iref_int vmaster vbn vbc vgb vga rf_out
  save @m.xclamp_{$node}.msky130_fd_pr__nfet_01v8[id]
end
foreach node vbp vbl
  save @m.xclamp_{$node}.msky130_fd_pr__pfet_01v8[id]
end
tran 0.1n 600n
meas tran supply_current avg i(vdd) from=200n to=600n
let idd_ua = -supply_current * 1e6
meas tran iref_v find v(iref) at=600n
meas tran rf_out_v find v(rf_out) at=600n
meas tran rf_in_v find v(rf_in) at=600n
echo "idd_ua = $&idd_ua"
echo "iref_v = $&iref_v"
echo "rf_out_v = $&rf_out_v"
echo "rf_in_v = $&rf_in_v"

* CLAMP CURRENTS
* A failed meas keeps its old value, so the result is cleared before each one.
foreach node iref_int vmaster vbn vbc vgb vga rf_out
  unlet clamp
  meas tran clamp avg @m.xclamp_{$node}.msky130_fd_pr__nfet_01v8[id] from=200n to=600n
  let clamp_na = clamp * 1e9
  echo "clamp_{$node}_na = $&clamp_na"
end
foreach node vbp vbl
  unlet clamp
  meas tran clamp avg @m.xclamp_{$node}.msky130_fd_pr__pfet_01v8[id] from=200n to=600n
  let clamp_na = clamp * 1e9
  echo "clamp_{$node}_na = $&clamp_na"
end
.endc
.end
