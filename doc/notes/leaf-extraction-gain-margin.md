# Gain margin at ss_cold as the leaves were extracted

The least gain under mismatch at ss_cold is the thinnest margin of the design (about 0.4 dB over the 10 dB row before the leaves were drawn). We reran the ac bench with 30 fixed-seed samples at ss_cold after each leaf was given its layout key, with `signoff sim signoff/virma.toml ac --corner ss_cold --samples 30`.

| leaves extracted | least gain (dB) | sample | greatest gain (dB) | worst S11 (dB) |
|---|---|---|---|---|
| core | 10.281 | 21 | 11.979 | -15.41 |
| core, DAC | 10.769 | 18 | 11.551 | -16.62 |
| core, DAC, bias, power-down | 10.736 | 2 | 11.575 | -16.53 |
| all five | 10.736 | 2 | 11.575 | -16.53 |

The first row is the drawn core with the leaves' drawn schematics and the bench's saturation probes, after the assembly split. It sits 0.1 dB under the 10.39 dB that the mismatch record gave before. The jump with the DAC is larger than anything the DAC's wiring could explain. We did not trace either change. The likely cause is that the probe copies, the bus instances and the extracted devices change the set of mismatch draws that each fixed seed gives, so each row is another set of 30 draws. The spread over the samples, about 1.3 dB before and 0.8 dB after, says more than the least value of one set of 30 draws. The comparator is not on the ac path, so the last two rows are equal.

Without mismatch the extracted leaves move the gain at ss_cold from 11.333 to 11.283 dB.

## Two seeds

The least value of 30 draws depends on the seed, so the mismatch record keeps the ac bench at ss_cold under the project's seed and under a second fixed seed (7, set in the Makefile). `make gain-margin` reruns both and puts them into the record in place of the older runs. With all five leaves extracted and the wires between them estimated, it gave:

| seed | least gain (dB) | sample | mean (dB) | sigma (dB) | greatest (dB) | searched code | code sigma |
|---|---|---|---|---|---|---|---|
| project's | 10.736 | 2 | 11.158 | 0.216 | 11.575 | 7 to 11 | 1.00 |
| 7 | 10.424 | 70003 | 11.140 | 0.269 | 11.615 | 5 to 12 | 1.43 |

Both runs give 11.283 dB at code 9 without mismatch, and signoff numbers the samples of seed 7 from 70001. The means agree within 0.02 dB, while the least values differ by 0.3 dB. The per-sample figures in the run folders show where the spread comes from. The gain follows the searched code at about 0.17 dB a code (correlation 0.81 and 0.88), the least gains come from the samples that land at codes 5 to 7, and the samples scatter about that line by 0.13 dB. The untrimmed gain, taken at the fixed reset code in the same samples, has a sigma of 0.12 and 0.13 dB. So at ss_cold the sample spread of the gain is mostly the spread of the searched code, not of the amplifier at a given code.

With the macro drawn, the loads include holds the routes' extracted capacitances in place of the estimates (8.7 fF on rf_out, 13.4 fF on rf_in, 35 to 100 fF on the bias nets). `make gain-margin` then gave:

| seed | least gain (dB) | sample | mean (dB) | sigma (dB) | greatest (dB) | searched code | code sigma |
|---|---|---|---|---|---|---|---|
| project's | 10.667 | 2 | 11.092 | 0.218 | 11.509 | 7 to 11 | 1.00 |
| 7 | 10.348 | 70003 | 11.076 | 0.272 | 11.556 | 5 to 12 | 1.43 |

The nominal gain at ss_cold fell from 11.283 to 11.220 dB, and each least value by 0.07 dB, about what 9 fF on rf_out costs at 1 GHz. The searched codes did not move. Both least values still meet the own row of 10 dB; the second seed keeps 0.35 dB.

## Capacitance on core_out

We budgeted the output node at ss_cold and code 8, the worst of the searched code 9 and its neighbours, on the extracted core of the drawn macro. The gain at 1 GHz there is 11.220 dB against 14.196 dB at 50 MHz, so the output pole sits near 1 GHz, and a 10 fF test capacitor on core_out costs 0.068 dB. From that slope the node carries about 635 fF, of which 259 fF are the bench's load and the route on rf_out. Each part was either removed from a copy of the extracted netlist and the gain rerun (removed), or read from the operating point of MB's, MA's and the bleed's extracted fingers and turned into decibels with the slope (op).

| part on core_out | fF | gain at 1 GHz if removed (dB) | from |
|---|---|---|---|
| bench load and top-level route on rf_out | 259 | | bench, loads include |
| MB drain junction, 48 fingers | 96 | 0.30 for area and field edge; the gate edge stays with W | op, removed |
| wiring in the extraction | 81 | 0.53 | removed |
| MB gate overlap to gb, which CDEC holds at ground | 57 | 0.39 | op |
| MA gate to source, 56 fF bootstrapped by 1 - 1/A | 45 | 0.30 | op |
| MA's p-well to deep n-well, 60.4 um2 | 28 | 0.19 | removed |
| bleed drain junctions, 21 fingers | 23 | 0.08 for area and field edge | op, removed |
| MA drain to p-well junction | 8 | 0.03 | op, removed |
| bleed gate overlap to blf | 6 | 0.04 | op |
| MA gate to p-well | 4 | 0.03 | op |

