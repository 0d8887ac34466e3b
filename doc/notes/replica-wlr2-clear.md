# Replica: clearing the stage-2 wordline in precharge

With the weak-nfet stage inverter, the stage-2 wordline and the SAE driver's first gate come down only when the sub-bitlines have climbed back past the high threshold and the 0.42/1.2 nfet has discharged them. In a full access at ss_cold, SAE fell 2.7 ns after pre_b.

## Cause

A plain clear nfet on the output, gated by the precharge complement, fights the 6 um pfet, which stays fully on while its sub-bitline is still near 0 V. With a 0.42 um clear on sa1, SAE still fell only 1.27 ns after pre_b, and the 1 um clear on wlr2 would draw a few hundred microamps for about half a nanosecond in every access.

## Fix

Each stage gate got a 12 um series pfet, gated by the precharge complement, between vddp and its signal pfet, and a 1 um clear nfet on the output. In precharge the series pfet opens before the clear closes, so nothing fights. At ss_cold wlr2 and SAE now fall 0.46 ns after pre_b. The series pfet cost about 0.15 ns of T_SAE at ss_cold and left the bitline share unchanged.

The times here come from scratch decks of the replica column, run on 2026-12-23 outside CI.
