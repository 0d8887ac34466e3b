# Replica: off-cell history

A replica cell's pull-down takes its row's select as gate, so at trim code n the cells of rows n+1 to 7 are off-cells. Their pass gates still open with the wordline, because the wordline has to carry the same gates at every code. An off-cell's inner node q used to float at all times, and the pass gate joins it to the sub-bitline for the whole read, so the first read after wake fired SAE later than a steady read. Every select is now also high in precharge, which clears q before every read. The T_SAE model takes the off-cells as a charge that each draws into its q, which holds with the clear.

## Cause

While its pass gate is open, an off-cell draws charge from the sub-bitline until q has caught up, so the lower q starts, the faster the sub-bitline falls. A read left q near the sub-bitline's minimum, and the wordline's falling edge then coupled it lower (-0.17 V on stage 1 at ss_hot). A sleep leaves q wherever leakage puts it, and in our wake deck q sat at 0.75 V, because vdd came up with q at 0 V and q is the gate of XPUR, whose other terminals are on vdd. The first read after wake therefore started with q high and was the slowest, and stage 2's q took two more reads to settle.

## Evidence

A scratch block deck (described below) woke one extracted column at code 6 and read it four times at 50 MHz. At ss_hot, with pre_b 0.3 ns ahead of start, T_SAE was 4.208, 4.131, 4.120 and 4.119 ns. Stage 1 from wlr1 to x1 took 1.536 ns in the first read and 1.474 ns later, and stage 2 from wlr2 to x2 took 1.515, 1.495, 1.485 and 1.484 ns. These levels were sampled 0.35 ns before each start edge.

| node | read 1 | read 2 | read 3 | read 4 |
|---|---|---|---|---|
| q of the off-cell on rbl1 (XR17) | 0.749 V | -0.166 V | -0.179 V | -0.179 V |
| q of the off-cell on rbl2 (XR27) | 0.825 V | 0.265 V | 0.128 V | 0.115 V |
| t1s | 1.164 V | 1.047 V | 1.043 V | 1.043 V |
| y1a | 0.160 V | 0.671 V | 0.671 V | 0.671 V |

vddp, rbl1 and rbl2 were at 1.620 V and x1 and x2 at 0 V before every read. The series nodes carry history too, but the column sets them itself before they matter, since pre_b charges t1s and clears y1a ahead of the trip. A switch in the same deck held candidate nodes from 10 to 19 ns and let go before the first read.

| held before read 1 | read 1 T_SAE |
|---|---|
| nothing | 4.208 ns |
| both off-cells' q at their read 4 levels | 4.121 ns |
| t1s, t2s, y1a, y1b and y2b at their read 4 levels | 4.207 ns |
| both off-cells' q at 0 V | 4.128 ns |
| both off-cells' q at 1.62 V | 4.206 ns |

Only q moves the first read, and holding it at its steady level leaves 2 ps against the steady read.

## Fix

Each select is onK = NAND2(offK, pre_b) in place of the inverter on offK (cells/replica_column.spice). It was first built on a copy of the project and is now in the product. In precharge every select is high, so the pull-down of every cell clears q, and the pass gate is shut. In a read the select is the thermometer code as before. The gate adds one nfet and one pfet per row, all minimum size, and nothing else in the cell changes. The NAND never has pull-up and pull-down on together. An off-cell's pull-down conducts in precharge, while its pass gate is shut, and during the first part of the wordline's rise, so it never holds a path from rbl to vss. In sleep pre_b and the selects decay with vddp. There is therefore no static current in precharge or sleep.

Each select is drawn beside its own cell row (layout/replica_column.tcl), where the select's track already ran, so the select switches about 12 fF. Drawn in the decode row, which sets the column's width, the selects made the column 15 % wider (19 % more area), and an off row's select switched 27 fF. pre_b rises with start, so an off row's select is still falling while wlr1 rises. Selects twice as strong moved T_SAE at code 6 by under 2 ps. Clearing q to the supply instead would take away the off-cell's early draw from every read, and would make every read as slow as the old first read (4.206 ns above). A clear nfet on q in every cell, gated by pre, also worked, but it put 100 fF more on pre and raised the replica bench's energy at tt from 2.25 to 2.64 pJ.

