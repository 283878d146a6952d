VIRMA ac bench: trim search, then gain, S11 and NF at the searched code and its neighbours

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}

.include $ROOT/benches/bench_reference.inc

.include $ROOT/benches/control_pins.inc

* SOURCE AND PORTS
* The source resistor is noiseless and its 290 K noise is added by the post
* script, because ngspice's .noise puts a resistor with temp=16.85 at 317 K.
* Port 1 sits behind it and port 2 behind a DC block. Both stay open (1e12 ohm)
* until the two-port run.
vsrc src 0 dc 0 ac 1
rsrc src n1 50 noisy=0
vport1 n1 0 dc 0 ac 0 portnum 1 z0=1e12
ccouple n1 rf_in 1n
cblock rf_out p2 1n
vport2 p2 0 dc 0 ac 0 portnum 2 z0=1e12
cload rf_out 0 250f

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
.include $ROOT/benches/macro_loads.inc
.include $ROOT/benches/stack_probes.inc

* COMPARATOR START STATE
* The first stage is set to out high (cmp low), the state that keeps a trial bit.
.ic v(xmacro.xcomparator.drain_p)={vdd - 0.7} v(xmacro.xcomparator.drain_n)={vdd - 0.2}

.control
.include $ROOT/benches/well_diodes.control
set nmos_stack = ( mbr mar mf mnb mnl )
set pmos_stack = ( mpb0 mpb1 mpb2 mplr )
set wr_vecnames
set wr_singlescale
option sparse

.include $ROOT/benches/trim_search.control
echo "code = $searched"

* GAIN, S11 AND NF AT THE SEARCHED CODE AND ITS NEIGHBOURS
* The stack and its gate bias are also checked for saturation at the three
* codes: headroom_mv is the least vds - vdsat among them.
set reset_code = 10
set headroom_mv = 10000
foreach label below searched above reset
  strcmp is_below $label below
  strcmp is_above $label above
  strcmp is_reset $label reset
  let code = $searched
  if $is_below = 0
    let code = code - 1
  end
  if $is_above = 0
    let code = code + 1
  end
  if $is_reset = 0
    let code = $reset_code
  end
.include $ROOT/benches/set_code.control

  ac dec 20 50e6 1e9
  set table = ac_{$label}.dat
.include $ROOT/benches/port_table.control
  destroy

  if $is_reset <> 0
    noise v(rf_out) vsrc dec 10 100e6 1e9
    setplot noise1
    wrdata noise_{$label}.dat inoise_spectrum
    destroy all

    op
    foreach device $nmos_stack
      let margin = 1000 * (@m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe_{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      echo "margin of $device at $label: $&margin mV"
      if margin < $headroom_mv
        set headroom_mv = "$&margin"
        set headroom_device = "$device at $label"
      end
    end
    foreach device $pmos_stack
      let margin = 1000 * (abs(@m.xprobe_{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
      echo "margin of $device at $label: $&margin mV"
      if margin < $headroom_mv
        set headroom_mv = "$&margin"
        set headroom_device = "$device at $label"
      end
    end

    * MB, MA and the bleed take their vdsat from the copies of their replicas,
    * which run at the same current density and VGS, and their vds from the
    * core's nodes.
    let margin_mb = 1000 * (v(xmacro.core_out) - v(rf_in) - @m.xprobe_mbr.msky130_fd_pr__nfet_01v8[vdsat])
    let margin_ma = 1000 * (v(vdd) - v(xmacro.core_out) - @m.xprobe_mar.msky130_fd_pr__nfet_01v8[vdsat])
    let margin_mpl = 1000 * (v(xmacro.xcore.sl) - v(xmacro.core_out) - abs(@m.xprobe_mplr.msky130_fd_pr__pfet_01v8[vdsat]))
    foreach device mb ma mpl
      let margin = margin_{$device}
      echo "margin of xcore.$device at $label: $&margin mV"
      if margin < $headroom_mv
        set headroom_mv = "$&margin"
        set headroom_device = "xcore.$device at $label"
      end
    end
    destroy
  end
end

echo "headroom_mv = $headroom_mv"
echo "least headroom: $headroom_device"

* K AND B1 AT THE SEARCHED CODE
let code = $searched
.include $ROOT/benches/set_code.control
.include $ROOT/benches/two_port.control
.endc
.end
