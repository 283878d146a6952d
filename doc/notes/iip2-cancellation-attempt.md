# Second-order cancellation, one attempt in the low-gain setting

The topology paper ("Systematic generation of wide band CMOS low-noise amplifier topologies", LNA3) predicts that the second-order terms of the common-gate device and the follower cancel when both are square-law devices carrying the same current. The note "Second-order products: which device makes them" shows why this does not happen in the high-gain setting: MA makes the products, and MB's share is 18 dB lower and in phase with MA's. We made one budgeted attempt to place the cancellation in the low-gain setting, where the gain step already sets the condition that the paper needs.

## Budget

For a square-law follower the difference-product current scales as K (A - 1)^2 v^2, with A the unloaded gain, so its share at rf_out goes as ga^2 (A - 1)^2 / I_A. MB's share scales with its own square term, gb^2 / I_B, and its sign is opposite to the follower's when MB stays in saturation. The two match only if the followers and MB carry the same current. In the high-gain setting the bleed carries 0.70 mA of MB's 1.17 mA, so I_B / I_A is 2.5 and MB's share stays far below MA's. With `gain_lo` high the bleed is off, so MA and MA2 together carry MB's whole current, I_A = I_B, as in the paper.

Two conditions remain. The followers' width must keep `core_out` high enough that MB does not approach triode, since MB's share then turns to add to MA's. And the followers' width sets ga and with it (A - 1), which the step budget also fixes. We first scanned the total follower width on the schematic with the bleed's gate tied to vdd and MA alone widened, at tt and code 13 (`im2_shares` block bench, scratch copies of the core, not kept):

| MA width (um) | MA share (dBc) | MB share (dBc, phase to MA) | measured (dBc) | gain (dB) | core_out (V) |
|---|---|---|---|---|---|
| 25 | -49.2 | -24.7, in phase | -23.8 | 8.44 | 0.313 |
| 40 | -36.3 | -37.0, in phase | -30.0 | 9.92 | 0.391 |
| 62.5 | -33.3 | -43.3, opposite | -36.2 | 9.13 | 0.454 |
| 85 | -32.4 | -41.4, opposite | -35.2 | 8.37 | 0.458 |
| 120 | -31.5 | -41.8, opposite | -33.6 | 7.62 | 0.461 |

The difference products are listed. Below about 55 um MB is squeezed and adds. Above it MB's share opposes the followers' but stays about 10 dB below it, so the budget expected only about 3 dB of cancellation, with the best total width near 60 um of L 0.4 equivalent. The gain step's MA2 (W 30 L 0.25, beside MA at W 25 L 0.4) was sized for the step and for MA2's idle load, and it lands in that range.

## Figures

Block bench `im2_shares` at tt, code 13, tones of -30 dBm at 400 and 410 MHz, schematic, with the gain-step circuit at its final sizes (`--at gain_lo=1` for the low-gain setting):

| | high gain | low gain |
|---|---|---|
| gain at 400 to 410 MHz | 14.18 dB | 9.23 dB |
| MA, 10 MHz / 810 MHz (dBc) | -25.7 / -27.4 | -42.9 / -43.2 |
| MA2 | idle | -36.9 / -37.2 |
| MB | -44.7 / -37.5 | -43.5 / -43.1, the 10 MHz product in antiphase |
| bleed | -79.8 / -81.2 | off |
| measured at rf_out | -24.1 / -25.0 | -37.3 / -37.6 |

The linearity bench gives an IIP2 of -5.9 dBm in the high-gain setting and 6.1 dBm in the low-gain one at tt (schematic).

## Result

MB's difference product turns into antiphase with the followers' in the low-gain setting, as budgeted, and takes about 3 dB off their sum. Most of the 12 dB improvement of IIP2 in the low-gain setting comes from the smaller gate-source swing of the followers, not from the cancellation. A full cancellation would need MB's share to grow by about 10 dB against the followers', and no follower width in the scan above gives that. The stretch row of 15 dBm is not met in either setting and stays as it is.
