# IIP3 lost with MA in moderate inversion

## Failure

With the bleed carrying three quarters of MB's current and MA at W=60 L=0.4 on the remaining quarter (gm/ID near 15), IIP3 fell to -15.3 dBm at tt and -17.0 dBm at ss_cold, against the specification's -12 dBm. The first circuit had -6.3 dBm at its worst corner. Run: `signoff sim signoff/virma.toml linearity --corner tt` and `--corner ss_cold`, schematic, no mismatch.

## Cause

MA's gate-source voltage swings by (gain - 1) times the input, so MA's overdrive sets the core's third-order distortion. In moderate inversion the overdrive is about 0.1 V and gm3/gm is large. A larger gain makes it worse, since the swing grows with it.

## Fix

MA carries more of the stack again and runs nearer strong inversion. We measured IIP3 at ss_cold against MA's share of the stack (bleed units of 2 or 3 Idac, sink 214 to 250 ohm):

| MA | share of the stack | IIP3 tt (dBm) | IIP3 ss_cold (dBm) |
|---|---|---|---|
| W=60 L=0.4 | 6/24 | -15.3 | -17.0 |
| W=36 L=0.4 | 9/24 | -9.6 | -13.5 |
| W=27.5 L=0.4 | 10/24 | | -11.8 |
| W=25 L=0.4 | 10/24 | -6.3 | -11.5 |
| W=20 L=0.4 | 10/24 | | -10.6 |
| W=30 L=0.4 | 12/24 | -4.8 | -9.4 |
| W=30 L=0.5 | 15/24 | -3.1 | -6.3 |

The kept design runs MA at W=25 L=0.4 on 10/24 of the stack, because 12/24 left the gain at 9.96 dB for the mismatch sample that lands lowest at ss_cold (see the note on gain at the lowest searched codes) and W=20 left the vga replica 33 mV of margin at the ss-MOS, low-resistor crossing. Its IIP3 is -11.5 dBm at ss_cold, the worst of the five corners, and -11.5 dBm at the worst crossing that could be run (ff MOS, high resistors, -40 C, 1.98 V, where the search lands at code 5). The margin at ss_cold is 0.5 dB, so any later change to MA, the bleed or the gain must be checked with the linearity bench there first.
