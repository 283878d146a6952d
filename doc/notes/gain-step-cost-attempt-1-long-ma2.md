# Gain step, high-gain cost, attempt 1: MA2 as a wide copy of MA

The target is the high-gain setting's least gain at ss_cold, which we set to stay within 0.1 dB of its value without the gain step. No row of the specification holds this figure; it keeps the gain margin for mismatch. The value without the gain step is 11.76 dB on the schematic (11.22 dB with every leaf extracted, Mismatch runs), so at least 11.66 dB on the schematic.

## Budget

MA2 takes the bleed's 0.7 mA at MA's VGS and L, so it is 1.5 to 1.6 MA units. Idle, MA's copy in the budget bench loads core_out with 59 fF a unit at tt (39 fF of it through CC2 to rf_in) and 12 fF of well growth, so 1.6 units cost about 0.52 dB at 1 GHz at tt, over five times the 0.1 dB allowed.

## Sizes

MA2 W 40, L 0.4, 8 fingers of 5 um in MA's p-well; CC2 50 x 50 um MiM (metal 4 to 5), RA2 14 k; switches of W 1, L 0.15. No well growth in the loads include.

## Figures

ac bench, schematic, least gain from 50 MHz to 1 GHz over the searched code and its neighbours, gain_lo low. Only tt and ss_cold were run.

| | tt | ss_cold |
|---|---|---|
| without the gain step, dB | 12.73 | 11.76 |
| attempt 1, dB | 12.33 | 11.29 |
| cost, dB | 0.40 | 0.48 |
| step at 300 MHz, dB | 4.70 | 4.84 |
