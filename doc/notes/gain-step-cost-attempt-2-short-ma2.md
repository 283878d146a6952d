# Gain step, high-gain cost, attempt 2: a shorter MA2

The target is the high-gain setting's least gain at ss_cold, which we set to stay within 0.1 dB of its value without the gain step. No row of the specification holds this figure; it keeps the gain margin for mismatch. The value without the gain step is 11.76 dB on the schematic, so at least 11.66 dB. Attempt 1 (a wide copy of MA) cost 0.48 dB.

## Budget

At fixed current and VGS a shorter device needs a width about in proportion to L, so its gate area falls with L squared. From the idle copies' operating points at tt, the gate-to-well capacitance at rest (VGS = -0.45 V) is 33 fF for W 25 at L 0.4 and 21 fF at L 0.25, and MA2 at L 0.25 needs W 30 (25 fF), about half of attempt 1's 53 fF. The drain junction (7 fF) and the well growth (13 fF at tt) stay. The budget was 0.25 dB at ss_cold before the well growth, about 0.35 dB with it, still over the limit. L 0.2 and 0.15 save more but their flicker noise raises the low-gain NF by 1.01 dB at ff_cold and 1.38 dB at tt, past the 1 dB row.

## Sizes

MA2 W 30, L 0.25, 6 fingers of 5 um with the drains inside, in MA's p-well; CC2 50 x 50 um MiM (metal 4 to 5) over CC; RA2 14 k; MSA1 W 4, MSL2 W 0.42 L 2, other switches W 1 L 0.15; MA's p-well grown by 37.2 um2 in the loads include.

## Figures

ac bench, schematic, least gain from 50 MHz to 1 GHz over the searched code and its neighbours, gain_lo low, and the budget bench's cost of the idle MA2 at 1 GHz at the searched code.

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| without the gain step, dB | 12.73 | 12.04 | 11.76 | 13.38 | 13.41 |
| attempt 2, dB | 12.44 | 11.66 | 11.40 | 13.18 | 13.19 |
| cost, dB | 0.29 | 0.37 | 0.37 | 0.20 | 0.22 |
| idle MA2 at 1 GHz (budget bench), dB | 0.28 | 0.36 | 0.35 | 0.20 | 0.22 |
| of which the well growth, dB | 0.07 | 0.11 | 0.10 | 0.04 | 0.05 |

Under mismatch (ac bench, 30 samples at ss_cold, schematic) the least gain is 10.85 dB with the project's seed and 10.52 dB with seed 7, against 11.17 and 10.84 dB without the gain step.

The limit is missed by 0.27 dB at ss_cold. What is left for MA2 has to come from the cuts to the output node in the core's layout, which land before `gain_lo`, or from a smaller step.
