# Gain at the lowest searched codes under mismatch

## Failure

Over 30 mismatch samples at ss_cold, two samples whose search lands at code 4 (four codes under the nominal one) gave 9.44 dB at 1 GHz one code lower, with the bleed on half of the stack, MA at W=30 L=0.4 and rf_out at 12/7 rf_in. The gain at 50 MHz was 12.8 dB, so the loss is the output pole. Run: `signoff sim signoff/virma.toml ac --corner ss_cold --samples 30`, schematic.

## Cause

At 1 GHz the gain tends to (ga + gb)/|ga + jωCout|. At the lowest codes gb is small (the trim lands low because of the replica's own mismatch), and MB's Vds is only 0.7 rf_in, about 0.12 V, so its gds and drain capacitance load rf_out. MA's ga near ωCout also lowers the gain near 1 GHz.

## Fix

- rf_out has a floor at vgb less the VGS of the wide weak-inversion follower MF, which holds MB 70 to 100 mV in saturation at every code (9.44 to 9.79 dB).
- The bleed units were narrowed from W=32 L=0.35 to W=12 L=0.25 (9.89 to 9.96 dB).
- MA carries 10/24 of the stack at W=25 instead of 12/24 at W=30, which lowers ga to about 3.6 mS at tt (9.96 to 10.54 dB). IIP3 at ss_cold then falls from -9.4 to -11.5 dBm (see the note on IIP3 with MA in moderate inversion).

The least gain over 30 samples is now 10.57 dB at ss_cold, 11.15 dB at ss_hot and 12.59 dB at ff_cold.
