# Run time of the transient benches

The first linearity deck ran its 200 ns two-tone transient with 10 ps steps and `reltol=1e-5`, and had not finished after 5 minutes at tt. At ss_hot and ff_hot it still ran after 8 minutes with 20 ps steps and Gear integration. A 20 ns profile of the tt circuit took 18 000 Newton iterations for 1 450 time points with Sparse 1.3 and 540 000 with KLU.

Cause: the kit's well diodes in the core (`sky130_fd_pr__model__parasitic__diode_pw2dn` on MA's and MAR's p-wells, `..._diode_ps2dn` from the deep n-well to the substrate) have a series resistance that scales to about 1e-11 ohm. The internal node that it creates makes the matrix so stiff that the convergence tests rarely pass. Removing the deep n-well and replica diodes from a copy of the netlist brought the profile to 3 300 iterations, and `altermod ... rs=0` on all three to 2 060 iterations (1.5 s against 9.8 s).

Fix: every bench includes `benches/well_diodes.control`, which sets the three diode models' series resistance to zero. The diodes stay in the schematic with their junction capacitance and leakage. The junctions are reverse biased and carry under a nanoampere, so the resistance stood for a drop below 1e-20 V. The two-tone transient uses Gear integration with 20 ps steps. Linearity now takes 24 s at ss_hot (IIP3 -4.4 dBm, schematic, `signoff sim signoff/virma.toml linearity --corner ss_hot`), and the tones are switched off during the trim search.

A 40 ps step gave the same IIP3 within 0.03 dB at tt but moved IIP2 from +5.6 to +1.3 dBm, so IIP2 needs the 20 ps step.
