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

## Revisited: searched code under mismatch and the ss-MOS, low-resistor crossing

### Failure

With the sizes above, MPB2 was 26 mV out of saturation one code above the searched code at ss_hot (ac bench, no mismatch), and 53 mV out at the crossing with ss MOS, low resistors, 85 C and 1.62 V, where the search lands at code 22 and the gain fell to 6.9 dB. Over 30 mismatch samples at ss_hot a sample that lands three or four codes above the nominal one loses about 1 dB.

### Cause

The stack needs rf_in + MB's Vds + MA's VGS + MPB2's Vds under vdd. MA carried the whole stack current at gm/ID near 5, so its VGS was about 1.0 V at ss_hot and rose with every code. rf_out at twice rf_in gave MB more Vds than it needs at high current and too little at low current.

### Fix

- A bleed from vdd carries 14/24 of MB's current (see the core operating point note), so MA's VGS falls by about 0.2 V at the same current density of its replica.
- rf_out follows the higher of 4/3 rf_in and a floor at vgb less the VGS of a wide weak-inversion follower (MF in virma_bias). MB's Vds then tracks its own VGS, and its margin stays at 70 to 100 mV at every code and corner, instead of growing with the current.
- The sink went from 250 to 214 ohm (unit L 8.25 to 7 um) to lower rf_in.

The ac bench now prints headroom_mv, the least vds - vdsat of MB, MA, MBR, MAR, MF, the vbn units, MPB0 to MPB2 and the bleed and its replica at the searched code and its neighbours. The least margins, all on MB, are 72 mV over 30 samples at ss_hot, 74 mV over 30 samples at ss_cold and 84 mV over 30 samples at ff_cold, and 69 mV at the ss-MOS, low-resistor crossing (MPB2 74 mV, the bleed replica 80 mV there). Three of those samples (one at ss_hot, two at ss_cold) stop in the trim search with "no comparator decision", because its test for a missing decision (v(cmp) below zero) also trips on a valid low cmp of about -70 pV. Their figures come from a run with that test set to -0.1 V in a working copy, and the bench itself is unchanged. The same test stops the ss-MOS, high-supply, cold crossing.
