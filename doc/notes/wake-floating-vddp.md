# Wake: the gated supply floated at 0.4 V

The wake bench was changed to wake first straight after power-up, where the header has never been on, so that vddp and the bitlines start fully decayed. The first run at tt showed vddp at 0.40 V at that wake instead of near 0 V, and it stayed there for the whole 9 ns before wake rose.

## Cause

During the 5 ns vdd ramp the header gate lags vdd by up to 0.35 V until the always-on delay chain settles, so the 300 um hvt header conducts for a few nanoseconds and charges vddp to about a quarter of the ramp. Nothing pulls vddp down afterwards except the periphery's own leakage, which takes far longer than any sleep we can simulate. The same holds after every sleep, where vddp stayed at 1.1 to 1.9 V after 5 us in the first landing, so the periphery spent its sleep at an undefined level.

## Fix

A 1 um nfet (XDIS in the power switch) pulls vddp to ground while the clamps are asserted. The sleep state is now defined: vddp was at 14 uV at the first wake and 21 uV at the second, and bl0 at 40 mV, in `signoff sim signoff/arntrack.toml wake --corner tt` on 2026-12-24, with wake_up at 13.8 ns and no errors. The header beats the 1 um nfet easily on wake, and the clamps release after their own delay as before. Entering sleep, the nfet and the header overlap for the 3 to 6 ns of the header's turn-off delay, which costs a few picojoules once per sleep.
