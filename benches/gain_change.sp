VIRMA gain change bench: gain_lo raised and lowered on a held code, -40 dBm tone at 300 MHz

.include $ROOT/spice/virma_analog.spice

* SUPPLY
vdd vdd 0 {vdd}

.include $ROOT/benches/bench_reference.inc

* CONTROL PINS
* pd low and the code held through 1 kohm, as in the other benches. gain_lo
* rises at 100 ns and falls at 1100 ns, with the logic's 200 ps edges.
vpd pd_source 0 dc 0
rpd pd_source pd 1k
vgain_lo gain_lo_source 0 pwl(0 0 100n 0 100.2n {vdd} 1100n {vdd} 1100.2n 0)
rgain_lo gain_lo_source gain_lo 1k
vcode4 code4_source 0 dc 0
vcode3 code3_source 0 dc 0
vcode2 code2_source 0 dc 0
vcode1 code1_source 0 dc 0
vcode0 code0_source 0 dc 0
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
ccmp cmp 0 2f

* TONE
* 2 mV EMF behind 50 ohm is -40 dBm of available power.
vsrc src 0 dc 0 sin(0 2m 300e6) ac 1
rsrc src n1 50 temp=16.85
ccouple n1 rf_in 1n
cload rf_out 0 250f

xmacro vdd 0 rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
.include $ROOT/benches/macro_loads.inc

* COMPARATOR START STATE
* The first stage is set to out high (cmp low), the state that keeps a trial bit.
.ic v(xmacro.xcomparator.drain_p)={vdd - 0.7} v(xmacro.xcomparator.drain_n)={vdd - 0.2}

.control
.include $ROOT/benches/well_diodes.control
set wr_vecnames
set wr_singlescale
option sparse

* SEARCH IN THE HIGH-GAIN SETTING
* The tone is off during the search. The code is then held through both
* changes of gain_lo, with no new search.
alter @vsrc[sin] = [ 0 0 300e6 ]
.include $ROOT/benches/trim_search.control
echo "code = $searched"
let code = $searched
.include $ROOT/benches/set_code.control

* BOTH CHANGES, WITH AND WITHOUT THE TONE
* The quiet run's rf_in and rf_out are subtracted from the toned run's, so the
* bias transients cancel and the gain track holds the tone alone.
* core_out and both gate networks are kept from the toned run to show the
* hand-over between the bleed and MA2.
alter @vsrc[sin] = [ 0 2m 300e6 ]
save rf_in rf_out gain_lo xmacro.core_out xmacro.xcore.ga2 xmacro.xcore.blf
tran 104.1666667p 2100n 0 104.1666667p
linearize rf_in rf_out gain_lo xmacro.core_out xmacro.xcore.ga2 xmacro.xcore.blf
set toned_plot = $curplot
wrdata change_nodes.dat gain_lo xmacro.core_out xmacro.xcore.ga2 xmacro.xcore.blf
alter @vsrc[sin] = [ 0 0 300e6 ]
save rf_in rf_out
tran 104.1666667p 2100n 0 104.1666667p
linearize rf_in rf_out
let rf_in = {$toned_plot}.rf_in - v(rf_in)
let rf_out = {$toned_plot}.rf_out - v(rf_out)
wrdata change.dat rf_in rf_out
destroy all
save all

* SETTLED GAIN IN EACH SETTING
foreach setting high low
  strcmp is_low $setting low
  if $is_low = 0
    alter @vgain_lo[pwl] = [ 0 $logic_high ]
  else
    alter @vgain_lo[pwl] = [ 0 0 ]
  end
  ac lin 1 300e6 300e6
  set table = change_{$setting}.dat
.include $ROOT/benches/port_table.control
  destroy
end
.endc
.end
