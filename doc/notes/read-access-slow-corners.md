# Read access at the slow corners

The read bench on the schematic gives 3.8 ns at tt, 5.8 ns at ss_cold and 6.3 ns at ss_hot,
against the specification's 6 ns (the CI run that the README names, trim code 6). The plan's
budget gave 4.0 ns at the slow corners, with 1.6 ns for T_SAE.

T_SAE at code 6 is 3.5 ns at ss_cold and 4.2 ns at ss_hot in the trim bench, because the
bitlines are heavier for their cell current than the plan assumed. A data bitline falls at
0.16 V/ns at ss_cold, which is about 6 ns per volt (137 fF against 22 uA), not 4. The replica's
gate part is 0.66 ns, and a share of 75 % for the bitline part then needs about 2 ns of bitline
time. At ss_hot the cell current falls further while the stage inverter switches later.

Not fixed yet. Lowering C_BL/I_cell towards 4 ns per volt (a shorter pass gate or a smaller
bitline capacitor) shortens both T_SAE and the read energy, and the bitline share at code 6 must
then be checked again at every corner. The row stays in `signoff/pending`.
