# Wake-up limited by the gate bias replicas

The first whole-circuit wake runs (schematic, `wake` bench) gave a wake-up time of 790 ns at tt, 970 ns at ss_cold and 1020 ns at ss_hot against the specification's 1 us. `rf_in` was still at 0.02 to 0.09 V when `done` rose at the slow corners, and MB's and MA's gate bias nodes were still rising 700 ns after the release.

Cause: in power-down `vgb` and `vga` are clamped to vss, and Cdec (10 pF) and Cc (5 pF) discharge with them. After the release each replica branch charged its capacitor with one Idac (about 43 uA at tt), so `vgb` needed about 230 ns to slew by 1 V and `vga` about 175 ns by 1.5 V, before the RC of Rg and the recharge of the 1 nF input coupling capacitor even started.

Fix: each gate bias replica now carries four Idac (16 vbn units into a pMOS diode of W = 320 um, MBR at MB/6 over one sink unit, MAR at MA/6 over two units). The extra supply current is about 0.26 mA. The same runs then gave 480 ns at tt and 640 ns at ss_hot with the logic's code equal to the settled search code.
