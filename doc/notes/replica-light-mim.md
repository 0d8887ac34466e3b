# Replica: a lighter sub-bitline MIM fails the bitline share at tt

We tried 5 x 5 and 4 x 4 um MIMs on both sub-bitlines in place of the data bitline's 6 x 6 um, to save precharge energy and bring T_SAE at ss_hot toward its 2.7 ns budget. At tt the bench-defined bitline share at code 6 fell to 74.3% with 5 um and 71.5% with 4 um, below the 75% row. The 4 um MIM also took the sub-bitline minimum to -0.079 V at tt.

## Cause

The bitline part scales with C_RBL, and the gate part (start path and SAE output) does not. At tt the gate part is a larger fraction of T_SAE than at ss_hot, where 4 um still gives 75.3%.

## Fix

The MIM stays at 6 x 6 um, the data bitline's size, so gen_array.py keeps BITLINE_MIM_UM = 6.0. The energy and ss_hot access cost of that choice are in replica-ss-hot-tsae.md.

The figures come from scratch copies of the 2026-12-24 replica bench runs at tt and ss_hot (`signoff sim signoff/arntrack.toml replica`), with only the MIM changed.
