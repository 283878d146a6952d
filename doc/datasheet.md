# VIRMA wideband LNA

VIRMA is a low-noise amplifier hard macro for a SKY130 multi-band receiver. It amplifies 50 MHz to 1 GHz from a 50 ohm source into the 250 fF gate of an on-chip mixer with at least 10 dB of voltage gain. Its 50 ohm input match is held over process, supply and temperature by a 5-bit bias trim, which an on-chip successive-approximation search sets at every release of power-down. In power-down it draws microamps.

The core is a common-gate device MB, which sets the input conductance gb, beside a source follower MA, which sets ga ("Systematic generation of wide band CMOS low-noise amplifier topologies", LNA3 in Table 6). The input conductance is gb and the unloaded gain is 1 + gb/ga. A scaled replica of MB is compared with a res_high_po reference resistor, and the search moves the bias DAC until the replica's transconductance meets the resistor's. Because MB tracks its replica, the trim holds both the match and the gain. A pMOS bleed carries 14/24 of MB's current, so the stack keeps its saturation margin at 1.62 V.

## Block diagram

```
                  +-------------------------------------------------------+
 rf_in  --||------+--> virma_core: MB, MA, sink, bleed, RO ---------------+--> rf_out
 (<= 1 nF)        |     MB replica + R_ref      gate bias: virma_bias      |   (250 fF mixer gate)
                  |        | sense_p, sense_n        ^                     |
                  |        v                         |                     |
                  |   virma_comparator --> inv --> cmp                     |
                  |                                   |                    |
 clk, pd ---------+--> virma_search (synthesised) --> code[4:0] --> virma_dac
                  |          |                                             |
 done <-----------+----------+                                             |
 iref, pd --------+--> virma_powerdown: iref switch, clamps                |
                  +-------------------------------------------------------+
```

No block is self-biased. Every bias current comes from `iref` through the DAC, so the macro has no start-up state.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| rf_in | input | RF input, about 0.3 V DC; AC-coupled with at most 1 nF |
| rf_out | output | to the mixer gate, about 0.5 V DC; held at vss in power-down |
| iref | input | 20 uA sourced into the pin, which sits at 0.61 V to 0.72 V when active (wake bench, five corners) |
| pd | input | power-down, active high; asynchronous reset of the search |
| clk | input | 50 MHz search clock; may run in power-down |
| done | output | high once the search has set the code, until the next power-down |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current into `iref` | 18 | 20 | 22 | uA |
| Clock frequency | | 50 | | MHz |
| Source impedance | | 50 | | ohm |
| Load on `rf_out` | | 250 | | fF |
| Coupling capacitor on `rf_in` | | 1 | 1 | nF |

`pd` must be high while the supply rises and until the supply is valid, because it is the only reset of the search logic. A receiver that runs continuously must still pulse `pd` once after power-up. A coupling capacitor larger than 1 nF lengthens the recharge of `rf_in` after each release and with it the wake-up time.

## Electrical characteristics

FIGURES_FROM_THE_LAST_RUN

## Modes

| Mode | pd | clk | Behaviour |
|---|---|---|---|
| Power-down | high | running or stopped | Every bias node is clamped to its off rail, `iref` is opened, `rf_out` is held at vss, the code is the reset code (10) and `done` is low. The clock is gated by `pd` in the first cell on the clock input. |
| Wake-up and search | falling edge | running | The bias settles for 10 clock cycles, then the search sets one bit every four cycles from bit 4 to bit 0 and raises `done`. |
| Active | low | running or stopped | The trimmed code is held until the next power-down. The clock may be stopped after `done`. |
| Untrimmed | low | never started | The amplifier works at the reset code without a trim. The match then follows the process and temperature. |

## Search timing

All times are from the falling edge of `pd`, at 50 MHz.

| Event | Clock cycles | Time (ns) |
|---|---|---|
| Release synchronised | 2 | 40 |
| Bias wait ends, code 16 applied | 10 | about 200 |
| Each bit decided | 4 per bit | 80 per bit |
| `done` rises | 30 | about 600 |

A bit is cleared when `cmp` is high, that is when the replica's transconductance is above its target. The comparator decides within one clock cycle of a code edge, and the search samples it three cycles later. The wake bench at tt shows `done` at 586 ns after the release and the gain within 1 dB of its final value at 530 ns, because the last bits move the gain by less than 1 dB.

## Plots

Each plot is made by `make plots` from the same benches that `signoff run` runs, with the drawn core as Magic extracts it and the other leaves as schematics. They are not redrawn in CI.

![Gain and S11 after trim at the five corners](plots/gain_s11.png)

![Noise figure after trim at the five corners](plots/noise_figure.png)

During the first 300 ns after the release the gain is measured while `rf_in` recharges through the coupling capacitor, so the windowed ratio of output to input tone is not a gain there.

![Wake-up at tt: gain at 300 MHz and the code](plots/wake.png)

![Drawn core](virma_core_layout.png)

## Limits not met

NOT_MET_FROM_THE_LAST_RUN
