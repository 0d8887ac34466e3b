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

## Read deck: truncation error across the replica's trips

With the first read after wake a row of its own (T_SAE of the first read less that of a steady
read, within 0.01 ns), the read deck's default truncation-error bound (`trtol` 7) showed as noise
larger than the row. A pinned CI run of commit b4be3ae, cut off by a machine restart after its read runs had ended, gave -0.0195 ns at ff_cold (T_SAE
1.5062, 1.5142 and 1.5257 ns on the three measured reads of one unchanged word) and -0.0116 ns
at sf_cold, and adding only `.meas` probes to the deck moved T_SAE at ff_cold by 20 to 40 ps.
The reads are equal in the circuit: the step that the simulator took across each trip differed
from read to read, and a gate delay in the replica's trip chain moved by up to 27 ps with it.

The read decks of `signoff sim signoff/arntrack.toml read --corner ff_cold,sf_cold` on commit
892ab98 were run again by ngspice, one thread each, with other options (2026-12-25). The
reference is `trtol=1` with a 20 ps cap. Figures are T_SAE of reads 1, 3 and 5 and read access,
in ns, and ngspice's analysis time:

| deck | ff_cold T_SAE | ff_cold access | sf_cold T_SAE | sf_cold access | analysis time |
|---|---|---|---|---|---|
| default bound, 0.1 ns cap (was the deck) | 1.5062, 1.5142, 1.5257 | 2.2945 | 3.0460, 3.0307, 3.0576 | 4.5732 | 100 s, 77 s |
| `trtol=3`, 0.1 ns | 1.4981, 1.5102, 1.5121 | 2.3038 | | | 96 s |
| `trtol=2`, 0.1 ns | 1.5011, 1.5012, 1.5014 | 2.2779 | 3.0391, 3.0341, 3.0333 | 4.4495 | 105 s, 94 s |
| `method=gear`, 0.1 ns | 1.5020, 1.5015, 1.5013 | 2.2859 | 3.0384, 3.0376, 3.0393 | 4.4788 | 92 s, 88 s |
| `trtol=1`, 0.1 ns | | | 3.0359, 3.0333, 3.0343 | 4.4435 | 114 s |
| `trtol=2`, 50 ps | | | 3.0342, 3.0339, 3.0340 | 4.4510 | 133 s |
| `trtol=1`, 50 ps (now the deck) | 1.5030, 1.5026, 1.5034 | 2.2766 | 3.0326, 3.0330, 3.0324 | 4.4424 | 150 s, 145 s |
| `trtol=1`, 20 ps (reference) | 1.5025, 1.5024, 1.5027 | 2.2762 | 3.0329, 3.0327, 3.0328 | 4.4425 | 258 s, 243 s |

The read deck now takes `trtol=1` with a 50 ps cap: every T_SAE within 1 ps of the reference
and access within 0.4 ps, for about 1.5 times the old deck's analysis time. The old deck's access
was 130 ps pessimistic at sf_cold. `trtol=1` at 0.1 ns still left the first read at sf_cold 3 ps
off, and Gear left access 36 ps off. The analysis times come from runs of two at once (the old deck) and of five or six at once (the
others) on 8 cores, so they compare only roughly. The whole read bench on the new deck (`signoff sim signoff/arntrack.toml read`, five
runs at once, 2026-12-25) gave the first read less a steady read from -0.0001 to +0.0014 ns,
read access 5.820 ns at ss_hot (5.483 at ss_cold, 4.444 at sf_cold, 3.562 at tt and 2.273 at
ff_cold) and read energy 5.25 pJ at tt, in 141 to 180 s of analysis a run.
