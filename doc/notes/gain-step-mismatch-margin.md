# Gain under mismatch at ss_cold with the gain step drawn

## Failure

With the gain step drawn, the own row `gain_mismatch_corners` (least gain over 30 samples at ss_cold, at least 10 dB) failed in the high-gain setting. `make gain-margin` on the extracted macro gave:

| state | nominal at ss_cold (dB) | least, project's seed (dB) | least, seed 7 (dB) |
|---|---|---|---|
| before the gain step (mismatch record) | 11.220 | 10.667 | 10.348 |
| gain step drawn | 10.807 | 9.752 | 9.777 |
| gain step drawn, with margin attempt 2 (replica at twice its width) | | 9.687 | 9.979 |

## Cause

The idle MA2 loads core_out through its gate-to-well capacitance, its overlap, its drain junction and the larger well, and most of that capacitance is fed back to rf_in through CC2 (note "Gain step: budget from the core's y-parameters"). It takes 0.41 dB of the nominal gain at ss_cold on the drawn core. The sample spread at ss_cold is that of the searched code (about 0.17 dB a code), so the least of 30 samples sits about 0.6 to 0.9 dB under nominal, and 0.41 dB less nominal put it under 10 dB.

## Fix

The gain at ss_cold rises with the searched code, and the match leaves room for it: the replica sets gm = 2(1 - 1/sqrt(K))/R_ref, and Re(Zin) already spans about 41 to 59 ohm over the resistor corners, with the slow corners on the high side. R_ref's two units went from L 5.4 to L 5.0 um (7.4 % lower), so the target gm is 8 % higher and the search lands about one code higher. At ss_cold the code moves from 9 to 10 and Re(Zin) moves towards 50 ohm.

Figures on the extracted macro, ac bench at ss_cold, 30 samples (`signoff sim signoff/virma.toml ac --corner ss_cold --samples 30`, and `--seed 7`):

| | nominal (dB) | code | least, project's seed (dB) | least, seed 7 (dB) | worst S11 (dB) |
|---|---|---|---|---|---|
| R_ref L 5.0 | 11.046 | 10 | 10.349 | 10.238 | -15.4 |

The mismatch record holds these two runs. The other corners' rows were checked by the runs listed in the design note's "Drawn core" section and by CI.
