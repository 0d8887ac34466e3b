# Whole-macro runs: time step across SAE

The first full pattern run at tt scored 108 of 128 bits although every write landed (the array
image matched). The deck allowed a maximum step of 1 ns to save time, and the simulator took a
single step of about 350 ps across the rise of SAE. The sense amplifiers resolved inside that one
step and some fell the wrong way, so dout kept stale or inverted data.

We now cap the step at 0.1 ns in the pattern and read decks. The pattern run at tt then scored
128 of 128 bits and took 15 minutes. A second deck with a 1 ns cap and `trtol=1` also resolved
correctly (access 4.53 ns against 4.62 ns with the 0.1 ns cap) but ran longer, so only the wake
deck uses that setting, where 5 us of sleep would cost 50,000 steps at 0.1 ns.

The pattern figures come from `signoff sim signoff/arntrack.toml pattern --corner tt` on 2026-12-23, and the access times from two variants of the read deck run the same way.

## Pattern deck at a 0.2 ns cap

The pattern runs set the length of CI, so the cap in the pattern deck was raised to 0.2 ns. A 200 ns
slice of the tt deck then took 102 s against 137 s at 0.1 ns (1525 against 2357 accepted
points), while `method=gear` and `bypass=1` saved nothing. The whole pattern bench at the two
extreme corners still scored 128 of 128 bits with no image error (`signoff sim
signoff/arntrack.toml pattern --corner ss_hot` and `--corner ff_cold`, 2026-12-24, 12 and 19
minutes with five other runs on the machine). The read deck keeps 0.1 ns, since it measures
the access time.

## Block decks at a 20 ps cap

The replica and trim decks used a 10 ps step. The replica bench at ff_cold gives the same
T_SAE (within 0.01 ns) and bitline share (69.13 % against 69.12 %) with a 20 ps cap, and
68.66 % with 50 ps, so both decks now cap the step at 20 ps. The trim bench at tt gave the same
code, split (413.9 against 413.5 mV) and spread (0.354 against 0.356 %) in half the time. The
runs were the replica deck of `signoff sim signoff/arntrack.toml replica --corner ff_cold` run
again by ngspice with each cap, and `signoff sim signoff/arntrack.toml trim --corner tt`.
