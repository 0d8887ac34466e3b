# Replica: a buffered stage loses the bitline share

We tried a lightly loaded stage inverter followed by a NAND and a driver inverter onto the stage-2 wordline, the same chain as the SAE driver. It gave sharp wordline edges and cut T_SAE at code 6 by about 0.15 ns, but the bitline share fell to 76% at tt and ss_cold and to 72.9% at sf_cold, below the 75% row.

## Cause

The sense inverter's own output still rises slowly, because its pfet starts near |Vtp|, and the NAND only switches once that output is past its own threshold. The NAND and the driver added 0.12 ns at tt and 0.17 ns at ss_cold to the gate part, more than they saved in the bitline part.

## Fix

The stage inverter drives the stage-2 wordline directly again, so that its rise follows the rbl1 slope. The slow reset that a weak-nfet inverter would give is handled by a clear in precharge (see the note on the stage-2 wordline clear).

The times here come from scratch decks of the replica column, run on 2026-12-23 outside CI.
