# Energy-first periphery

The third version of the plan takes the read energy out of the periphery part by part. This note keeps what went wrong on the way and how each fault was fixed or left. The figures are from `signoff sim signoff/arntrack.toml BENCH --corner C` on the commits named, 2026-12-25, with the drawn and extracted replica column.

## The replica started late

In the read bench the replica's stage-1 wordline reached 50 % 0.20 ns after the addressed data wordline at tt and 0.29 ns after it at ss_hot (commit 18ae8d2 with the read bench's new lag figure). The start copy carried fifteen dummy pc loads and its own drawn wire on pc, and wlr1 carries about 60 fF with its wire and the driver's drains, against 37 fF on a data wordline. Every stage of the copy was slower than the data path's: 43 ps in the column select, 59 ps in the NAND3 and 44 ps in the driver at tt (the copy timed in the replica bench, the data path in the read bench).

We removed the dummy loads, so pc carries only its own driver's input and wire, scaled the column select's output stage to 0.65 of the data cell's and the wordline driver copy to 2.6 times the data cell's. Keeping the copy's NAND2 at the data cell's size mattered: at 0.42 um it alone added 40 ps at tt. The lag is now 0.015 ns at tt, 0.024 ns at ss_hot and 0.041 ns at ss_cold (read bench on commit 3a5d4aa), and two project rows hold it within 0.05 ns either way. T_SAE at code 6 in the replica bench fell from 4.12 to 3.85 ns at ss_hot, the smaller sense amplifiers included, and the bitline share rose at every corner, to 78.5 % at ff_cold and 80.7 % at sf_cold (replica bench on commit 2a7eada), so the bitline_share row is now met everywhere.

## Stage cut-offs

Stage 1 ends its own wordline from an inverter on x1 (cut1b) into the spare input of the wordline driver copy. The cut is not taken from y1, because y1 rises again when stage 2 ends and would release the cut while pc is still high. Stage 2's wordline ends through y1, which run2 (a NOR of reset and sae) pulls high a gate after SAE. A first version that ended wlr2 through a series pfet on a delayed sae added 60 to 80 ps of T_SAE on the schematic, because the series pfet slowed wlr2's rise, and was dropped.

The cut-offs save less than the budget assumed. The cut-off path took 0.57 ns from the trip to wlr1's fall at sf_cold with a 0.42 um inverter nfet and a 1.1 um pfet on cut1b, so the inverter's nfet is now 1.2 um and the pfet 3 um. Stage 2's cut comes after SAE, when rbl2 is already near 0.2 V at sf_cold.

## Sub-bitline floor

When a stage wordline falls, the channel charge of the on-cells' 2 um pass gates drops the floating sub-bitline by 0.1 to 0.15 V. At sf_cold the stages trip at about 0.4 V, so the floor at code 6 is -0.06 V on rbl1 and -0.11 V on rbl2, and at code 7 -0.11 and -0.16 V (replica bench on commit 2a7eada). Every other corner stays above -0.1 V at codes 6 and 7. A slower wordline fall did not help, since the cells then discharge the sub-bitline further. Gating each sub-bitline's precharge pfet by its own stage wordline kept rbl2 at -0.08 V at ff_cold with 2 um pfets, but even at 1 um the pfet's overlap with the rising wordline added 94 ps to T_SAE at ss_hot, so it was dropped. The row stays in signoff/pending as replica_rbl_min.

## Replica parts of the model

The cut-offs broke two of the replica parts decks that feed the model. On a shared ramp, SAE ended stage 2's wordline through y1 before stage 1's wlr2 had crossed 50 %, so stage 2's ramp now starts later, by 0.5 V of its slope. A sub-bitline held at half the supply tripped stage 1 as soon as precharge ended, and the cut-off then held wlr1 low, so those columns use a copy of the run's own column with the cut-off gates tied high. A first copy typed from the schematic lost the drawn wire on each off-cell's q, the off-cell capacitance fell from 7.3 to 2.6 fF, and the model missed T_SAE at code 0 by 40 % at tt. Typed from the run's netlist, the model agrees within 3.4 to 9.6 % at tt, ss_hot and ff_cold (trim bench on commit 2a7eada).

## Wordline end at the column selects

With saeb as a third input of the four column selects, each local wordline fell 0.10 ns sooner after SAE at tt, and the data precharge line fell by 0.015 pJ. The control's saeb, now an inverter for 20 fF with its wire, added 0.08 pJ and the NAND3s 0.014 pJ, so the read took 4.39 pJ against 4.30 pJ without it. The replica's lag also grew to 0.054 ns at ss_cold and sf_cold. We reverted it.
