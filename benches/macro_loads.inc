* LOADS OF THE MACRO
* Joined to the macro's inner nets by their hierarchical names.
.include $ROOT/spice/virma_loads.spice
xloads vdd 0 xmacro.core_out xmacro.sar xmacro.vmaster xmacro.vbn xmacro.vbc xmacro.decision
+ xmacro.bit4 xmacro.bit3 xmacro.bit2 xmacro.bit1 xmacro.bit0
+ xmacro.vbp xmacro.vgb xmacro.vga xmacro.vbl xmacro.iref_int xmacro.sense_p xmacro.sense_n
+ rf_in rf_out virma_loads
