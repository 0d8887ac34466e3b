# Read energy above the limit

The read bench measures the supply charge of each group of the macro through a 0 V source in the group's supply (the metered top level, `macro/arntrack_metered.spice`), at tt and 50 MHz on the far word with alternating data. Read energy is still above the specification's 2.5 pJ. Each attempt so far is listed with its run.

| part | first landing | attempt 1: divided wordlines | attempt 2: new replica | attempt 3: stage 2 NAND2, shorter capture | second version's plan |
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

## Energy-first periphery

The third version of the plan budgets each group at its floor. Each attempt on it is a read bench run at tt (`signoff sim signoff/arntrack.toml read --corner tt`, 2026-12-25), with the plan's floor beside it. The starting point is the pinned CI run of commit 2f6f646.

| group | commit 2f6f646 | attempt 4: replica cut-offs and start copy (commit 2c2218e) | attempt 5: sense amplifiers and control (commit 3a5d4aa) | attempt 6: wordline end at the column selects (reverted) | third version's floor |
|---|---|---|---|---|---|
| replica column | 2.27 | 2.13 | 2.06 | 2.08 | 1.45 |
| control and column predecoder | 1.33 | 1.33 | 1.04 | 1.12 | 0.5 |
| sense amplifiers | 0.64 | 0.64 | 0.26 | 0.26 | 0.3 |
| data bitline precharge | 0.50 | 0.46 | 0.46 | 0.45 | 0.36 |
| row decoder and wordline drivers | 0.28 | 0.28 | 0.28 | 0.30 | 0.22 |
| dout latches, write drivers and mux | 0.23 | 0.23 | 0.20 | 0.20 | 0.15 |
| total (pJ) | 5.25 | 5.07 | 4.30 | 4.39 | 2.98 |

Attempt 4 ends stage 1's wordline at its own trip and stage 2's a gate after SAE, and sizes the start copy so that the replica no longer lags the data wordline (design note: Energy-first periphery). Attempt 5 adds the sense amplifier, whose tail now turns off before its precharge pfets open, sized for an offset sigma just under 10 mV, and the control, whose din flip-flops and write delay chain run on a clock gated by the write request. Attempt 6 ended the local wordlines through the column selects with saeb as a third input, and cost more in the control's saeb line than it saved on the bitlines, so it was reverted.

Only the sense amplifiers are under their line. The ledger below shows why the others are not.
- Replica column. The sub-bitlines still cost 0.60 pJ against 0.55, since the cut-offs come 0.25 to 0.5 ns after each trip. pre and the four stage nets (x1, y1, x2, y2) take 0.39 pJ against the 0.21 budgeted for them and the handover crossover together, the cut-off nets cut1b and run2 0.13 pJ that the plan did not count, and the start copy 0.16 pJ against 0.13, because its wordline driver is 2.6 times a data driver to match the data wordline's delay at wlr1's drawn load.
- Control. pre_b alone takes 0.28 pJ, 52 fF of it the drawn wire in the replica column and about 20 fF the replica's gates, and the position's precharge line, wl_en, capture and start carry their cells and estimated wire.
- Data bitlines. They still fall about 0.3 V at tt, because the trimmed code is chosen for the slow corners.
- Dout latches. What is left is the latch nodes and the dout pins.

## Ledger of the built version

A net-by-net ledger of one read at tt on commit 3a5d4aa, made with the shared energy ledger tool on a copy of the read bench's tt deck with every node saved (capacitance of each net from device geometry and the kit's tt cards, times its upward swing, averaged over the two measured reads). It places 4.24 of the 4.30 pJ.

| group | placed (pJ) | measured (pJ) | largest nets (pJ) |
|---|---|---|---|
| replica column | 1.99 | 2.06 | rbl2 0.31, rbl1 0.29, wlr1 0.19, sae 0.19, wlr2 0.18, pre 0.14, wd_wlb 0.08, run2 0.08, y1 0.07, y2 0.07, x1 0.06, cut1b 0.05 |
| control | 1.01 | 1.04 | pre_b 0.28, pre_b3 0.11, ckb 0.08, wl_en 0.07, ck 0.06, wrb 0.05, capture 0.04, start 0.04 |
| data bitline precharge | 0.50 | 0.46 | the four addressed pairs, 0.056 each |
| row decoder | 0.32 | 0.28 | pc3 0.13, wl15_3 0.12 |
| sense amplifiers | 0.25 | 0.26 | |
| dout latches, write drivers | 0.17 | 0.20 | dout pins 0.021 each |

## Next on this version

The largest lines left are in the drawn column. pre_b runs 52 fF of wire through every row of the replica layout, and a layout that keeps the select rows' precharge input on a short local line would take most of it out of the control's 0.28 pJ on pre_b. run2 carries 21 fF of wire from stage 2's foot to stage 1's NAND3, and the NOR could sit beside that NAND3. The start copy's wordline driver is 2.6 times a data driver only because wlr1 carries its drawn spine, so a shorter spine would let the copy shrink. pre drives the two 8 um series pfets of the tripping gates, which set the trip speed, so they can only shrink with a faster tripping gate. None of these was tried.
