# Read energy above the limit

The read bench at tt gives 6.53 pJ per read at 50 MHz (the CI run that the README names) against the specification's 2.5 pJ. The
supply current of one read shows about 0.8 pC at the clock edge (clock buffers, twelve
flip-flops, predecoders and one wordline of about 250 fF) and about 2.3 pC after SAE, when the
bitlines, both replica sub-bitlines and the replica wordline are restored.

The main cause is the bitlines. Every one of the 16 columns of the open row discharges, each
bitline carries about 100 fF so that the replica can track the cell, and at tt the split reaches
about 0.5 V by SAE because the code was set for ss_cold. That alone costs about 1.5 pJ. The
replica's two sub-bitlines swing fully and its wordline copy is as heavy as a data row.

This is not fixed yet. The ways we see are a faster trimmed code at the typical corner, a
smaller bitline capacitor together with a weaker cell (the same C_BL/I_cell at less charge), and
a smaller swing on the replica sub-bitlines. The row stays in `signoff/pending` with the measured figure.

The charge split comes from a scratch rerun of the read deck at tt with every node saved, on 2026-12-23.
