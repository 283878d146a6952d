# Gain change slow at ss_cold

The first gain_change runs (schematic, `gain_change` bench, every switch of the gain step W 1, L 0.15) settled within 1 dB in 310 ns at tt and 230 ns at ff_hot after `gain_lo` rose, but in 590 ns at ss_cold, against the 500 ns row.

Cause: at ss_cold a minimum pMOS between `vga` (about 1.2 V) and RA2's DC end has little overdrive, and the nMOS beside it passes nothing near `vga`, so MA2's gate took 700 ns to reach 1.1 V instead of following RA2 and CC2 (about 80 ns). The bleed meanwhile went off with its own filter (40 ns), so MA alone carried MB's current, core_out fell from 0.34 V to 0.23 V, MB left saturation and the gain stayed near 6.3 dB, 2.5 dB under its low-gain value, until MA2 came on.

Fix: MSA1 is W 4, so MA2's gate follows RA2 and CC2, and MSL2, the pull-up that turns the bleed off, is W 0.42 L 2, so that the bleed fades over about 150 ns while MA2 comes on and a minimum device still turns it on quickly when `gain_lo` falls. The same runs then settle in 350 ns at ss_cold and 220 ns at tt. A weak MSA2 (W 0.42, L 2), which slows MA2's turn-off when `gain_lo` falls, changed neither figure and was not kept.

After either change the gain still falls 1.5 to 3 dB below the low-gain value for about 100 ns (core_out drops by about 0.1 V while the currents hand over), so the receiver should change `gain_lo` between bursts.
