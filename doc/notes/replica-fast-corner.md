# Replica: bitline share and sub-bitline minimum at ff_cold and sf_cold

At ff_cold the replica bench gives a bench-defined bitline share of 72.2% at code 6, below the 75% row, and a sub-bitline minimum of -0.150 V, below the -0.1 V target. At sf_cold the share is 75.2% and the minimum -0.102 V, both at the edge. tt, ss_cold and ss_hot meet both.

## Cause

At the fast corner the cells discharge the 6 um sub-bitline quickly (b = 2.80 ns), while the start path, the handovers and the SAE output shrink less, so the gate part grows as a fraction of T_SAE.

The minimum comes at the end of the read. In the bench start falls 0.2 ns before pre_b, so both wordlines fall as the precharge pfets turn on, with the sub-bitlines near 0 V. The channel charge of the on-cells' 2 um pass gates goes onto the sub-bitline faster than the 1 um precharge pfet can supply it. The worst case is rbl1 at code 0 (-0.150 V) and rbl2 at codes 6 and 7 (-0.12 V). In the macro the control ends start at SAE and starts precharge only after capture, so rbl1 floats through the wordline's fall and will likely dip further than in this bench.

## Fix

Not found within this change. For rbl2 the NAND3 can drop pre_b, so that wlr2 falls only after pre has cleared x1 and the precharge pfet is already on. rbl1 needs the wordline to fall after precharge starts, or a slower wordline fall, which are both outside the block (control and wordline_driver). The share at ff_cold needs a shorter start path or a heavier sub-bitline, which costs ss_hot access time (replica-ss-hot-tsae.md).

The figures come from `signoff sim signoff/arntrack.toml replica --corner ff_cold` and `--corner sf_cold` on 2026-12-24.

## Attempts on the bitline share at ff_cold

Each attempt was run with the replica bench at ff_cold and at ss_hot (`signoff sim signoff/arntrack.toml replica --corner C`, on scratch copies of the tree with only the named change, 2026-12-24, nominal devices except where two samples are given). The share must reach 75% at ff_cold while T_SAE at code 6 stays near 3.6 ns at ss_hot, since read access at ss_hot is 5.66 ns on the schematic with that T_SAE.

| attempt | share at ff_cold | T_SAE code 6 at ss_hot (ns) |
|---|---|---|
| design as handed over (6 um MIM, 6/0.15 tripping pfets) | 72.2 % | 3.61 |
| 1: stage 2 NAND2 without pre_b (kept) | 72.8 % | 3.61 |
| 2: hvt tripping pfets, with 1 | 76.0 % | 4.18 |
| 3: tripping pfets 6/0.25 | 77.2 % | 4.36 |
| 4: tripping pfets 6/0.2 and a 5 um MIM, with 1 | 73.7 % | 3.59 |
| 5: hvt tripping pfets and a 5 um MIM, with 1 | 73.3 % | 3.63 |
| 6: wordline driver 4.5/2.25 um and SAE driver 9/5 um, on the extracted column after the read-path change | 72.2 % | 4.17 |

Every change that lifts the share at ff_cold above 75% adds 0.5 ns or more to T_SAE at ss_hot, which puts read access over 6 ns there. We kept attempt 1 and left the share at ff_cold in `signoff/pending`. The fixed part of T_SAE at ss_hot (a = 2.2 ns) is where the next step lies: a start path or SAE output that is faster at the slow corner would let a slower tripping gate pay for the share at ff_cold.

## After the read-path change

The column select's wider output inverter and the wordline NAND3's input order shortened the replica's start path, and the share rose at every corner with the extracted column: 75.9 % at tt, 78.9 % at ss_hot, 76.8 % at ss_cold, 74.5 % at sf_cold and 71.9 % at ff_cold (`signoff sim signoff/arntrack.toml replica --corner C`, 2026-12-24). Attempt 6 above was run on that design on a scratch copy and was not kept: it lifts ff_cold by 0.3 % and sf_cold by 0.4 %. sf_cold and ff_cold stay in `signoff/pending`.
