# Read energy above the limit

The read bench measures the supply charge of each group of the macro through a 0 V source in the group's supply (the metered top level, `macro/arntrack_metered.spice`), at tt and 50 MHz on the far word with alternating data. Read energy is still above the specification's 2.5 pJ. Each attempt so far is listed with its run.

| part | first landing | attempt 1: divided wordlines | attempt 2: new replica | attempt 3: stage 2 NAND2, shorter capture | plan budget |
|---|---|---|---|---|---|
| row decoder and wordline drivers | 0.42 | 0.30 | 0.30 | 0.30 | 0.2 |
| data bitline precharge | 1.79 | 0.50 | 0.44 | 0.43 | 0.25 |
| replica column (its wordline, sub-bitlines, stage gates, SAE driver) | 2.54 | 2.06 | 1.84 | 1.79 | 0.85 |
| sense amplifiers | 0.56 | 0.56 | 0.56 | 0.57 | 0.35 |
| dout latches, write drivers and mux | 0.28 | 0.32 | 0.33 | 0.32 | 0.25 |
| control and column predecoder | 1.38 | 1.18 | 1.21 | 1.18 | 0.7 |
| total (pJ) | 6.53 | 4.92 | 4.66 | 4.59 | 2.4 |

The first landing's column is the plan's table, measured by the same groups in a scratch copy of its read bench. Attempt 1 is the read bench at tt on 2026-12-24 with the divided wordlines, per-position precharge and the first landing's replica. Attempts 2 and 3 are `signoff sim signoff/arntrack.toml read --corner tt` on 2026-12-24 after each change.

## Cause

The replica column is the largest part. Its two sub-bitlines carry the same 137 fF as a data bitline and swing fully on every read (about 0.89 pJ together), and its start path, stage buffers and SAE output add about 0.9 pJ. The bitline share row needs the heavy sub-bitline at every corner (a 4 um or 5 um MIM fails the row, see the replica notes), so this part cannot shrink by a lighter capacitor alone.

The data bitlines still fall about 0.45 V by the time the local wordline closes at tt, because the trimmed code is chosen for the slow corners. In the control, the per-position precharge lines cost 0.24 pJ, the clock buffers 0.21 pJ, the capture chain 0.14 pJ, the access flip-flops 0.11 pJ and the wl_en driver 0.11 pJ (a scratch copy of the attempt-1 read deck with a meter on each group of control gates).

## Next

A partial-swing replica (stage cut-off once it has tripped, where the sub-bitline stays above -0.1 V), a smaller SAE net and output stage, a lighter clock tree and a cut-off of the data wordline at SAE are the next steps. The row stays in `signoff/pending`.

After the read-path change for access time (doc/notes/read-access-slow-corners.md, attempt 7), which was not aimed at energy, a read at tt takes 5.10 pJ: replica column 2.20, control 1.22, sense amplifiers 0.66, data precharge 0.50, row decoder 0.29, dout latches and write drivers 0.23 pJ (the CI run on a fresh clone of commit 5b8bf2c). Against the CI run before the change, the sense amplifiers' part rose by 0.08 pJ (their tail doubled) and the control's fell by 0.07 pJ (it lost two delay inverters and the dout latches' strobe load); neither cause was measured on its own.

With every replica select high in precharge (design note: Replica: off-cell history) a read at tt takes 5.25 pJ: replica column 2.27, control 1.33, sense amplifiers 0.64, data precharge 0.50, row decoder 0.28, dout latches and write drivers 0.23 pJ (the fresh-clone CI run of commit 2f6f646 pinned to two cores, 2026-12-25, whose read deck now runs with a tighter step control, design note: Whole-macro runs, time step across SAE). pre_b now reaches the seven select rows of the column, which the replica-history note gives as the cause of the rise in the replica's and the control's lines.
