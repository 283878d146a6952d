# Device cells with one name in two leaves

## Failure

The first top level read every leaf's GDS into Magic with duplicate cells skipped. The whole macro then failed DRC in the power-down leaf (m1 and nsdm spacing) and failed LVS: four of the leaf's pd clamps had lost their gates to pd.

## Cause

The kit's device generator names each cell it makes after the device with a short random suffix. `virma_bias` and `virma_powerdown` each hold a `sky130_fd_pr__nfet_01v8_J53SQE`, and the two are different transistors (1.08 by 5.92 um in the bias leaf, 0.98 by 1.92 um in the power-down leaf). With duplicates skipped, the power-down leaf was drawn with the bias leaf's device. `virma_bias` and `virma_core` also share a name (`6FY9Y9`), which happens to be the same device.

## Fix

`layout/virma.tcl` reads the leaves with `gds unique true`, so a repeated name comes in as a new cell. A read-only read cannot be renamed: Magic then wrote a GDS that KLayout could not read, so the leaves are read as ordinary cells. Each leaf in the macro's GDS was compared with its own GDS by a KLayout XOR of every layer, with no difference.
