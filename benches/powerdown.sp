VIRMA powerdown bench: supply current with pd asserted and the clock running

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}
.include $ROOT/benches/bench_reference.inc

* POWER-DOWN
vpd pd_source 0 dc {vdd}
rpd pd_source pd 1k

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

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 virma_analog
.include $ROOT/benches/macro_loads.inc

.control
.include $ROOT/benches/well_diodes.control
option sparse
save i(vdd) vdd iref rf_out rf_in done
foreach node iref_int vmaster vbn vbc vgb vga rf_out
  save @m.xmacro.xpowerdown.xmc_{$node}.msky130_fd_pr__nfet_01v8[id]
end
foreach node vbp vbl
  save @m.xmacro.xpowerdown.xmc_{$node}.msky130_fd_pr__pfet_01v8[id]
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
  meas tran clamp avg @m.xmacro.xpowerdown.xmc_{$node}.msky130_fd_pr__nfet_01v8[id] from=200n to=600n
  let clamp_na = clamp * 1e9
  echo "clamp_{$node}_na = $&clamp_na"
end
foreach node vbp vbl
  unlet clamp
  meas tran clamp avg @m.xmacro.xpowerdown.xmc_{$node}.msky130_fd_pr__pfet_01v8[id] from=200n to=600n
  let clamp_na = clamp * 1e9
  echo "clamp_{$node}_na = $&clamp_na"
end
.endc
.end
