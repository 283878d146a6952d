# Run time of the two-tone transient

The first linearity deck ran its 200 ns two-tone transient with 10 ps steps and `reltol=1e-5`, and had not finished after 5 minutes at tt. A 20 ns profile of the same circuit with 20 ps steps took 34 000 Newton iterations for 1 900 time points, about 18 a point.

Cause: the kit's well diodes in the core (`sky130_fd_pr__model__parasitic__diode_ps2dn` from the deep n-well to the substrate, `..._pw2dn` on the replica's p-well) have a series resistance of about 1e-11 ohm once scaled by area. The internal node that it creates is so stiff that the current convergence test rarely passes. Removing those two diodes from a copy of the netlist brought the profile down to 3 300 iterations (2.2 s), and removing MA's own p-well diode alone changed little. The diodes stay in the schematic, because they carry the well capacitance and leakage.

Fix: the two-tone transient uses Gear integration with 20 ps steps and the default tolerances. The linearity bench now takes 50 s at tt (IIP3 -3.2 dBm, IIP2 +5.6 dBm, schematic, `signoff sim signoff/virma.toml linearity --corner tt`). The tones are also switched off during the trim search, whose short transients otherwise run at the tones' step.
