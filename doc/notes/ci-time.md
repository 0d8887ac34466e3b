# CI time

CI runs `signoff run` whole on both configurations, then the project's tests. Machines of this kind may have only two cores, and CI must end within 120 minutes, so we keep CI within 150 CPU minutes on an idle machine and let the Makefile start one run a core, no more than fit in the memory at 3.4 GiB each (a trim run's peak) with 4 GiB kept for the rest of the machine and 20 GiB at most (five runs on a machine of 8 cores and 24 GiB, two on a machine of 2 cores).

## The failure on two cores

The fresh-clone CI run of commit e5eebf4 took 44 minutes and 217 CPU minutes on an idle machine of 8 cores. Pinned to two cores (`taskset -c 0,1`) the same clone ran 123 minutes and failed: six runs shared two cores, and ten runs hit their benches' time-outs and gave no value (a pattern run after 45 minutes, a read run after 10, two wake runs after 10 and four trim runs after 30). A time-out is a failure, so the function, read access, wake-up and trim rows failed, and the replica MIM fault then had no met row to fail. In that run the trim bench took 75 CPU minutes (about 4 of each run's 7.5 minutes in the model's search decks, repeated at both pass temperatures in every run), the pattern runs 54, the faults about 35 (the replica MIM fault reran read access on five whole-macro runs), wake 16, read 12, the replica bench 12 and offset 10.

## Attempts

