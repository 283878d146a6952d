* VIRMA macro: the analog assembly and the routed search logic

.subckt virma vdd vss rf_in rf_out iref pd clk done gain_lo
xanalog vdd vss rf_in rf_out iref pd cmp code4 code3 code2 code1 code0 gain_lo virma_analog
xsearch vdd vss clk pd cmp code4 code3 code2 code1 code0 done virma_search
.ends
