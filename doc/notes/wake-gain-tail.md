# Gain overshoot and tail after power-down

## Sequence

After `pd` falls the bias comes up in a chain, and the search runs on top of it. At ss_hot (wake bench, schematic, SETTLE_CYCLES = 4):

| time after release (ns) | event |
|---|---|
| 0 to 25 | `vbp` holds at vdd while `iref_int` charges the gates of the DAC's input diode and its copy |
| 25 to 70 | `vbp` slews from vdd to 0.50 V with twice iref |
| 70 | `vmaster` reaches its level |
| 70 to 170 | `vbn` rises through the two filter sections until the gate bias replicas conduct |
| 170 to 450 | `vgb` and `vga` rise, and Cdec and Cc charge through Rg and Ra |
| 300 to 900 | MB conducts and recharges the 1 nF input coupling capacitor on `rf_in` |
| 200 to 586 | search (bias wait, then five trials of 80 ns), `done` at 586 |

The wake bench saves `vmaster`, `vbn`, `vbp`, `vgb`, `vga`, the core's gate nodes `gb` and `ga`, and `rf_in`, writes them to `wake_bias.dat`, and prints for each the time after the release at which it last left a 10 mV band around its final value.

## Failure

At ss_hot with -40 dBm at 300 MHz the gain overshoots by about 4 dB during the search and settles with a slow tail. From the wake bench with the search timing of the sensor notes (`signoff sim signoff/virma.toml wake --corner ss_hot --samples 0`), each node given as its distance from the final value:

| time after release (ns) | gain (dB) | `rf_in` (mV) | `gb` (mV) | `ga` (mV) | `vgb` (mV) | `vga` (mV) |
|---|---|---|---|---|---|---|
| 400 | 14.49 | -202 | -211 | -258 | -97 | -70 |
| 500 | 16.68 | -106 | -85 | -47 | -22 | -3 |
| 600 | 14.36 | -47 | -27 | +19 | -7 | +2 |
| 700 | 13.41 | -20 | -9 | +23 | -2 | +2 |
| 800 | 12.88 | -8 | -3 | +15 | -1 | +1 |
| 900 | 12.60 | -3 | -1 | +8 | 0 | +1 |
| 1000 | 12.45 | -1 | 0 | +4 | 0 | 0 |

The settled gain is 12.32 dB and the wake-up time is 720 ns.

## Cause

The slow node is MA's gate `ga`. In power-down `rf_in` falls to vss, so the 1 nF coupling capacitor loses its 0.31 V. It recharges through 50 ohm and the input node (1/gb in parallel with the sink) with a time constant of about 110 ns, and only once MB's gate has charged through `vbn`, `vgb` and Rg into Cdec. Cc couples the rising `rf_in` onto `ga`, and Ra (Ra x Cc is about 70 ns at tt) lets the excursion decay only slowly, so `ga` stands 20 mV above `vga` 600 to 700 ns after the release. `ga` sets `rf_out` through MA, and MB runs with only about 0.19 V from drain to source at ss_hot. The tail in the table moves by about 0.035 dB for each mV on `ga`. The tail of the gain follows `ga`, not `vbn`, which has settled 400 ns after the release.

Diagnostic runs of the wake bench's netlist at ss_hot confirm the chain. They are not designs: the gate resistors are shorted, or bypassed by switches on the logic's `done` through a global node. They ran as plain ngspice decks with the same start-up file as signoff:

| variant | `gb` settled (ns) | `ga` settled (ns) | `rf_in` settled (ns) | wake-up (ns) |
|---|---|---|---|---|
| as designed | 688 | 881 | 783 | 720 |
| Rg shorted | 507 | 808 | 699 | 630 |
| Rg and Ra shorted | 508 | 446 | 643 | 520 |
| pMOS W=10 L=0.15 across Rg and Ra, on while `done` is low | 523 | 754 | 676 | 620 |

The last variant gave 560 ns at tt (against 620) and 730 ns at ss_cold (against 720), so a bypass that opens at `done` helps only where `rf_in` has mostly recharged by then. A bypass held for some cycles after `done`, or an earlier start of MB, would do more.

## Fix

The levers are in the signal path and its gate networks:

- Bypass Rg and Ra while the search runs. A pMOS switch across each resistor (vgb to gb and vga to ga), on while `done` is low, lets Cdec and Cc follow their replicas directly during the bias wait and the trials, and opens when the code is final. It needs `done` (or a later signal from the search logic) inside the analog macro. The gain still moves with the trial codes while the switches are on, but those moves end at `done`.
- More drain-source margin on MB (at least 50 mV of saturation margin under mismatch), which cuts the gain's sensitivity to `ga` along with its overshoot.

On the bias side, the DAC's first filter section was made slower to isolate `vmaster` for the sensor (see the sensor notes), which costs about 30 ns here. The dead time at the start (the 25 ns that `iref_int` takes to charge 12 input devices of W=8 L=2) could be cut by smaller input devices, because the input copy's error is a gain error that the trim absorbs. A run with W=4 L=1 gained only 10 ns at ss_hot (710 ns), so it was not kept.

## Results

Wake bench at the locked corners, schematic, SETTLE_CYCLES = 4 (`signoff sim signoff/virma.toml wake --corner X --samples 0`):

| corner | wake-up (ns) | gain (dB) | code | settled search code | code difference | power (mW) |
|---|---|---|---|---|---|---|
| tt | 620 | 13.06 | 12 | 12 | 0 | 3.98 |
| ss_hot | 720 | 12.35 | 13 | 13 | 0 | 3.28 |
| ss_cold | 720 | 11.86 | 7 | 8 | 1 | 2.25 |
| ff_cold | 470 | 12.83 | 10 | 10 | 0 | 4.47 |
| ff_hot | 680 | 13.76 | 16 | 16 | 0 | 6.14 |

At ss_cold the difference at code 8 is 2.6 mV at the decision, inside the comparator's hysteresis. The comparator, which had decided "above target" on the trial at code 16, keeps that state, and the logic clears bit 3. The settled search starts every trial from a defined state and keeps code 8. The first circuit (three cycles a bit) gave 680 ns at ss_hot with the same code.
