VIRMA gain step budget: the loaded core's y-parameters in both gain settings, with MA2's idle load and the ideal ga scaling split out

.include $ROOT/spice/virma_analog.spice

* SUPPLIES
* The fixtures below have a supply of their own, so that i(vdd) is the macro's.
vdd vdd 0 {vdd}
vfixture fixture 0 {vdd}

.include $ROOT/benches/bench_reference.inc

.include $ROOT/benches/control_pins.inc

* SOURCE AND LOAD
* The source only serves the search. It is opened before the small-signal runs,
* which drive the input and core_out with AC currents and read the open-port
* impedances, so the DC levels are untouched.
vsrc src 0 dc 0
rsrc src n1 50
ccouple n1 rf_in 1n
cload rf_out 0 250f
iport1 0 rf_in dc 0 ac 0
iport2 0 xmacro.core_out dc 0 ac 0

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
.include $ROOT/benches/macro_loads.inc

* FOLLOWER UNIT, ON
* A copy of MA with its own coupling capacitor and gate resistor, on ports held
* at the core's DC levels. Its y-parameters, times a scale, add to the core's.
vfa1 fa1 0 dc 0 ac 0
vfa2 fa2 0 dc 0 ac 0
vfa_bias fa_bias 0 dc 0
xfa_m fixture fa_g fa2 fa2 sky130_fd_pr__nfet_01v8 L=0.4 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 mult=1
xfa_cc fa1 fa_g sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
xfa_ra fa_g fa_bias 0 sky130_fd_pr__res_high_po W=0.35 L=13.5 mult=1

* MA2, IDLE
* A copy of MA2 with CC2 and RA2 as in the core, its gate resistor at vss, on
* ports at the high-gain DC levels. The core's y-parameters less this copy's
* are the core without MA2.
vfo1 fo1 0 dc 0 ac 0
vfo2 fo2 0 dc 0 ac 0
xfo_m fixture fo_g fo2 fo2 sky130_fd_pr__nfet_01v8 L=0.25 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.009667 nrs=0.009667 sa=0 sb=0 sd=0 mult=1
xfo_cc fo_g fo1 sky130_fd_pr__cap_mim_m3_2 W=50 L=50 MF=1
xfo_ra 0 fo_g 0 sky130_fd_pr__res_high_po W=0.35 L=13.5 mult=1

* MA2'S WELL
* The growth of MA's p-well that the loads include adds for MA2's fingers.
vfw fw 0 dc 0 ac 0
xfw fw fixture sky130_fd_pr__model__parasitic__diode_pw2dn area=37.2 perim=12.6

* COMPARATOR START STATE
.ic v(xmacro.xcomparator.drain_p)={vdd - 0.7} v(xmacro.xcomparator.drain_n)={vdd - 0.2}

.control
.include $ROOT/benches/well_diodes.control
altermod xfw:diodeint rs=0
set wr_vecnames
set wr_singlescale
option sparse

.include $ROOT/benches/trim_search.control
echo "code = $searched"
let code = $searched
.include $ROOT/benches/set_code.control

