VIRMA macro powerdown bench: supply current of the whole macro with pd asserted and the clock running

* SUPPLY
vdd vdd 0 {vdd}
.include $ROOT/benches/bench_reference.inc

* POWER-DOWN
vpd pd_source 0 dc {vdd}
rpd pd_source pd 1k

* The clock runs through power-down.
.include $ROOT/benches/clock.inc

* LNA PORTS
vsrc src 0 dc 0
rsrc src n1 50 temp=16.85
ccouple n1 rf_in 1n
cload rf_out 0 250f
cdone done 0 2f

vgain_lo gain_lo 0 dc 0
xmacro vdd 0 rf_in rf_out iref pd clock done gain_lo virma

* WELL LOADS
* The extraction of the whole macro holds the routes between the leaves, so the
* route ports of the loads are tied to ground and only the well junctions remain.
.include $ROOT/spice/virma_loads.spice
xloads vdd 0 xmacro.xanalog.core_out xmacro.xanalog.sar 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 virma_loads

.control
.include $ROOT/benches/well_diodes.control
option sparse
save i(vdd)
tran 0.1n 600n
meas tran supply_current avg i(vdd) from=200n to=600n
let idd_ua = -supply_current * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
