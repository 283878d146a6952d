# Gain at ss_cold below the limit

With R_ref set for Re(Zin) = 50 ohm at tt (res_high_po W=2 L=6.8), the first full run (`signoff run signoff/virma.toml`, schematic) missed the gain row at ss_cold: 9.68 dB at 1 GHz, at the code below the searched code 5. Every other corner kept at least 10.4 dB.

Cause: the replica's target tracks R_ref, so with the high resistor corner it asks for a lower gm. At ss_cold the search stops at code 5 (Idac 29 uA) although the code that gives 50 ohm there is about 9. The low stack current lowers ga and gb together, and the output pole then costs 1.7 dB between 50 MHz and 1 GHz. Narrowing MA to 24 um gained only 0.1 dB, and a narrower MB (160 um) lost 0.4 dB.

Fix: R_ref is shortened to L = 5.8 um, so the balance falls about 2.5 codes higher at every corner and near 43 ohm at tt. With the ac bench at each corner the least gain is then 10.5 dB (ss_cold, code 8) and the largest S11 is -16.9 dB (ff_cold, code 10). L = 6.2 um gave 10.3 dB at ss_cold.

On the drawn core the least gain at ss_cold over 30 mismatch samples was 9.97 dB with L = 5.8 um, because the extraction adds about 80 fF of wiring on the output node. R_ref was shortened again, to L = 5.4 um, which puts the balance about one code higher: 11.3 dB at ss_cold and 10.4 dB over the 30 samples, with the worst S11 at -13.8 dB (ff_cold, 30 samples) and at least 56 mV of saturation margin at ss_hot and at the ss-MOS, low-resistor crossing (`signoff sim signoff/virma.toml ac --samples 30` at ss_cold, ss_hot and ff_cold, and the crossing run, extracted core).

