# Replica: a kept tripping gate trips near the bottom of the sub-bitline

The first handover of the new replica column was a pfet tripping gate (2/0.25) with a 0.42/1.2 nfet keeper on its output, then the NAND3 and the stage-2 wordline buffer. At tt it fitted T_SAE = 0.90 + 16.1/n ns, 3.18 ns at code 6, against 1.20 + 6.66/n ns for the first build. Stage 2 only started when rbl1 was down to 0.25 V at code 6 and 0.72 V at code 0.

## Cause

The keeper is on at full gate drive, so the pfet has to beat it before the output moves, and the pfet only does that once rbl1 is far below vddp - |Vtp|. The trip point then sits low and moves with the slope, which puts time into both b and a.

## Fix

We removed the keeper. The output node x is cleared in precharge and floats low through the read, so the pfet starts charging it as soon as it turns on. With the same 2/0.25 pfet the fit was 1.38 + 9.99/n ns, since the pfet still charged the NAND's 3.4 um input pair slowly. A 6/0.15 pfet and a 0.84 um pfet on the NAND's x input (it only restores y in precharge) gave 1.27 + 5.91/n ns, 2.07 ns at code 6, which is the block as it stands.

All three figures come from `signoff sim signoff/arntrack.toml replica --corner tt`, run on 2026-12-24 on a working copy before the cell was committed, one run for each version.