1. Step caps (commit b6f0c66): the pattern deck's cap went from 0.1 to 0.2 ns and the block decks' from 10 to 20 ps, each checked against the finer runs (design note: Whole-macro runs, time step across SAE). The fresh-clone run then took 37 minutes and 196 CPU minutes.
2. A shorter clock in the pattern bench (12 ns in place of 20 ns, in a scratch copy, `signoff sim signoff/arntrack.toml pattern --corner ff_cold` and `--corner ss_hot`, 2026-12-24). Both still scored 128 of 128 bits with no image error, but the runs took 1109 and 737 s against 1271 and 825 s in the fresh-clone CI run of commit 992a041, 11 to 13 % less, because the step count follows the edges more than the length of the run. It was not kept, so that the bench still clocks at the read bench's 50 MHz.
3. The model's decks (commit cc07b73): the parts deck at the corner is skipped where the corner is one of the search's own pass conditions (ss_hot, ss_cold and sf_cold), five ramps in place of seven, three copies at each spread code in place of four. A 50 ps step cap in the parts deck saved only 6 % (75 against 80 s at tt) and was not kept.
4. Block decks split, KLU and faults on short benches (this change). Each step was checked on the figures that it could move.
   - KLU in the column decks. ngspice's KLU solver ran the old search deck in 79 s against 125 s for SPARSE, with every block figure equal to ten digits (search deck of the trim bench at tt, first sample, rerun in a scratch folder, 2026-12-25). The offset bench's single amplifier ran slower on KLU (4.7 against 3.7 s) and stays on SPARSE. The whole-macro decks were on KLU already.
   - One part or code a deck. A deck's time steps follow every event in it, so columns whose events fall at different times cost far more together than apart. The replica bench's six fastest codes took 39 s in one deck and 21 s in six decks at ss_hot, with T_SAE, the bitline part and the sub-bitline minimum equal within 1 ps and 0.1 mV. The replica bench and the trim bench's comparison now run one code a deck, and the model's parts one part a deck (start path, cell current, capacitance probes, trip copies and each handover ramp), beside the search's data column read and its C_BL and bitcell deck. In the trim bench at tt the model's T_SAE at codes 0 and 6, the trip drop and C_RBL stayed within 0.5 %, 1 % and 0.1 fF of the single-deck run (`signoff sim signoff/arntrack.toml trim --corner tt`, before and after, 2026-12-25). Copies of one circuit that must draw their own mismatch stay in one deck (the trim bench's eight replica and data columns, the trip copies, the cell copies), since a deck of its own would give every copy the same draw.
   - The trim bench's three transistor copies at codes 0 and 7, which could not test the spread law, are gone (`make spread` compares the law with 64 copies a code, outside CI).
   - The offset bench's staircase keeps 3 mV steps from -60 to +60 mV and takes 15 mV steps outside, 53 cycles in place of 101. Offset sigma over 30 samples at tt was 6.91 mV before and after, every sample's offset equal (`signoff sim signoff/arntrack.toml offset --corner tt --samples 30`, 2026-12-25). A successive-approximation version, seven cycles a run, ran four times faster but gave 4.95 mV of sigma at ff_cold against 6.49 mV for the staircase on the same samples, because the amplifier keeps a few millivolts of memory of its last decisions, so it was not kept as the offset bench.
   - The replica MIM fault now fails the project row replica_tsae (T_SAE at code 6 in the replica bench, at ss_hot and ss_cold), two replica runs, in place of read access on five whole-macro runs.
   - A shorter sleep in the wake bench and relaxed Newton tolerances in the pattern deck were considered and not tried: the first would leave the periphery less decayed at the wake that it tests, and the second would loosen the deck behind the function rows. Gear integration ran the pattern deck at tt 5 % slower than trapezoidal (scratch rerun, 2026-12-25).

## Result

`.ci/run` on a fresh clone of commit 0bfc5e8, pinned to two cores (`taskset -c 0,1`) with an empty HOME and the shared folder beside it, on an otherwise idle machine of 8 cores (2026-12-25): exit 0 in 60.6 minutes and 116.5 CPU minutes, both configurations SIGNOFF OPEN with only pending rows failing, 193 tests passed, and 7.1 GiB of used memory at the peak. The rows took 54 minutes and the faults 6. The benches' CPU minutes were pattern 50.5, trim 18.5, wake 16.2, read 10.1, offset 5.5, replica 2.4, cell 1.1 and retention 0.5, and the faults 8.8. Every figure of that run equals the one that `signoff run signoff/arntrack.toml` gave on 8 cores in the working folder of commit 84f8405, which differed from it only in the README.

The same check on a fresh clone of commit 3062635 (documents, the model-dice table and a refactor whose decks are byte-identical after 0bfc5e8) on all 8 cores, five runs at once, exited 0 in 30.2 minutes and 126.7 CPU minutes, with the same figures. The CPU minutes run higher there with five runs at once (that runs share hyperthreads was assumed, not measured; the machine reports one thread a core), and the machine's used memory peaked at 13.1 GiB. A last fresh clone, of commit af2cf1d (one path and one stop helper shared by the column decks, which stay byte-identical), exited 0 on 8 cores in 27.6 minutes and 116.0 CPU minutes, again with the same figures and 13.1 GiB at the peak.

Later changes added to the run: the model's off-cell parts in the trim bench (commit 62970e1) and its sixteen typed copies of the column's start path with the off-cells' draw (commit b4be3ae), the first-read row on the read bench with its planted fault, whose patch clears no off-cell and whose row reruns the read bench at all five corners (commit 1a6979d), and the read deck's tighter step control (design note: Whole-macro runs, time step across SAE, Read deck). `.ci/run` on a fresh clone of commit 2f6f646, pinned to two cores in the same way on an otherwise idle machine of 8 cores (2026-12-25), exited 0 in 75.8 minutes and 140.4 CPU minutes, both configurations SIGNOFF OPEN with only pending rows failing, 198 tests passed, and 5.6 GiB of used memory at the peak. The rows took 58 minutes and the faults 17. The benches' CPU minutes were pattern 46.2, trim 29.3 (18.5 in the run of commit 0bfc5e8, before the model's off-cell parts and start-path copies), wake 13.1, read 12.3 (10.1 on the old deck), offset 6.8, replica 2.6, cell 1.3 and retention 0.5, and the faults 23.5, of which the first-read fault's five read runs took 14.0. Both limits of the plan still hold, 150 CPU minutes with 9.6 to spare and 90 minutes on two cores with 14 to spare; the first-read fault is the largest single item that a later change could move to a shorter bench, were one to show the slip.

