# Bleed replica out of headroom at 1.62 V

## Failure

The first bleed replica (pMOS diode W=40 L=0.5 with a 2.3 k source resistor, fed by vbn units) put its gate at 0.23 V at tt, and its vbn units were 6 mV out of saturation at ss_hot and 39 mV out at the ss-MOS, low-resistor crossing, one code above the searched code. Run: ac bench with the headroom printout, schematic.

## Cause

pfet_01v8 needs about 1.0 V of VSG at 3 Idac per unit with its n-well on vdd and 0.35 V on its degeneration resistor, which leaves the vbn units' drains near 0.2 V at 1.62 V. More degeneration lowers the bleed's noise (its noise current tends to 4kT/R) but takes the same headroom.

## Fix

- The bleed units are short (L=0.25) and carry 2 Idac each, which lowers VSG by about 0.1 V. A narrow unit (W=12) also keeps its drain capacitance on rf_out small.
- The degeneration drops 0.22 V at tt (2.2 k at 2 Idac).

The replica's vbn units then keep more than the stack's least margin (72 mV over 30 samples at ss_hot) and 80 mV at the ss-MOS, low-resistor crossing. Their gate node is filtered (20 k, 2 pF to vdd) before the bleed, so the replica adds 0.02 to 0.04 to F.
