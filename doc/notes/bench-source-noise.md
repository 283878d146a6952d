# Source resistor noise in .noise

The noise figure is referred to a 50 ohm source at 290 K at every corner. We first gave the bench's source resistor `temp=16.85`. A bare 50 ohm resistor with that instance temperature, simulated alone in ngspice 45 `.noise` at a circuit temperature of -40 C, gave 4kTR with T = 317 K. ngspice takes the instance temperature relative to the 27 C nominal, so the resistor sits 16.85 K above it at every corner. Dividing the input-referred noise by 4kT0R then reads F about 0.09 too high.

Fix: the ac bench makes the source resistor noiseless (`noisy=0`), so the input-referred density from `.noise` is the amplifier's own, and the figure script adds the source's 4kT0R (T0 = 290 K) before taking the ratio. The unit tests of the figure script check a noiseless amplifier (0 dB) and one with the source's own noise again (3.01 dB).
