# Replica: a low-threshold tripping pfet loses the bitline share

A pfet_01v8_lvt tripping device (6/0.35, the kit's shortest lvt length) moves the trip point up by about 0.25 V: in a ramp test at tt it switched with its input at 1.18 V for a 1.3 V/ns fall, against 0.90 V for the 6/0.15 pfet_01v8. In the replica bench at tt it cut T_SAE at code 6 from 2.07 to 1.78 ns and b from 5.91 to 3.41 ns, but the bench-defined bitline share fell to 73.2%, below the 75% row, and the tracking share to 27%.

## Cause

The fixed part a stayed at 1.33 ns while b halved, because the start path (column select and wordline driver, 0.35 ns at tt) and the SAE output do not change. The lvt gate (2.1 um2) also kicks the sub-bitline down when it is cleared, and the sub-bitline minimum went from -0.02 V to -0.07 V.

## Fix

We kept the 6/0.15 pfet_01v8. The lvt device is worth trying again once the start path is shorter, since it is the cheapest way to shorten the handover.

The ramp test and the replica figures come from scratch copies of the tt run of the replica bench, run on 2026-12-24 with only the tripping pfet changed.
