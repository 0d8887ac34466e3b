# Replica: bitline share and sub-bitline minimum at ff_cold and sf_cold

At ff_cold the replica bench gives a bench-defined bitline share of 72.2% at code 6, below the 75% row, and a sub-bitline minimum of -0.150 V, below the -0.1 V target. At sf_cold the share is 75.2% and the minimum -0.102 V, both at the edge. tt, ss_cold and ss_hot meet both.

## Cause

At the fast corner the cells discharge the 6 um sub-bitline quickly (b = 2.80 ns), while the start path, the handovers and the SAE output shrink less, so the gate part grows as a fraction of T_SAE.

The minimum comes at the end of the read. In the bench start falls 0.2 ns before pre_b, so both wordlines fall as the precharge pfets turn on, with the sub-bitlines near 0 V. The channel charge of the on-cells' 2 um pass gates goes onto the sub-bitline faster than the 1 um precharge pfet can supply it. The worst case is rbl1 at code 0 (-0.150 V) and rbl2 at codes 6 and 7 (-0.12 V). In the macro the control ends start at SAE and starts precharge only after capture, so rbl1 floats through the wordline's fall and will likely dip further than in this bench.

## Fix

Not found within this change. For rbl2 the NAND3 can drop pre_b, so that wlr2 falls only after pre has cleared x1 and the precharge pfet is already on. rbl1 needs the wordline to fall after precharge starts, or a slower wordline fall, which are both outside the block (control and wordline_driver). The share at ff_cold needs a shorter start path or a heavier sub-bitline, which costs ss_hot access time (replica-ss-hot-tsae.md).

The figures come from `signoff sim signoff/arntrack.toml replica --corner ff_cold` and `--corner sf_cold` on 2026-12-24.
