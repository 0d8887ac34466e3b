# Read access at the slow corners

The read bench measures clock 50% to dout 50% on the far word (row 15, mux 3) at 50 MHz with the trim at code 6. The specification allows 6 ns with the timing path extracted. ss_hot is the worst corner at every step below.

| step | read access at ss_hot | T_SAE at code 6, ss_hot | run |
|---|---|---|---|
| first landing (schematic replica, 2 um pass gates, slow stage inverter) | 6.27 ns | 4.15 ns | the first landing's CI run |
| attempt 1: divided wordlines, replica on the data word's start path with dynamic tripping gates | 5.73 ns | 3.61 ns | `signoff sim signoff/arntrack.toml read --corner ss_hot`, 2026-12-24 |
| attempt 2: stage 2 NAND2 without pre_b, capture four inverters after SAE instead of six | 5.66 ns | 3.61 ns | the same command after the change |
| attempt 3: the drawn replica column, extracted, in the macro (first floorplan) | not run in the macro | 5.52 ns in the block bench (+1.96 ns over its schematic) | `signoff sim signoff/replica_column.toml replica --corner ss_hot` |
| attempt 4: the cell-stack floorplan, extracted, in the macro | 6.37 ns | 4.30 ns (replica bench) | `signoff sim signoff/arntrack.toml read --corner ss_hot` and `replica --corner ss_hot`, 2026-12-24 |
| attempt 5: dout latch driven straight from the sense amplifier, column select output 2/4 um, pc on the wordline NAND3's top nfet | 6.09 ns | 4.19 ns | `signoff sim signoff/arntrack.toml read --corner ss_hot`, 2026-12-24 |
| attempt 6: with 5, wl_en two inverters after act instead of four, sense amplifier tail 2 um | 5.95 ns | | the same command |
| attempt 7: with 6, the latch's inputs moved to the bottom nfets (kept) | 5.91 ns | 4.21 ns | the same command, and `read --corner C` at every corner |

Read access now meets 6 ns at every corner with the extracted replica column: 5.91 ns at ss_hot, 5.54 ns at ss_cold, 4.57 ns at sf_cold, 3.65 ns at tt and 2.28 ns at ff_cold (attempt 7). The read bench splits the access at the replica: at ss_hot clock to start takes 1.06 ns, T_SAE 4.21 ns and SAE to dout 0.65 ns, and at ss_cold 1.12, 3.82 and 0.61 ns.

## Cause

The fixed part of the replica's T_SAE at ss_hot (a = 2.2 ns on the schematic, 2.65 ns extracted) is large against the 2.7 ns budget, because the start path (column select and local wordline driver) and both handovers are slow at the hot, low-supply corner, and the extracted wire loads every gate in them. A lighter bitline capacitor or a faster tripping gate shortens T_SAE but costs the bitline share at the fast corners (doc/notes/replica-fast-corner.md).

A timeline of the read at ss_hot (attempt 4) showed where the rest went. The sense amplifier took 0.38 ns from SAE to a resolved output, the capture strobe came four inverters after SAE, and the gated latch and its driver took another 0.44 ns, so SAE to dout was 0.86 ns. The replica's column select and wordline driver also ran 0.3 ns behind the data word's, because the drawn pc and wlr1 carry about 20 fF of wire each where the data path's estimates are 10 fF.

## Fix

The dout latch is now a NAND SR latch on q and qb with no strobe, since the winning output of the sense amplifier dips only to about 1.33 V at ss_hot and 1.54 V at ff_cold and never reaches the NAND's threshold (doc/notes/dout-latch-offset.md for the load that this put on q and qb). The column select's output inverter doubled to split the effort evenly with its NAND2, pc moved to the wordline NAND3's nfet next to the output since it arrives last, the sense amplifier's tail went from 1 to 2 um (offset sigma 6.3 to 6.9 mV against 15 mV), and wl_en now waits two inverters after act instead of four. In the pattern bench the row and column predecodes settle 0.55 ns before pc rises at ss_hot and 0.3 ns at ff_cold with four inverters (a scratch copy of the pattern deck saving the predecode lines), so two inverters leave about 0.4 and 0.25 ns.