A fresh clone of commit cf77086, which changes only documents, the datasheet and the model-dice table after 2f6f646, ran on all 8 cores of the same machine with nothing else running (2026-12-25): exit 0 in 45.9 minutes and 173.1 CPU minutes, the same figures, both configurations SIGNOFF OPEN with only pending rows failing, 198 tests passed, and 13.9 GiB of used memory at the peak. The rows took 29 minutes and the faults 16, about as long as on two cores. The CPU minutes run higher than pinned because each ngspice run's analysis took about 40 % longer with five runs at once than with two (read at ss_hot 240 against 167 s, the pattern run at ff_cold 856 against 716 s): pattern 55.3, trim 37.9, read 17.7, wake 15.9, offset 7.7, replica 3.1, cell 1.5, retention 0.7 and the faults 27.3. The machine reports 8 cores of one thread each; what they share underneath, and so the cause of the slowdown, was not measured. A last fresh clone, of commit abbbb1a (notes and pending reasons only after cf77086), run whole on all 8 cores with `CI=true` and an empty HOME (2026-12-25), exited 0 in 51.4 minutes and 198.0 CPU minutes with the same figures and 15.3 GiB of used memory at the peak, so the CPU minutes of an unpinned many-core run vary from run to run and stay above the 150 that the pinned run meets.

In the run of commit 2f6f646 the pattern runs take a third of the CPU time, and their longest (12.1 minutes) sets the critical path on two cores. The specification aims CI at 30 minutes. On two cores that is out of reach at 140.4 CPU minutes. On 8 cores the two fresh clones of commits 3062635 and af2cf1d, before these changes, took 30.2 and 27.6 minutes, so the aim was met there only just, and not in every run.

`.ci/run` on a fresh clone of commit cf24b36 (the energy-first periphery), pinned to two cores with an empty HOME and the shared folder beside it, on an otherwise idle machine (2026-12-25): exit 0 in 96.0 minutes and 185.6 CPU minutes, arntrack SIGNOFF OPEN with only pending rows failing, replica_column SIGNOFF PASS, 201 tests passed, and 5.6 GiB of used memory at the peak. The benches' CPU minutes were pattern 59.0, trim 35.1, wake 17.8, read 16.3, offset 8.8, replica 2.9, cell 1.7 and retention 0.7, and the faults 37.7 (two new faults of one read run each, 8.0 of them). Every bench took about 30 % longer than in the pinned run of commit 2f6f646, the cell and retention benches too, whose circuits did not change, and one cell deck of this run (10.7 s) took 7.5 s alone on one core right after it. So most of the rise is the machine's, not the design's, and scaled by the cell bench's ratio of 1.31 the run comes to about 140 CPU minutes. The budget of 150 CPU minutes and 90 minutes on two cores is not shown by this run, and it was not repeated.

`.ci/run` on a fresh clone of commit 1b29c72 (the sense amplifier resized for the offset under a read's input, with the offset bench's tracking search and the trim bench's read-shaped offset copies), pinned to two cores with an empty HOME and the shared folder beside it, on an otherwise idle machine (2026-12-26): exit 0 in 91.6 minutes and 173.5 CPU minutes, arntrack SIGNOFF OPEN with only pending rows failing, replica_column SIGNOFF PASS, 202 tests passed, and 5.6 GiB of used memory at the peak. The benches' CPU minutes were pattern 60.2, trim 38.8, wake 16.3, read 16.3, offset 3.3, replica 2.6, cell 1.3 and retention 0.9, and the faults 28.1. The offset bench fell from 8.8 to 3.3 CPU minutes, and its fault's 150 runs took 3.1. The trim bench's read-shaped offset deck took 16.3 s against 13.6 s for the old one (one deck at tt and -40 C, rerun alone), about 0.9 CPU minutes over the run's 20 decks. The cell bench took the 1.3 CPU minutes of the pinned run of commit 2f6f646 again, so the slowdown that the cf24b36 run put on the machine did not recur, and the 173.5 CPU minutes are the benches' own. Against the 2f6f646 run the pattern runs rose from 46.2 to 60.2 CPU minutes and the trim bench from 29.3 to 38.8 with the energy-first periphery, so the budget of 150 CPU minutes and 90 minutes on two cores is not met.
