# Search logic bench and reset test

## Logic bench

`benches/logic/virma_search_bench.sv` runs `virma_search` in Icarus (`iverilog -g2012`) with its comparator decision taken from the real-number model. The model compares gb at the current code with `target_s` and the bench passes its `cmp` on 3 ns later, the comparator's decision after a code edge. The clock runs at 50 MHz, and the outputs are sampled 5 ns after each rising edge. The model reads the bench's own gb law, `tests/cases/search_gb_law.params`, a test input that rises from 12 mS at code 0 to 28 mS at code 31.

The bench reads WAIT_CYCLES, SETTLE_CYCLES and RESET_CODE from the RTL instance and follows every search edge by edge from the release of `pd`. With the release in the low phase of the clock the expected sequence is:

| rising edges after the release | code | done |
|---|---|---|
| 1 to WAIT_CYCLES + 1 (synchroniser, then the wait) | RESET_CODE | 0 |
| WAIT_CYCLES + 2 | bit 4 set | 0 |
| each further SETTLE_CYCLES | previous bit kept or cleared, next bit set | 0 |
| WAIT_CYCLES + 2 + 5 x SETTLE_CYCLES | final code | 1 |

A release in the high phase of the clock raises the gated clock at once, so that edge fills the synchroniser's first flop and every later step comes one rising edge earlier.

The expected final code is the largest code c with gb(c) <= `target_s` (0 if there is none), computed in the bench from the model's `gb_s`. The trial codes follow from it. The bench checks:

- the final code and the exact edge at which `done` rises, for a target below gb(0), one between gb(c) and gb(c + 1) for every c from 0 to 30, and one above gb(31);
- the reset code through the synchroniser and the wait, and each trial code held for SETTLE_CYCLES with `done` low;
- the code and `done` held for 16 cycles after the search while the target swings across gb so that `cmp` toggles every cycle;
- `pd` asserted in the synchroniser, in the wait, at bit 2 (held for three cycles) and as a 3 ns pulse at bit 0, each followed by a full search that must land right;
- `pd` asserted with the clock stopped in the middle of a search and after `done`, a release with the clock stopped (the code stays at RESET_CODE until the clock restarts), and the code held with the clock stopped;
- `pd` high from time 0 with no clock, and with the clock started under it.

Every failed check prints a line and counts. The bench prints `checks` and `failures` as the last step of its sequence, so a compile error or a run that stops early prints no figure, and `make logic` then exits non-zero. A watchdog stops the run at 1 ms.

## Reset test

`benches/logic/virma_search_reset_test.sv` holds four copies of `virma_search`, each with its own `pd` and clock enable, and every flop starts at x as Icarus leaves it. From the first time a copy's `pd` is high, each output bit (`code[4:0]`, `done`) is sampled every nanosecond and on every change. `unknown_outputs` is the number of output bits that were ever x or z. The copies cover:

- `pd` going from x to high at time 0 with no clock, a release with the clock stopped, and `pd` asserted and released again while the clock is stopped in the middle of a search;
- `pd` high at time 0 with the clock running, and again after `done`;
- `pd` low at time 0 with the clock running, so the copy runs from unknown flops until `pd` is first asserted at 303 ns;
- `pd` asserted during bit 2 and held, then a 3 ns pulse during bit 0.

The test stops with an error and no figure if the third copy's outputs are already known before its first reset (the flops did not start at x), or if any copy has not finished its last search by 2 us.

Note that Icarus is optimistic about x in conditions: `if (x)` takes the else branch, `case (x)` matches nothing and a write to `code[x]` is dropped. A flop that only feeds conditions (`state`, `count`, `bit_index`) and is left out of the reset therefore shows no x on the outputs. The search then stalls at a known code, and both benches fail: the logic bench on its sequence, and the reset test because the search does not finish.

## Planted faults

| patch | slip | row | result |
|---|---|---|---|
| `search_cmp_polarity.patch` | the trial bit is cleared when `cmp` is low | logic_bench | 208 of 540 checks fail |
| `search_done_reset.patch` | `done` left out of the asynchronous reset | reset_test | 4 unknown outputs (`done` in every copy) |

The first search of the polarity fault ends at code 31 for a target below gb(0), and every search ends at 0 or 31. The reset fault also fails 349 checks of the logic bench.

## Results

Icarus 13.0 on the RTL and `model/virma_model.sv`, `signoff sim signoff/virma.toml logic reset --out build/runs/logic`.

| bench | checks | figure | wall time |
|---|---|---|---|
| logic | 540 | failures = 0 | 1.0 s |
| reset | | unknown_outputs = 0 | 1.0 s |

The simulations themselves take about 30 ms, and the rest is signoff's set-up. No design failure was found in `virma_search`.

The benches are not linted with Verilator. Verilator simulates two states, so it cannot judge the x checks, and `-Wall` flags the bench's own constructs (initial values written by processes, event-driven monitors).
