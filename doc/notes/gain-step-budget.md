# Gain step: budget from the core's y-parameters

The gain step raises ga with the match held. With `gain_lo` high the bleed is switched off and a second follower MA2 takes its current, so MB's current and the stack's DC levels stay where they are. The unloaded two-port gives (ga + gb)/ga, which for ga raised 2.4 times promises 6.5 to 3.2, a 6 dB step. MB's gds (about 28 % of ga at tt) and the output pole, which limits only the high-gain setting, take a good part of that away, so the step was budgeted from the loaded core's y-parameters before MA2 was sized.

## Method

The block bench `gain_step` (`signoff sim benches/blocks/blocks.toml gain_step --corner C --samples 0 --schematic`) runs the macro's analog assembly from the schematics with the loads include, searches the code, and reads the operating point in both settings. It then opens the source, drives rf_in and core_out in turn with AC currents and inverts the open-port impedances to the core's Y, in both settings. The gain to rf_out (with the 250 fF load inside y22 and RO as measured) and S11 follow from Y.

Two fixtures beside the macro, on ports held at the high-gain DC levels, split the figures:

- a copy of MA with its own CC and RA, whose Y times (scale - 1) added to the core gives ideal ga scaling with the bleed on,
- a copy of MA2 with CC2 and RA2, its gate resistor at vss, and a diode for the growth of MA's p-well, whose Y taken off the high-gain core gives the core without MA2, and so what MA2 costs while it idles.

All figures below are from the schematic view at the searched code.

## Ideal ga scaling

Step in dB from the core without MA2, MA's copy added until ga is the given multiple of MA's own, bleed on.

| ga multiple | frequency | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 2.4 | 50 MHz | 4.69 | 4.63 | 4.77 | 4.72 | 4.55 |
| 2.4 | 300 MHz | 4.56 | 4.46 | 4.58 | 4.63 | 4.46 |
| 2.4 | 1 GHz | 3.57 | 3.22 | 3.26 | 3.93 | 3.74 |
| 3.0 | 50 MHz | 5.83 | 5.76 | 5.90 | 5.86 | 5.69 |
| 3.0 | 1 GHz | 4.56 | 4.14 | 4.19 | 4.98 | 4.76 |
| 4.8 | 50 MHz | 8.04 | 7.95 | 8.07 | 8.08 | 7.91 |
| 4.8 | 300 MHz | 7.87 | 7.72 | 7.84 | 7.97 | 7.79 |
| 4.8 | 1 GHz | 6.55 | 6.05 | 6.08 | 7.06 | 6.83 |

The step falls by 1.1 to 1.5 dB from 50 MHz to 1 GHz at every multiple, because the high-gain setting alone loses gain to the output pole. A flat 6 dB up to 1 GHz would need ga near 4.8 times MA's (about 17 mS), which MA's current density cannot give from the bleed's 0.7 mA. It would need a wider MA2 in weak inversion with a gate bias of its own.

## Chosen ratio

MA2 takes the bleed's current at MA's VGS, so the ratio follows from the current that moves: 470 uA in MA and 700 uA in the bleed at tt give ga about 2.7 times MA's, the gm of a short MA2 being a little higher than its current share. As built (MA2 W 30, L 0.25, 6 fingers):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code | 13 | 15 | 9 | 12 | 18 |
| ga high, mS (MA) | 3.64 | 3.17 | 3.29 | 4.44 | 3.99 |
| ga low, mS (MA + MA2) | 3.65 + 6.20 | 3.11 + 5.39 | 3.46 + 5.42 | 4.57 + 7.53 | 3.89 + 7.00 |
| ga ratio | 2.71 | 2.68 | 2.70 | 2.73 | 2.73 |
| gb, mS | 21.8 | 18.7 | 18.0 | 26.7 | 26.0 |
| MB's gds, mS | 1.04 | 0.96 | 0.78 | 1.22 | 1.40 |
| core_out high / low, V | 0.451 / 0.450 | 0.493 / 0.499 | 0.341 / 0.332 | 0.408 / 0.401 | 0.564 / 0.575 |
| MB current high / low, uA | 1166 / 1165 | 1126 / 1128 | 749 / 748 | 1233 / 1232 | 1721 / 1723 |
| supply current high / low, mA | 2.466 / 2.466 | 2.360 / 2.361 | 1.645 / 1.644 | 2.628 / 2.626 | 3.546 / 3.548 |
| gain high / low at 50 MHz, dB | 14.59 / 9.31 | 14.42 / 9.31 | 14.29 / 8.87 | 14.67 / 9.27 | 14.75 / 9.67 |
| step at 50 MHz, dB | 5.29 | 5.11 | 5.42 | 5.40 | 5.08 |
| step at 300 MHz, dB | 5.11 | 4.87 | 5.16 | 5.28 | 4.96 |
| step at 1 GHz, dB | 3.75 | 3.18 | 3.39 | 4.32 | 3.95 |
| S11 high / low at 1 GHz, dB | -20.6 / -21.5 | -19.6 / -25.3 | -20.3 / -24.9 | -16.9 / -15.5 | -17.8 / -16.3 |

