# Offset bench: a badly matched amplifier voided the run

While the planted sense amplifier fault was being checked, an amplifier with its input pair at logic-gate size (1.0/0.15) gave no offset figure in 5 of 30 samples at tt. The staircase only spanned -50 to +50 mV, so a sample whose offset lay outside it never flipped, the measure found nothing, and signoff voided the run instead of failing the row.

## Fix

The staircase now spans -150 to +150 mV in 3 mV steps, still 101 cycles, so the run time is unchanged. The real amplifier gives 6.29 mV of offset sigma at tt (6.09 mV with the old 1 mV steps), and the faulty one 34.9 mV, a clear miss of the 15 mV row (`signoff sim signoff/arntrack.toml offset --corner tt` on a clean copy and on a patched copy, 2026-12-24).

## Coarse steps outside the sound amplifier's range

To save CI time the staircase later kept its 3 mV steps only from -60 to +60 mV, where every sound amplifier flips, and takes 15 mV steps outside, 53 cycles in place of 101. The offset sigma at tt stayed 6.91 mV over 30 samples, with every sample's offset unchanged (`signoff sim signoff/arntrack.toml offset --corner tt --samples 30`, 2026-12-25). A badly matched amplifier still gives a figure anywhere in the span, only quantized more coarsely outside the middle.

The staircase has since given way to a search on a read-shaped split, since the 200 mV drop on
both bitlines hid most of the amplifier's offset (design note: Sense amplifier, offset under a
read's input).
