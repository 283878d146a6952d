# Standard cells in the macro

## Failures

- With the routed logic and the kit's inverter and buffers read into Magic as ordinary cells, the macro failed KLayout's hvtp.2 (between the inverter and a buffer) and npc.2 (inside the logic). Magic redraws a standard cell's implants from its own layers when it writes the GDS, and the redrawn hvtp and npc do not merge across abutting cells as the kit's do.
- Magic's full rules then found 14 licon.8a errors (poly overlap of a poly contact) inside the logic, all in the kit's `sky130_fd_sc_hd__clkdlybuf4s15_1`, which the flow placed seven times for hold repair.

## Fixes

- The routed GDS of the logic and the kit's standard-cell GDS are read with `gds readonly true`, so that Magic writes them as they are. The leaves, which Magic drew, are read as ordinary cells (see the note on device cell names).
- `flow/config.mk` lists `clkdlybuf4s15_1` and `clkdlybuf4s15_2` in `DONT_USE_CELLS`. Hold repair now uses `clkdlybuf4s25_1`, and the flow's figures are 5.559 ns of setup and 0.623 ns of hold slack at the slow corner, 5.817 and 0.155 ns at the fast corner (`python3 flow/flow_figures.py` on the build).
