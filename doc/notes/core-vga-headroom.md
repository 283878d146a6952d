# vga replica out of headroom at ss_hot

## Failure

In the first operating point at ss_hot (1.62 V, 85 C), the pMOS that feeds the MA gate replica (MPB2, then W=20 L=0.5) left saturation once the code passed 9. vga stopped at about 1.46 V, rf_out stopped rising, and MB's drain margin shrank as rf_in rose with the current. Re(Zin) never came below 65 ohm, and the gain at 1 GHz peaked at 10.4 dB. Run: a code sweep of the core with the bench DAC, schematic, ss_hot.

## Cause

The stack is rf_in (0.28 V with a 270 ohm sink) plus MB's drain voltage, plus MA's VGS (about 1.05 V at ss_hot with its body on its source), plus the pMOS source under vdd. At 1.62 V that left under 0.1 V for the pMOS.

## Fix

- The sink went from 270 to 250 ohm (six 1.5 k units), which lowers rf_in by about 20 mV at the same current.
- The vbn pMOS mirror (MPB0..MPB2) went to W=80 L=0.5 so it saturates closer to vdd.
- rf_out follows twice rf_in (eight replica units), so MB's drain margin scales with current and stays above 0.12 V at every corner.

At ss_hot MPB2 is now 9 mV inside saturation at the searched code and MB keeps 0.125 V. This is the core's tightest point; a higher stack current at ss_hot would push it out again.
