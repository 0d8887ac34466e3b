# T_SAE model: the parts bench

The model's first parts deck (the replica column's parts measured on their own, `arntrack/replica_parts.py`) was run in scratch folders at tt, ss_hot and ff_cold on the headers of the fresh-clone CI run of commit 992a041 (first trim sample), and compared with that run's replica bench at the eight codes. Three faults showed on the way.

## Trip level from the tripping gate's output

The trip drop was first taken where the tripping gate's output x1 crosses half the supply on the slowest ramp. The NAND behind x1 switches well before x1 reaches half the supply on a slow ramp, so the stage output rose before rbl reached that level and the handover delay came out negative. The trip drop is now taken where the stage output itself switches on the slowest ramp.

## Shared precharge driver

All parts columns first shared one bench driver for pre_b. With ten columns on it, pre_b was still rising when the ramps and the capacitance probe began, so the tripping gate's series pfet was not fully on and the precharge pfet still fought the probe current. The handover delay then grew with the ramp's slope (0.56 to 1.38 ns at ss_hot, where the transistors fall from 0.74 to 0.58 ns), and C_RBL read 133 fF against 113 fF. Each parts column now has its own precharge driver, and the ramps start at 4 ns, 1 ns after precharge ends.

## The cells' lag behind their wordline

With the fall started at each wordline's 50 % point and the corrected C_RBL, the model was 9 to 24 % fast. The replica bench's own stage-1 fall, from wlr1's 50 % point to rbl1's crossing of the trip drop, fits about 0.36 + 6.2/n ns at ss_hot, so a part that does not scale with n was missing. A first try took the lag as the time at which the charge drawn from a held sub-bitline would have flowed at full current, from columns with one and with eight on-cells, to split a fixed lag from the pass gates' channel charge. The pass gates' charge injection swings the hold current negative by up to 1.5 times the cell current, so that lag came out at 0.3 to 0.5 ns and the model 7 to 55 % slow. The lag is now the time from the wordline's 50 % point to the on-cell's current reaching half its full value, through a 100 ohm hold (0.12 ns at ff_cold, 0.18 ns at tt and 0.27 ns at ss_hot). With it the model was 4.9 to 6.8 % fast at every code at the three corners.

## Off-cells at the cold corners

In the first trim bench runs with the model (`signoff sim signoff/arntrack.toml trim --corner C` for every corner, 2026-12-24) the model met 15 % everywhere, but only just at sf_cold (14.6 % at code 0) and at ss_cold 10.9 %, with the error growing toward the slow codes. At both cold corners stage 1 trips at a drop of about 1.0 V. The off-cells' pass gates open with the wordline, their floating inner nodes charge from rbl, and once rbl has fallen below them they give the charge back, which the idle capacitance probe (wordline low) cannot see. A second probe on a column at code 0 with its wordline up now gives a capacitance per off-cell (1.9 fF at ss_cold, 1.6 fF at sf_cold, none at tt, where rbl stops 0.7 V down). With it the parts decks at ss_cold and sf_cold were 1.4 to 7.0 % fast against those runs' transistors, and 4.4 to 5.8 % at tt.

## Trip levels from 0.4 to 1.0 V

The trip drop spans more than the first ramps allowed for. Stage 1 trips at 1.00 V at ss_cold and sf_cold (the cold pfet's threshold), which first overran the 1.0 V limit of the ramps and of the cell current, and stage 2 at about 0.40 V on the ff process at 125 C, which met the lower limit set by the ramps' quick first drop of 0.3 V. The ramps and the cell current now reach 1.25 V, and the quick first drop is 0.15 V, so trips from 0.25 to 1.25 V are read. With the off-cells' charge the slowest code at ss_hot falls at 0.086 V/ns, just under the slowest ramp, so the model takes the handover as switching at the trip level down to half that ramp's slope.

## Off-cells as a charge, and no separate lag

Once precharge cleared every off-cell's inner node (design note: Replica, off-cell history), the off-cells drew charge at the start of each fall, the capacitance probe's C_off turned negative and the code-0 column that metered the cells' lag also metered the off-cells' draw, so the model missed model_agreement by 57 % at ss_hot. The wordline deck now holds columns at code 7 and at code 0, at the supply and at half of it, and gives a turn-on table of an on-cell's and an off-cell's current from the wordline's rise, and the capacitance of an off-cell's inner node (doc/model.md, Mean T_SAE). The fall integrates the sub-bitline's charge balance over that table, so the lag, the wordline's coupling into the sub-bitline and the off-cells' draw all come from the same held columns. The old 4.9 to 6.8 % fast bias went with the lag: the model is now 2.3 to 4.3 % slow at codes 6 and 7 and up to 8.3 % fast at code 0 (ss_hot). The wordline deck grew from one column to ten and takes about 25 s of the trim bench's 160 s a run with mismatch.
