# Sense lines of the macro

## Failure

The first floorplan placed the comparator in the free space above the bias leaf, next to the power-down leaf, about 150 um from the core's sense trunks. The extracted routes put 50 fF on each of sense_p and sense_n (`make route-caps`). With 50 fF added to each sense node in the loads include, the sensor bench at ss_cold (`signoff sim`, every leaf extracted) gave a settle time of 39.5 ns instead of 24.4 ns and a decision margin of 1.8 ns instead of 20.7 ns. The mismatch record has a least margin of 4.6 ns over 30 samples at ss_cold, so the margin would not have held under mismatch.

## Cause

The sense nodes are driven through the core's 100 um sense resistors. Each femtofarad on them adds about 0.3 ns to the settle time, and the decision margin loses 1.25 times that.

## Fix

The comparator is turned a quarter and stands in its own column between the bias leaf and the core, with the cmp inverter above it, and cmp, which the kit inverter drives, makes the long run to the logic instead. The column costs 18.5 um of macro width. On metal5 over the core's sense rows (65 um) the inputs took 13.3 and 13.2 fF; the sensor bench at ss_cold gave a settle time of 28.6 ns and a decision margin of 15.4 ns, and with 30 mismatch samples a least margin of -1.6 ns (one sample; the next was 7.6 ns). On 0.3 um metal4 instead, which the core's rows leave free, they take 8.8 and 10.5 fF. With these, the sensor bench at ss_cold with 30 mismatch samples (the mismatch record) gives a least decision margin of -0.35 ns in one sample. The margin counts 1.25 times the settle time, so in that sample the search still decides after the sense nodes have settled, but without the quarter of the settle time that the row keeps in hand. The own row, at the five corners without mismatch, holds.