Input conductance moves by less than 0.05 mS between the settings at every corner, so the match holds. The step at 300 MHz lies between 4.87 and 5.28 dB over the corners. The step row takes 4.5 to 6.0 dB, which leaves room for mismatch and for the drawn output node, which moves the 1 GHz end more than 300 MHz.

## MA2 idle in the high-gain setting

With `gain_lo` low, MA2's gate rests at vss through RA2 while CC2 ties it to rf_in, and its source and p-well sit on core_out. It still loads core_out through its gate-to-well capacitance in depletion (which, through CC2, lands between core_out and rf_in), its overlap, its drain-to-well junction (drain at vdd) and the wider p-well. Operating point of the idle MA2 and its y-parameters at 1 GHz:

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VGS at rest, V | -0.45 | -0.49 | -0.34 | -0.41 | -0.56 |
| Cgb, fF (operating point) | 24.8 | 24.9 | 23.8 | 24.9 | 26.0 |
| drain junction, fF (operating point) | 7.3 | 9.0 | 8.4 | 5.7 | 6.0 |
| y22 of the idle copy, fF | 39.3 | 40.9 | 39.3 | 38.1 | 39.5 |
| of which to rf_in (-y21), fF | 32.0 | 31.8 | 30.8 | 32.3 | 33.4 |
| well growth, fF | 13.0 | 16.7 | 15.2 | 9.5 | 10.3 |
| cost at 1 GHz, dB | 0.28 | 0.36 | 0.35 | 0.20 | 0.22 |
| of which the well, dB | 0.07 | 0.11 | 0.10 | 0.04 | 0.05 |
| cost at 300 MHz, dB | 0.04 | 0.05 | 0.05 | 0.02 | 0.03 |

About 52 to 57 fF sit on core_out, and most of it is feedback to rf_in, which costs more than the same capacitance to ground would (about 0.07 dB per 10 fF at 1 GHz to ground). The well growth was estimated from MA's finger pitch (area 37.2 um2, perimeter 12.6 um). The drawn core's p-well for MA and MA2 together is 92.6 um2 with a perimeter of 39.3 um (60.4 um2 and 31.1 um for MA alone before), and the loads include now holds that size.

## MA2's size against the high-gain cost

Each row is one MA2 tried in the core, both settings run with the ac bench on the schematic, before the well estimate and the final switches. Without MA2 the high-gain least gain at ss_cold was 11.76 dB and the stack's least headroom 90.9 mV. The NF rise is the low-gain NF less the high-gain NF, largest from 100 MHz to 1 GHz, at the corners run (tt and ss_cold for every row, all five for the two rows marked).

| MA2 | high-gain least gain at ss_cold, dB | step at 300 MHz at tt, dB | NF rise, worst corner, dB | least headroom with gain_lo high at ss_cold, mV |
|---|---|---|---|---|
| W 40, L 0.4, 8 fingers | 11.29 | 4.70 | 0.03 (tt) | 90.6 |
| W 35, L 0.25, 7 fingers | 11.45 | 5.32 | 0.38 (tt) | 88.5 |
| W 30, L 0.25, 6 fingers (all corners) | 11.50 | 5.12 | 0.59 (ff_cold) | 81.5 |
| W 25, L 0.25, 5 fingers | 11.54 | 4.91 | 0.35 (tt) | 73.4 |
| W 25, L 0.2, 5 fingers (all corners) | 11.56 | 5.24 | 1.01 (ff_cold) | 84.2 |
| W 16, L 0.15, 4 fingers | 11.66 | 5.00 | 1.38 (tt) | 67.6 |

A shorter MA2 carries the same current in less gate area, so its idle gate-to-well capacitance falls, but its flicker noise raises the low-gain NF at 100 MHz, by 1.01 dB at ff_cold at L 0.2. L 0.25 keeps the NF rise at 0.65 dB or less over the corners, and W 30 keeps core_out within 11 mV of its high-gain level. A narrower MA2 needs more VGS for the bleed's current and pulls core_out down into MB's headroom.

## Conclusion

- A step of about 5 dB at 300 MHz (4.9 to 5.3 dB over the corners) and 3.2 to 4.3 dB at 1 GHz comes with MA2 at 2.7 times MA's ga.
- MA2 idle costs 0.35 to 0.36 dB of high-gain gain at 1 GHz at the slow corners, more than the 0.1 dB that we set as the gain step's allowance in the high-gain setting. Both attempts are recorded in "Gain step, high-gain cost", attempts 1 and 2. The output-node cuts of the core layout have to land first, as the review of the plan for the modes (RM4) asks.