## Results

The block deck with pre_b rising with start, as the control drives it, gives T_SAE at code 6 in ns.

| corner | before, read 1 | before, reads 2 to 4 | after, read 1 | after, reads 2 to 4 |
|---|---|---|---|---|
| tt | 2.4595 | 2.3979 to 2.3999 | 2.4155 | 2.4146 |
| ss_hot | 4.2087 | 4.1197 to 4.1318 | 4.1173 | 4.1166 |
| ss_cold | 3.7666 | 3.6925 to 3.6933 | 3.7089 | 3.7076 |
| ff_cold | 1.4829 | 1.4484 to 1.4486 | 1.4611 | 1.4606 |
| sf_cold | 2.9748 | 2.9186 to 2.9189 | 2.9364 | 2.9353 |

The first read is now within 1.3 ps of the steady read at every corner. Against the old steady read, T_SAE moved by -3 ps at ss_hot and by +12 to +17 ps at the other corners, because q now starts near 0 V rather than at the -0.2 to -0.3 V that the wordline's falling edge used to leave. The column's own supply delivered 0.03 to 0.05 pJ more per cycle in this deck.

`signoff sim signoff/arntrack.toml replica` gives these figures. Its single read starts like a first read after wake, so it used to measure the slow case.

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| tsae_code6_ns | 2.459 | 2.419 | 4.211 | 4.125 |
| bitline_share_pct | 75.86 | 75.29 | 78.95 | 78.40 |
| rbl_min_v | -0.0037 | -0.0026 | 0.0193 | 0.0184 |
| tsae_code0_ns | 8.355 | 4.797 | 14.82 | 8.215 |
| fit a + b/n, ns | 1.52 + 6.90/n | 2.11 + 2.80/n | 2.56 + 12.42/n | 3.63 + 4.82/n |
| replica_energy_pj | 2.248 | 2.352 | 1.879 | 1.956 |

The low codes are much faster now, since up to seven off-cells draw charge at the start of the fall, and the tracking share falls from about 41 % to 16.5 %. The macro's own steady reads already ran this way, since every read left q low. In the block deck at code 0 and ss_hot T_SAE went from 14.88 ns on the first read to 13.05 ns on the fourth and was still falling.

The read bench (`signoff sim signoff/arntrack.toml read`) measures steady reads of the whole macro.

| figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| access_ns | 3.651 | 3.668 | 5.912 | 5.946 |
| tsae_ns | 2.492 | 2.511 | 4.212 | 4.208 |
| energy_replica_pj | 2.197 | 2.254 | 1.844 | 1.883 |
| energy_control_pj | 1.217 | 1.338 | 1.003 | 1.111 |
| energy_pj | 5.097 | 5.267 | 4.191 | 4.342 |

The replica's energy line grows by 0.06 pJ at tt, and the control's by 0.12 pJ, because pre_b now reaches seven cell rows and carries 52 fF in the column against 22 fF. At ss_hot clock to start on the bench's second measured read grew from 1.058 to 1.084 ns, but that is the bench's 0.1 ns step. Copies of both runs with the step capped at 0.02 ns give access 5.814 ns before and 5.813 ns after, clock to start 0.996 ns in both reads of both, and T_SAE 4.185 to 4.193 ns before and 4.192 ns after. The drawn column passes DRC with no violation and LVS with a match, and its area is 7034 um2 against 6620 um2, since the seven rows with a select gained a vddp rail and a track.

## Model

