# ngspice control-language traps in the benches

The first runs of the sensor, ac and wake decks produced no figures. Each cause below was seen in a `signoff sim` run log at tt, and each fix is in the decks.

- **`<` and `>` in `let` redirect output.** `let crossing = (below >= 0) * (above < 0)` wrote to a file named `0)`. Comparisons in `let` use `lt`, `gt`, `le` and `ge`. An `if` condition may still use `<`.
- **Vector ranges use a comma.** `difference[0:30]` is read as a vector name. The range is `difference[0,30]`, and an index must be a number, so a vector index is first copied into a variable (`set trip = "$&trip"`).
- **`eq` compares vectors, not words.** `if $label eq below` looked for a vector named `below`. Words are compared with `strcmp`.
- **A PWL source with a `dc` value starts its transient from the DC value.** The sensor's code step began with a jump from code 0, and the wake bench would have started with pd low. Sources that step in a transient carry no `dc` value.
- **`save` holds for every later analysis.** After the wake transient saved a few nodes, the operating point and the .ac run lacked `v(vdd)`. The deck restores `save all` after the transient.
- **`.noise` with a decade sweep leaves the integrated plot current.** The spectral plot (`noise1`) is selected before its vectors are written.
- **`meas ... find` takes no `v(a,b)`.** The difference is made a vector first.
