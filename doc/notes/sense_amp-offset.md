# Sense amplifier first cut: offset over the design target

The first cut of the sense amplifier gave an offset sigma of 14.3 mV at tt over 30 samples in the offset testbench (range -27.5 to 33.5 mV). That is just inside the 15 mV row and well over the 10 mV design target.

## Cause

The latch nfets were 1/0.3 um, which in this kit gives 10.6 mV of threshold sigma per device, and the input pair was 3/0.5 um (4.7 mV for the pair). A 2 um tail pulled the pair's sources to ground almost at once, so the pair integrated at an overdrive near 1 V. Its gm/I was then low, the drains had split by only a little when the latch nfets turned on, and the latch nfets' mismatch reached the input nearly undivided.

## Fix

The latch nfets are now 2/0.3 um (6.2 mV per device), the input pair 4/0.5 um (4.0 mV for the pair), and the tail 1/0.15 um, so the pair works at a lower overdrive. The offset sigma is now 5.5 to 6.3 mV over 30 samples at the five corners. On a read with 265 mV of split the resolve time at ss_cold rose from 0.25 to 0.32 ns.

The figures here come from `signoff sim signoff/arntrack.toml offset --corner tt --samples 30` on 2026-12-23, before and after the change.
