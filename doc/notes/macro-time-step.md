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
