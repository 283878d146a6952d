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