About 30 fF remain for MB's intrinsic drain charge. The wiring splits by neighbour into 17 fF to rf_in and 13 fF to gb, most of both between MB's own strips and gate straps, 16 fF to vdd (8 fF of it from MA's p-tap ring to the deep n-well), 15 fF to vss, 8 fF to blf and 7 fF to sl in the bleed row (the bleed row brings 18 fF in all), and 6 fF to other nets.

MB thus brings about 180 fF and MA about 57 fF, both set by Zin and ga, and neither has a cut in the layout alone. The routing proper adds about 25 fF. Trial extractions of layout changes gave the following. MA's ring drawn tight saves 1.5 fF of wiring and 16 % of MA's p-well, and is kept (see the attempts below). Bleed units of two 6 um fingers save 3.8 fF and a quarter of the bleed's drain area, but the bleed replica in the bias leaf has 4 um fingers. One micrometre of extra space beside core_out's channel tracks saves 2 fF and moves every port of the core above the replica row away from the places that the macro's script holds. A wider trunk clearance saves nothing. These figures come from plain ngspice runs of copies of the ac bench's deck at ss_cold with the extracted core, and from Magic extractions of copies of the layout script, outside the project's benches.

## Code spread

The searched code spreads by mismatch in the gm replica and the sense mirrors. At ss_cold and code 9 on the schematic, with the sizes that the drawn macro had before the attempts below, the sense difference moves 126 mV a code. We moved each device's threshold (delvto) by 1 mV at a time and turned the change of the sense difference into codes, then into a code sigma with the kit's matching constants (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, over the square root of W L):

| devices | sizes | share of the code variance |
|---|---|---|
| M1 | W 10 L 0.25 | 35 % |
| MN1D, MN1O, MN2D, MN2O | W 4 L 1 | 17 % |
| MPM0 to MPM3 | W 10 L 1 | 13 % |
| MPC0 | W 10 L 1 | 12 % |
| M2[3:0] | 4 x W 10 L 0.25 | 9 % |
| MNM[4:1] | W 4 L 0.5 | 7 % |
| MPC1, MPC2 | W 10 L 1 | 7 % |

The sum gives a code sigma of 1.35, where the runs give 1.00 to 1.68 with 30 samples. The comparator's input pair (W 8 L 0.5) adds about 0.02 codes by hand. M1 and M2 are tied to MB's length and density, MNM to the DAC's master units, and the sense mirrors set the sensor's settling time.

The expected least of 30 normal draws is about 2.04 sigma under their mean. With 0.18 dB a code and a scatter of 0.145 dB at a given code, the gain sigma is 0.29 dB, so with a mean of 11.10 dB the expected least is 10.51 dB. An expected least of 11 dB needs a mean of 11.59 dB at this code sigma and 11.48 dB at a code sigma of 1.03, 0.4 to 0.5 dB more than today.

## Attempts at 11 dB

We aimed at a least gain of 11 dB under both seeds on the drawn macro in three recorded attempts, each in its own note ("Gain margin at ss_cold, attempt 1", "attempt 2" and "attempt 3"). All figures are from `make gain-margin` and `signoff sim signoff/virma.toml ac --samples 0` on the extracted macro.

| | change | nominal at ss_cold (dB) | least, project's seed (dB) | least, seed 7 (dB) | mean (dB) | code sigma |
|---|---|---|---|---|---|---|
| drawn macro | | 11.220 | 10.667 | 10.348 | 11.09, 11.08 | 1.00, 1.43 |
| 1 | MA's p-well drawn tight | 11.254 | 10.475 | 10.320 | 11.09, 11.12 | 1.57, 1.68 |
| 2 | 1, and the gm replica at twice its width | 11.245 | 10.437 | 10.623 | 11.10, 11.15 | 1.24, 1.40 |
| 3 | 2, and the sense output mirrors at four times their area | 11.245 | 10.360 | 10.498 | 11.11, 11.12 | 1.38, 1.41 |

None reached 11 dB. Attempt 2 is kept, because its worse seed (10.437 dB) is the best of the four rows, while the budget expects it to cut the code sigma by 16 %. Every layout change reorders the extracted devices, and each fixed seed then draws another set of 30 samples, so the least value of one seed moved by up to 0.3 dB between attempts whose nominal gain moved by 0.03 dB, and the code sigma of one circuit ranged from 1.00 to 1.68. A least value of 30 samples judges a change of a few hundredths of a decibel no better than that.

The mean sits at 11.1 dB in every row, 0.15 dB under the nominal, because the mean searched code falls to about 8.4 under mismatch. By the budget above, an expected least of 11 dB needs the mean near 11.6 dB. Of the parts on core_out, only MB's (about 180 fF) and MA's (about 57 fF) are large enough to give that, and both are set by Zin and ga, with MB's current density tied to the bias leaf's replica. The remaining levers are therefore outside this layout: a narrower MB with the replica and the bias leaf scaled to it, or a gm target one or two codes higher, with the S11 and headroom rows checked at the fast corners and the crossings.
