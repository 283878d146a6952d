# Trim balance follows R_ref's corner

## Failure

In the first full sizing (MA at W=40 L=0.5), the sense balance fell at code 3.9 at ss_cold, 7.4 at tt and 11.5 at ff_hot, while the code that gives Re(Zin) = 50 ohm stayed at 9.3 to 10.0 at all three. At ss_cold the core then ran at 0.65 of the tt current, and the gain at 1 GHz was 9.1 dB at the balance code. Run: a code sweep of the core with the bench DAC, schematic, tt, ss_cold and ff_hot.

## Cause

The replica sets gm = 2(1 - 1/sqrt(K))/R_ref, so the target gm moves with res_high_po's corner (+14 % at ss, -15 % at ff) and the current moves about twice as much. The core's own match at a given current barely moves, because the resistor sink also follows the resistor corner and offsets part of the change in MB.

## Fix

- MA went from W=40 to W=30 L=0.5, which lowers ga by about a fifth and raises the gain at the low-current corner.
- R_ref was set so that tt balances at code 9.2, where Re(Zin) = 49.6 ohm.

The balance now spans codes 5.2 (ss_cold) to 13.8 (ff_hot), inside 1 to 30. Re(Zin) follows R_ref (41 to 59 ohm), S11 stays at or below -19.5 dB, and the gain at 1 GHz is at least 10.3 dB.
