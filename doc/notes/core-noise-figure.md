# Core noise figure above the limit

The core's noise figure is 6.3 to 7.5 dB at its worst point (100 MHz) over the five corners, against the specification's 5 dB. At 1 GHz it is 4.9 to 6.7 dB. The figures come from `benches/blocks/core_op.sp`, schematic, at the searched code.

## Cause

LNA3's noise factor is 1 + NEF + 4 ΔNEF (A - 1)/A² ("Systematic generation of wide band CMOS low-noise amplifier topologies", Table 7), so its floor is 1 + NEF whatever the gain. The plan took γ near 0.8 to 1.1. The kit's nfet_01v8 model gives far more channel noise than that. We measured S_id/(4kT gm) on a single device at Vds = 0.6 V over gm/ID of 3 to 23:

| L (um) | gm/ID 23 | gm/ID 16 | gm/ID 10 | gm/ID 5 | gm/ID 3 |
|---|---|---|---|---|---|
| 0.25 | 1.35 | 1.75 | 1.91 | 1.61 | 1.56 |
| 0.5 | 1.45 | 1.86 | 1.95 | 1.84 | 1.94 |
| 1 | 1.74 | 2.15 | 2.17 | 2.06 | 2.14 |

With NEF near 1.9 the channel noise of MA and MB alone adds about 2.4 to F at tt. Flicker noise adds about 1.1 more at 100 MHz (MA 0.87, MB 0.26), because both devices are short and the model's 1/f corner sits above 100 MHz for them. The resistor sink adds 0.2 and the bias networks under 0.1.

## What was tried

- MA at W=40 L=1 instead of W=30 L=0.5 cut its flicker share from 0.8 to 0.3, but its larger Cgs loads rf_out through the bootstrapped gate, and the gain at 1 GHz fell to 9.9 dB at ss_cold and ss_hot (see the core output capacitance note). It was not kept.
- MB at L=0.4 cut its flicker share from 0.22 to 0.13 but lost 1 dB of gain at 1 GHz.
- An nMOS sink instead of the resistor doubles the sink's share (0.40 to 0.47).
- Deeper weak inversion lowers NEF only to about 1.4, at the cost of input capacitance.

## Status

No sizing of this topology in nfet_01v8 reaches 5 dB at 100 MHz, so the NF row stays unmet with its best figure (6.3 dB at ss_cold, 7.5 dB at ss_hot) and the 3.5 dB stretch is out of reach. Closing it needs an architecture change (a noise-cancelling variant, or a lower-noise device class), which must go through design review first.

## Bench note

The deck makes the source resistor noiseless and adds its 290 K noise in the control block, for the reason given in the note "Source resistor noise in .noise".
