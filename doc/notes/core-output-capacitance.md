# Gain at 1 GHz lost to MA's gate capacitance

## Failure

With MA at W=40 L=1 (chosen to cut its flicker noise), the gain at 1 GHz at the searched code fell to 9.92 dB at ss_cold and 9.88 dB at ss_hot, below the 10 dB limit, although the gain at 50 MHz rose to 12.7 dB. Run: `benches/blocks/core_op.sp`, schematic, ss_cold and ss_hot.

## Cause

MA's gate follows rf_in through Cc, and its source is rf_out, so its Cgs loads rf_out with (1 - 1/A) Cgs, about 0.8 Cgs. At L=1 and W=40 that is an estimated 180 fF beside the 250 fF load.

## Fix

MA went back to W=30 L=0.5 (Cgs 81 fF, gain at 1 GHz 10.3 dB at ss_cold and 11.0 dB at ss_hot). Its flicker share at 100 MHz is then 0.8, which is part of why the noise figure misses its limit (see the core noise figure note).