* OPERATING POINT IN BOTH SETTINGS
* MA2's capacitances are read in the high-gain setting, where it idles.
foreach setting high low
  strcmp is_low $setting low
  if $is_low = 0
    alter vgain_lo dc = $logic_high
  else
    alter vgain_lo dc = 0
  end
  op
  let level_in = v(rf_in)
  let level_out = v(xmacro.core_out)
  let ma_ua = 1e6 * @m.xmacro.xcore.xma.msky130_fd_pr__nfet_01v8[id]
  let ma2_ua = 1e6 * @m.xmacro.xcore.xma2.msky130_fd_pr__nfet_01v8[id]
  let mb_ua = 1e6 * @m.xmacro.xcore.xmb.msky130_fd_pr__nfet_01v8[id]
  let ga_ms = 1e3 * @m.xmacro.xcore.xma.msky130_fd_pr__nfet_01v8[gm]
  let ga2_ms = 1e3 * @m.xmacro.xcore.xma2.msky130_fd_pr__nfet_01v8[gm]
  let gb_ms = 1e3 * (@m.xmacro.xcore.xmb.msky130_fd_pr__nfet_01v8[gm] + @m.xmacro.xcore.xmb.msky130_fd_pr__nfet_01v8[gmbs])
  let gds_b_ms = 1e3 * @m.xmacro.xcore.xmb.msky130_fd_pr__nfet_01v8[gds]
  let vdd_ma = -1e3 * i(vdd)
  echo "v_rf_in_{$setting} = $&level_in"
  echo "v_core_out_{$setting} = $&level_out"
  echo "ma_ua_{$setting} = $&ma_ua"
  echo "ma2_ua_{$setting} = $&ma2_ua"
  echo "mb_ua_{$setting} = $&mb_ua"
  echo "ga_ms_{$setting} = $&ga_ms"
  echo "ga2_ms_{$setting} = $&ga2_ms"
  echo "gb_ms_{$setting} = $&gb_ms"
  echo "gds_b_ms_{$setting} = $&gds_b_ms"
  echo "vdd_ma_{$setting} = $&vdd_ma"
  if $is_low <> 0
    let rest_level = v(xmacro.xcore.ga2)
    let ma2_vgs = rest_level - level_out
    echo "ma2_idle_vgs = $&ma2_vgs"
    foreach part cgb cgs cgd
      let val = 1e15 * abs(@m.xmacro.xcore.xma2.msky130_fd_pr__nfet_01v8[{$part}])
      echo "ma2_idle_{$part}_ff = $&val"
    end
    let val = 1e15 * abs(@m.xmacro.xcore.xma2.msky130_fd_pr__nfet_01v8[capbd])
    echo "ma2_idle_capbd_ff = $&val"
    alter vfa1 dc = $&level_in
    alter vfo1 dc = $&level_in
    alter vfa2 dc = $&level_out
    alter vfo2 dc = $&level_out
    alter vfw dc = $&level_out
    let level_vga = v(xmacro.vga)
    alter vfa_bias dc = $&level_vga
  end
  destroy
end

* TWO-PORTS
* Port 1 drives the input and every fixture's input port, port 2 core_out and
* every output port. The fixtures are separate circuits, so one run serves all.
alter rsrc r=1e12
foreach setting high low
  strcmp is_low $setting low
  if $is_low = 0
    alter vgain_lo dc = $logic_high
  else
    alter vgain_lo dc = 0
  end
  foreach port 1 2
    strcmp first $port 1
    if $first = 0
      alter iport1 acmag = 1
      alter iport2 acmag = 0
      alter vfa1 acmag = 1
      alter vfo1 acmag = 1
      alter vfa2 acmag = 0
      alter vfo2 acmag = 0
      alter vfw acmag = 0
    else
      alter iport1 acmag = 0
      alter iport2 acmag = 1
      alter vfa1 acmag = 0
      alter vfo1 acmag = 0
      alter vfa2 acmag = 1
      alter vfo2 acmag = 1
      alter vfw acmag = 1
    end
    foreach sweep band mid
      strcmp is_band $sweep band
      if $is_band = 0
        ac dec 20 50e6 1e9
      else
        ac lin 1 300e6 300e6
      end
      let in_re = real(v(rf_in))
      let in_im = imag(v(rf_in))
      let core_re = real(v(xmacro.core_out))
      let core_im = imag(v(xmacro.core_out))
      let out_re = real(v(rf_out))
      let out_im = imag(v(rf_out))
      let fa1_re = -real(i(vfa1))
      let fa1_im = -imag(i(vfa1))
      let fa2_re = -real(i(vfa2))
      let fa2_im = -imag(i(vfa2))
      let fo1_re = -real(i(vfo1))
      let fo1_im = -imag(i(vfo1))
      let fo2_re = -real(i(vfo2))
      let fo2_im = -imag(i(vfo2))
      let fw_re = -real(i(vfw))
      let fw_im = -imag(i(vfw))
      wrdata y_{$setting}_{$sweep}_{$port}.dat in_re in_im core_re core_im out_re out_im fa1_re fa1_im fa2_re fa2_im fo1_re fo1_im fo2_re fo2_im fw_re fw_im
      destroy
    end
  end
end
.endc
.end
