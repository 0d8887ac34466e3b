# Replica first cut: slow stage inverter

The first cut of the replica column met the bitline share at code 6 (83.7% at tt, 80.5% at ss_cold) but took 3.16 ns from start to SAE at tt and 4.64 ns at ss_cold, about three times the sense timing budget.

## Cause

The stage inverter (n 1.5/0.35, p 3/0.35) had its threshold at 0.73 V at tt and 0.62 V at ss_cold, so each sub-bitline had to fall by about 1 V before anything happened. Near that threshold the pfet sees little more than |Vtp| and drives the stage-2 wordline, about 100 fF, with a few microamps. At ss_cold the stage-2 wordline reached 50% only 0.85 ns after rbl1 had passed 0.6 V, and the SAE driver's first gate, which was the same inverter, lagged rbl2 by 0.45 ns in the same way. The stage-2 cells then turned on along that slow ramp. The select switches added 0.15 ns per stage at ss_cold, because the 0.42 um nfet stops passing near mid-rail and the 0.84 um pfet conducts only above |Vtp|.

## Fix

The stage inverter and the SAE driver's first gate are now a weak long nfet (0.42/1.2) against a wide pfet (6/0.15). Their threshold sits near vdd - |Vtp| (1.06 V at tt, 0.77 V at ss_cold), which is as high as a CMOS gate on this kit allows, and the wide pfet turns on harder as the sub-bitline falls. The select nfets are 1.5 um and the select pfets 2 um. The SAE NAND and output stage were sized up (3.4 um NAND, 6/12 um output inverter). The replica wordline load was cut to twelve idle gates so that wlr1 still crosses 50% with a data wordline. T_SAE at code 6 fell to 2.31 ns at tt and about 3.5 ns at ss_cold, with the bitline share at 81% or more at every corner.

The times here come from scratch decks of the replica column, run on 2026-12-23 outside CI.
