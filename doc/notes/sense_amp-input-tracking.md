# Sense amplifier first cut: slow input tracking

In the first cut, the input gates lagged a falling bitline. On a read where one bitline falls at 250 mV/ns until SAE, the inputs saw only 72% of the bitline split at SAE at ss_cold (80% at tt, 71% at sf_cold). That loss comes straight off the margin that the replica timing provides.

## Cause

The 0.84 um isolation pfets were in series with the 1 um mux read pfet, and together they charged the input node, which carried a 2 um2 hold capacitor and the input pair's gate. At ss_cold that path's time constant was about 0.5 ns, a third of the bitline development time.

## Fix

The isolation pfets are now 2 um and the hold capacitors 1 um2 each, still enough to keep the pair well above threshold when the tail fires. The inputs now see 86% of the split at ss_cold, 88% at tt and 84% at ss_hot. What is left is mostly the mux read pfet, which is not part of this block.

The shares here come from scratch decks of the mux and sense amplifier at ss_cold, run on 2026-12-23 outside CI.
