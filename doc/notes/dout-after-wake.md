# dout after wake

The wake bench measures header enable to the first correct read on the dout pins. The dout latches
lose vddp in sleep and come back in whatever state the ramp leaves, so a bit that happened to wake
at its read value never switched and the measurement had no edge to find.

The reset now also clears the dout latch (an nfet on its set side), so dout reads 0 from wake
until the first read. The wake bench reads a word of all ones first, so every bit rises. This
adds a reset port to dout_latch that the plan's block table does not list. It also gives the
microcontroller a defined dout after wake.

This was seen in the first wake run, `signoff sim signoff/arntrack.toml wake --corner tt` on 2026-12-23.
