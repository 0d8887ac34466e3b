# Read access at the slow corners

The read bench measures clock 50% to dout 50% on the far word (row 15, mux 3) at 50 MHz with the trim at code 6. The specification allows 6 ns with the timing path extracted. ss_hot is the worst corner at every step below.

| step | read access at ss_hot | T_SAE at code 6, ss_hot | run |
|---|---|---|---|
| first landing (schematic replica, 2 um pass gates, slow stage inverter) | 6.27 ns | 4.15 ns | the first landing's CI run |
| attempt 1: divided wordlines, replica on the data word's start path with dynamic tripping gates | 5.73 ns | 3.61 ns | `signoff sim signoff/arntrack.toml read --corner ss_hot`, 2026-12-24 |
| attempt 2: stage 2 NAND2 without pre_b, capture four inverters after SAE instead of six | 5.66 ns | 3.61 ns | the same command after the change |
| attempt 3: the drawn replica column, extracted, in the macro (first floorplan) | not run in the macro | 5.52 ns in the block bench (+1.96 ns over its schematic) | `signoff sim signoff/replica_column.toml replica --corner ss_hot` |
| attempt 4: the cell-stack floorplan, extracted, in the macro | 6.37 ns | 4.30 ns (replica bench) | `signoff sim signoff/arntrack.toml read --corner ss_hot` and `replica --corner ss_hot`, 2026-12-24 |

On the schematic the access path meets 6 ns with 0.34 ns to spare, and about 2.05 ns of it lies outside T_SAE, inside the plan's 2.1 ns. The extracted column adds about 1 ns to T_SAE at ss_hot, twice the plan's 0.5 ns allowance. 0.36 ns of that sits inside the kit's device cells (their junctions and local wiring), so no floorplan of these generators closes the gap alone (doc/notes/replica-layout.md).

## Cause

The fixed part of the replica's T_SAE at ss_hot (a = 2.2 ns on the schematic, 2.65 ns extracted) is large against the 2.7 ns budget, because the start path (column select and local wordline driver) and both handovers are slow at the hot, low-supply corner, and the extracted wire loads every gate in them. A lighter bitline capacitor or a faster tripping gate shortens T_SAE but costs the bitline share at the fast corners (doc/notes/replica-fast-corner.md).

## Next

A faster start path and SAE output for the replica (wider devices where the wire now dominates), a shorter front path in the control (the four-inverter wordline delay waits for predecodes that now settle sooner), and a replica floorplan with the MIM under the stacks' own wire. The row stays in `signoff/pending` with 6.37 ns.
