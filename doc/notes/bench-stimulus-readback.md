# Wake stimulus and retention comment, found on reading the decks

## Wake deck PWL running backwards

The wake deck's cs, address and din sources ran backwards in time at 45.3 ns: the last read of the first wake set the pins idle 0.3 ns after its edge, and the first write before the sleep set them again at the same instant. `stimulus.Waveform.set` kept both changes, so each PWL held the points 45.3, 45.4, 45.3 and 45.4 ns. ngspice accepted the list without a word, and the bench still passed, so what the pins did in that window rested on how ngspice reads a list that is out of order. A second setting at the same instant now replaces the first, and `tests/test_measure.py` checks that a pin's PWL times never fall. The wake bench then still read every cell back correctly at tt, with a wake-up time of 13.6 ns (`signoff sim signoff/arntrack.toml wake --corner tt`, 2026-12-24). The pattern and read decks were unchanged by the fix.

## Header current in the retention deck

The retention deck said that i(vhdr) is the header's own current. Since the 1 um vddp discharge nfet was added to the power switch, it sits on the same side of that meter, so the figure is the header's leakage into vddp less the discharge current. It came out at -0.0025 uA in the fresh-clone CI run of commit 992a041. The comment in `scripts/gen_retention.py` and the datasheet's label now say so. No row judges this figure.
