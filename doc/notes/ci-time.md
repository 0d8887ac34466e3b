# CI time

CI runs `signoff run` whole on both configurations, six simulations at once (the trim runs take 3.3 GB each, and six stay under 20 GiB), then the planted faults one after another. The specification aims at 30 minutes, and 150 CPU minutes keep a machine of 2 cores well inside its 120-minute limit. Neither is met. The fresh-clone CI run of commit cc07b73 (2026-12-24) took 67 minutes and 328 CPU minutes on 8 cores: 46 minutes for the rows, then 20 minutes for the faults, whose runs took up to three times as long as the same benches in the rows. The used memory of the machine peaked at 19.2 GiB.

## Where the time goes

The five pattern runs take about 96 CPU minutes in that run (70 in the run of commit 5b8bf2c, with fewer trim runs beside them), and the longest (ff_cold, 24 minutes) sets the critical path. Their step is capped at 0.2 ns, since a longer step across SAE resolved the sense amplifiers wrongly (design note: Whole-macro runs, time step across SAE), so 64 cycles of 20 ns cost at least 6,400 steps of the whole macro. The trim bench runs ten times (two samples at five corners), and since it carries the model's block decks and the model's comparison with the transistors at all eight codes, each run takes 8 to 11 minutes (88 CPU minutes in all). The faults then rerun their rows after all rows are done (150 offset runs, five read runs, five replica runs and the logic bench), which took 8 minutes in the run of commit 992a041 and 20 in that of commit cc07b73.

## Attempts

1. Step caps (commit b6f0c66): the pattern deck's cap went from 0.1 to 0.2 ns and the block decks' from 10 to 20 ps, each checked against the finer runs (design note: Whole-macro runs, time step across SAE). The fresh-clone run then took 37 minutes and 196 CPU minutes.
2. A shorter clock in the pattern bench (12 ns in place of 20 ns, in a scratch copy, `signoff sim signoff/arntrack.toml pattern --corner ff_cold` and `--corner ss_hot`, 2026-12-24). Both still scored 128 of 128 bits with no image error, but the runs took 1109 and 737 s against 1271 and 825 s in the fresh-clone CI run of commit 992a041, 11 to 13 % less, because the step count follows the edges more than the length of the run. It was not kept, so that the bench still clocks at the read bench's 50 MHz.
3. The model's decks (this change): the parts deck at the corner is skipped where the corner is one of the search's own pass conditions (ss_hot, ss_cold and sf_cold), five ramps in place of seven, three copies at each spread code in place of four. A 50 ps step cap in the parts deck saved only 6 % (75 against 80 s at tt) and was not kept.
