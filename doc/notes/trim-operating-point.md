# Trim bench: operating point with mismatch

In the first whole sign-off run, the trim bench finished at tt, ss_cold and one ss_hot sample,
but the other five runs never left the operating point. ngspice fell into dynamic gmin stepping
on eight mismatched copies and was stopped at the bench's 12-minute limit, so the split, spread
and share rows had no value there.

The deck now starts the transient from `uic`. Every bitcell, both data bitlines and both
sub-bitlines of each copy are set by `.ic`, and reset and precharge run for 3 ns before the start
edge so that every other node settles. From `uic` the start node passes vdd/2 for a few
picoseconds at t = 0, so the bench looks for the start edge only after precharge ends. A test in
the project's own tests feeds such a glitch and checks that T_SAE is unchanged. T_SAE at tt moved
from 2.311 ns to 2.308 ns, and a run takes about 1.6 minutes at every corner.

The runs are the whole sign-off run and `signoff sim signoff/arntrack.toml trim --corner C --samples 2` at each corner, both on 2026-12-23.
