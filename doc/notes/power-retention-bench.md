# Retention testbench: failed first runs

The first version of the retention deck did not run. It computed every figure with `par()`, once for the two currents and once for each of the 256 cells, and ngspice stops with a fatal error after 99 `par()` calls in one deck. The cell count now comes from behavioural sources outside the circuit, one for each row and one for the sum, so the deck makes only two `par()` calls.

Once it ran, a run at tt did not finish in 11 minutes and grew past 1.4 GB. The `.tran` step of 1 ns also capped the internal step at 1 ns over 200 us, and every node was saved. The step is now 0.2 us, which the quiet sleep state allows, and only the supply current, the header current, vddp and the flip count are saved. A run at tt now takes about 43 s.

The run time is that of `signoff sim signoff/arntrack.toml retention --corner tt` on 2026-12-23.
