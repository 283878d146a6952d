.include $ROOT/benches/clock.inc

* SEARCH LOGIC
* Bridge thresholds at mid-supply; bridge and cosim delays are set to 100 ps,
* the order of a kit gate. The logic drives the code pins through 1 kohm.
abridge_in [clock pd cmp] [clock_d pd_d cmp_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p)
asearch [clock_d pd_d cmp_d] [done_d code4_d code3_d code2_d code1_d code0_d] null search
.model search d_cosim simulation="$ROOT/build/cosim/virma_search_cosim.so"
abridge_out [done_d code4_d code3_d code2_d code1_d code0_d] [done code4_logic code3_logic code2_logic code1_logic code0_logic] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=100p t_fall=100p)
cdone done 0 2f
rlink4 code4_logic code4 1k
rlink3 code3_logic code3 1k
rlink2 code2_logic code2 1k
rlink1 code1_logic code1 1k
rlink0 code0_logic code0 1k