The model used to take the off-cells as a capacitance C_off, measured by a 100 uA probe on a column at code 0 with its wordline up (the old form of doc/model.md). With q cleared, the off-cells draw charge from the sub-bitline at the start of the fall rather than give it back, so C_off turned negative (+1.61 fF before and -2.78 fF after in a scratch parts run at ss_hot). The fast probe also caught only part of the draw, and the start-path column, which metered the on-cell's lag at code 0, metered the off-cells' draw as well. In that run the model put code 0 at 11.8 ns against 8.2 ns for the transistors, and model_agreement in `signoff sim signoff/arntrack.toml trim --corner ss_hot` was 56.7 to 58.1 % against 15 %, so the clear waited for the model.

The model now follows the sub-bitline's charge balance with a charge per off-cell (doc/model.md, Mean T_SAE). Columns held at the supply give an on-cell's current at code 7 and an off-cell's charge current into its q at code 0, both from the wordline's rise, and columns held at half the supply give q's capacitance. Each off-cell draws its charge current until the sub-bitline has fallen to q, and from then on q follows the sub-bitline and gives charge back. The on-cells' lag is no longer a separate figure, since the turn-on table carries the on-cells' current and the wordline's coupling from the first step. In the same scratch parts decks at the five corners (header and netlists of each corner's `signoff sim signoff/arntrack.toml replica` run on the fixed column, no mismatch, 2026-12-25) the model is within -8.3 to +4.3 % of the replica bench at every code. `signoff sim signoff/arntrack.toml trim --corner ss_hot` and `--corner sf_cold` on the same tree gave model_agreement of 7.9 and 8.7 % at ss_hot and 3.5 and 4.6 % at sf_cold (two mismatch samples each), with trim_code 6 in all four.

## Scratch deck

The block deck was not committed. It included a `signoff sim ... replica` run's header.spice and cells.spice, so the column was the extracted one, and ran in a folder with that run's .spiceinit. One replica column at code 6 drove four sense_amp instances and a bench_load on sae, with bench_driver inverters on start and pre_b. From uic with every node at 0 V, vdd was up from the start, vddp ramped from 2 to 4 ns, and reset was held until 9 ns with precharge on. Start rose at 20, 40, 60 and 80 ns and stayed high for 4.9 ns at ss_hot (3.2 ns at tt, 4.5 ns at ss_cold, 2.2 ns at ff_cold and 3.7 ns at sf_cold), and pre_b fell 0.2 ns after start. The column's vddp had its own source, so its energy excludes the drivers and the sense amplifiers. The runs were made on 2026-12-25 with one thread.

## Status

Three clears were tried on a copy: the selects held high in precharge beside each cell row (above, now in the product), a clear nfet on q in every cell gated by pre, which added 0.39 pJ to the replica's line at tt, and the selects drawn in the decode row, which made the column 19 % larger. Clearing q to the supply was measured through a held node and would make every read as slow as the old first read.

With the clear in place, `signoff sim signoff/arntrack.toml read --corner ss_hot` on this tree (2026-12-25) gives T_SAE 4.2065 ns on the first read after wake and 4.2063 and 4.2077 ns on the two later measured reads, and read access 5.940 ns, set by the third measured read's clock to start (1.078 ns, the bench's 0.1 ns step, see above). The wake bench at ss_hot gives 4.1857 ns on the first read after its second wake against 4.1781 ns on the read after it, 7.6 ps apart. Before the clear the same benches gave 4.293 against 4.211 ns and 4.198 against 4.168 ns. On the read deck with its tighter step control (design note: Whole-macro runs, time step across SAE, Read deck), `signoff sim signoff/arntrack.toml read` on the same tree (2026-12-25) gives 4.1926 ns on the first read and 4.1927 ns on the steady read at ss_hot, read access 5.820 ns, and the first read within -0.0001 to +0.0014 ns of the steady read at the five corners; the old deck's -0.02 ns at ff_cold was the simulator's step, not the column. The figures at every corner come from the CI run that the README names.
