VIRMA model bench: trim search, the loaded core's two-port at the characterised codes in both gain settings, and the gain at the searched code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}

.include $ROOT/benches/bench_reference.inc

.include $ROOT/benches/control_pins.inc

* PORTS
* Each pin sits behind 1 nF and 50 ohm, and a zero-volt source at the pin
* senses its current. The 250 fF load is inside the port, so y22 is the
* loaded core's. Driving port 1 and then port 2 gives the four y-parameters.
vdrive1 src1 0 dc 0 ac 1
rport1 src1 n1 50
ccouple n1 pin1 1n
vsense1 pin1 rf_in dc 0
vdrive2 src2 0 dc 0 ac 0
rport2 src2 n2 50
cblock n2 pin2 1n
vsense2 pin2 rf_out dc 0
cload rf_out 0 250f

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
.include $ROOT/benches/macro_loads.inc

* COMPARATOR START STATE
* The first stage is set to out high (cmp low), the state that keeps a trial bit.
.ic v(xmacro.xcomparator.drain_p)={vdd - 0.7} v(xmacro.xcomparator.drain_n)={vdd - 0.2}

.control
set num_threads=1
.include $ROOT/benches/well_diodes.control
set wr_vecnames
set wr_singlescale

.include $ROOT/benches/trim_search.control
echo "code = $searched"

* TWO-PORT AT THE CHARACTERISED CODES
* In each gain setting, gain_lo low first. The code of the search stays, as
* the macro keeps it over a change of gain_lo.
foreach setting 0 1
  let level = $setting * $logic_high
  alter vgain_lo dc = $&level
  foreach step 0 4 8 12 16 20 24 28 31
    let code = $step
.include $ROOT/benches/set_code.control

    foreach port 1 2
      strcmp is_first $port 1
      if $is_first = 0
        alter vdrive1 acmag = 1
        alter vdrive2 acmag = 0
      else
        alter vdrive1 acmag = 0
        alter vdrive2 acmag = 1
      end
      ac dec 20 30e6 1.2e9
      let v1_re = real(v(rf_in))
      let v1_im = imag(v(rf_in))
      let v2_re = real(v(rf_out))
      let v2_im = imag(v(rf_out))
      let i1_re = real(i(vsense1))
      let i1_im = imag(i(vsense1))
      let i2_re = real(i(vsense2))
      let i2_im = imag(i(vsense2))
      wrdata port{$port}_gain{$setting}_code{$step}.dat v1_re v1_im v2_re v2_im i1_re i1_im i2_re i2_im
      destroy
    end
  end

  * GAIN AT THE SEARCHED CODE
  * As the ac bench measures it: port 2 open, v(rf_out)/v(rf_in) at 300 MHz.
  let code = $searched
.include $ROOT/benches/set_code.control
  alter vdrive1 acmag = 1
  alter vdrive2 acmag = 0
  alter rport2 r = 1e12
  ac lin 1 300e6 300e6
  let v1_re = real(v(rf_in))
  let v1_im = imag(v(rf_in))
  let v2_re = real(v(rf_out))
  let v2_im = imag(v(rf_out))
  wrdata searched_gain{$setting}.dat v1_re v1_im v2_re v2_im
  destroy
  alter rport2 r = 50
end
echo "model bench: done"
.endc
.end
