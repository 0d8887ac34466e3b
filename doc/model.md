# T_SAE model

The model predicts the mean and spread of T_SAE, the time from the replica's start to sense enable, from the replica column's parts, each measured on its own in a block deck at the corner where the model is used. It also predicts the split that the weakest tested bit puts on its sense amplifier at SAE, and runs the production trim search on that split. The code is in `model/tsae.py` (T_SAE) and `model/sense.py` (split and search), and the block decks are in `arntrack/replica_parts.py` and `arntrack/search_bench.py`.

## Mean T_SAE

A read starts the replica through the same column select and local wordline driver as a data word. Stage 1's wordline wlr1 rises, the n on-cells of stage 1 pull the sub-bitline rbl1 down, and when rbl1 has fallen by the stage's trip drop the handover (the dynamic pfet tripping gate, the NAND and the wordline buffer) raises wlr2. Stage 2 repeats this on rbl2, and its handover drives SAE. So T_SAE is a sum of five parts:

T_SAE(n) = t_wl + sum over the two stages of [ t_fall(n) + t_h(S_n) ]

| part | meaning | block deck that measures it |
|---|---|---|
| t_wl | start 50 % to wlr1 50 % | a replica column at code 7 whose rbl1 is held at the supply through 100 ohm, so nothing trips |
| i_on(t) | an on-cell's current from its wordline's rise | the same column's hold current over eight |
| i_off(t) | the current that an off-cell draws into its inner node q from its wordline's rise | four columns at code 0 held the same way: what each hold carries beyond its one on-cell, over seven, averaged over the four |
| C_q | the capacitance of an off-cell's q | two columns at code 0 held at half the supply: the charge that each off-cell draws, over that level. These columns are the run's own column netlist with the stage-1 cut-off's gates tied high, since a sub-bitline at half the supply trips stage 1 as soon as precharge ends |
| t_fall(n) | wordline 50 % to rbl's crossing of the trip drop | the fall below, from the turn-on table, the cell deck and the capacitance probe |
| t_h(S) | rbl's crossing of the trip drop to the next wordline's (or SAE's) 50 % | a replica column whose rbl1 and rbl2 are driven through 1 kohm by ramps of five slopes (0.085 to 6 V/ns), rbl2's starting 1.5 ns later so that SAE, which ends stage 2's wordline through y1, comes after wlr2 has risen |

A cell's select gates its pull-down, so at code n - 1 a stage has n on-cells and 8 - n off-cells, and every select is high in precharge, which clears every cell's q to 0 V before each read (design note: Replica, off-cell history). In a read an off-cell's pass gate opens with the wordline, so its q first draws charge from rbl. Once rbl has fallen to q, q follows rbl down and gives charge back. The fall is the charge balance of the sub-bitline, with dV its drop below the supply and Q the charge in each off-cell's q:

C_RBL d(dV)/dt = n i_on(t) I_cell(dV) / I_cell(0) + (8 - n) dQ/dt

dQ/dt = i_off(t) while Q / C_q < VDD - dV, and Q = C_q (VDD - dV) once rbl has fallen to q

t_fall(n) is the time, from the wordline's 50 % point, at which dV reaches the trip drop. `model.tsae.stage_fall` integrates it with scipy's solve_ivp, in steps no longer than two points of the turn-on table (20 ps), and past the table's end i_on keeps its last value and i_off is 0. Both stages use the same table, which is measured on stage 1.

i_on(t) and i_off(t) form the turn-on table, on a 10 ps grid from start's 50 % point to the deck's end 11 ns later. Both include the wordline's coupling into rbl through the pass gates, which first pushes charge into rbl before the cells conduct. I_cell(V) is the mean read current of eight replica cell copies with their wordline and select at the supply, metered while rbl is stepped down by 0 to 1.25 V in steps of 0.25 V, and it scales i_on as rbl falls. i_off is taken on a sub-bitline held at the supply, so it overstates what an off-cell draws as rbl comes down toward q. C_q is the charge that an off-cell's q takes from a sub-bitline held at half the supply, over that level. Its pass gate is near its threshold there, so q is still a little short of the level at the deck's end, and C_q reads low by a few percent. C_RBL is taken from an idle column whose sub-bitline is pulled by a 100 uA bench current, as the charge drawn over the time rbl takes to fall from 20 mV below the supply to the trip drop, so the tripping gate's own Miller charge near its trip is inside it.

The handover is slower on a slow input, because the tripping gate's output rises only as fast as the pfet turns on. So t_h is read off the ramp deck at the slope S_n of the fall at the trip drop (the right-hand side of the first equation, divided by C_RBL, or by C_RBL + (8 - n) C_q while q follows rbl), by interpolation in log slope. Down to half the slowest ramp's slope, the handover is taken as switching at the trip level, with the slowest ramp's delay, since that ramp defines the trip level.

Each part runs in a deck of its own (`replica_parts.PARTS`), since a deck's time steps follow every event in it and the parts' events fall at different times. The five handover columns therefore draw the same mismatch, so the delay against slope comes from one column, as the trip level does.

The trip drop dV_trip is the handover's transfer point, the drop at which the stage output switches on the slowest ramp (0.085 V/ns). The tripping gate's output is a dynamic node with no DC level, so a slow ramp takes the place of a DC sweep. Any fixed level would do, since t_h is measured from the same level.

For example, at tt the decks of commit 62970e1, before the stage cut-offs and the resized start copy, gave t_wl = 0.53 ns, dV_trip = 0.75 V, C_RBL = 102 fF, I_cell = 25.2 uA at no drop, C_q = 6.6 fF, and 8.5 fC drawn by each off-cell over the table on a held sub-bitline. At code 6 (n = 7) stage 1 fell to its trip in 0.65 ns from its wordline's 50 % point and handed over in 0.35 ns, and the model's T_SAE came to 2.50 ns against 2.42 ns for the transistors (+3.5 %). The table gives the model's T_SAE in ns at each code, with its error against the replica bench's transistors in brackets. The parts decks were run in a scratch folder with the header and netlists of a `signoff sim signoff/arntrack.toml replica --corner C` run of the same column, whose T_SAE they are compared with, without mismatch, on 2026-12-25.

| corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 4.513 (-5.9 %) | 3.612 (-1.9 %) | 3.179 (-0.0 %) | 2.916 (+1.2 %) | 2.737 (+2.2 %) | 2.607 (+2.9 %) | 2.504 (+3.5 %) | 2.421 (+3.9 %) |
| ss_hot | 7.531 (-8.3 %) | 6.165 (-3.4 %) | 5.431 (-1.3 %) | 5.001 (+0.6 %) | 4.663 (+1.3 %) | 4.413 (+1.8 %) | 4.218 (+2.3 %) | 4.059 (+2.6 %) |
| ss_cold | 10.445 (-2.2 %) | 6.861 (-0.4 %) | 5.517 (+0.6 %) | 4.834 (+1.9 %) | 4.377 (+2.3 %) | 4.050 (+2.4 %) | 3.823 (+2.9 %) | 3.659 (+3.5 %) |
| ff_cold | 2.408 (-4.2 %) | 2.033 (-0.5 %) | 1.848 (+1.8 %) | 1.730 (+3.0 %) | 1.645 (+3.8 %) | 1.579 (+4.1 %) | 1.526 (+4.3 %) | 1.483 (+4.3 %) |
| sf_cold | 7.709 (-2.9 %) | 5.156 (-0.6 %) | 4.243 (+1.3 %) | 3.734 (+1.9 %) | 3.417 (+2.5 %) | 3.197 (+2.9 %) | 3.039 (+3.3 %) | 2.924 (+3.9 %) |

The model is slow by 2.3 to 4.3 % at code 6 and 7 and fast at code 0, by 8.3 % at ss_hot. At ss_hot and tt the trip level lies above the level that q reaches, so the off-cells draw through the whole fall, and i_off, taken on a held sub-bitline, overstates that draw as rbl comes down. The model is sensitive to C_q at the cold corners, where rbl falls below q before the trip: at ss_cold, half of C_q makes code 0 14.7 % slow and one and a half times C_q makes it 10.3 % fast (the same parts, C_q scaled by hand). The slow bias at the fast codes has not been traced.

## Spread of T_SAE

Each stage's current is the sum of n cells with independent mismatch, so its relative sigma is sigma_I / (mu_I sqrt(n)), with sigma_I the standard deviation over the eight replica cell copies. A change in that current moves both the fall and the handover's slope, so the model takes each stage's sensitivity d t_stage / d ln I by a finite difference. An off-cell's draw into its inner node flows through its pass gate, as an on-cell's current does, so the model gives the 8 - n off-cells' draw a relative sigma of sigma_I / (mu_I sqrt(8 - n)), with its own sensitivity d t_stage / d ln Q_off, also by a finite difference. Each stage's trip level also spreads with the mismatch of its tripping gate, NAND and buffer, by sigma_trip, which sixteen copies of stage 1's handover on one slow ramp give (typed from the replica column's own device lines). A trip level that is off by dV moves the stage's crossing by dV / S_n. The start path to wlr1 spreads by sigma_start, from sixteen copies of the column's start path (its column select, local wordline driver and the pc load of fifteen more drivers, typed from the column's lines), each driving eight replica cells' pass gates. The terms add in quadrature:

sigma(T_SAE)^2 = sigma_start^2 + sum over stages of [ (d t_stage / d ln I)^2 sigma_I^2 / (mu_I^2 n) + (d t_stage / d ln Q_off)^2 sigma_I^2 / (mu_I^2 (8 - n)) + sigma_trip^2 / S_n^2 ]

Where the fall dominates, d t_stage / d ln I is about t_fall, and the cells' part is the law of the multi-stage dual replica bitline, sigma falling as 1/sqrt(n m) with m stages ("Comparative Analysis on Replica Techniques for Bit-Line Tracking in 14-nm node", section 3, equations 2.3 to 2.8). The trip term falls as 1/n, so it matters most at slow codes, as does the off-cells' term, and the start path's term is the same at every code, so it matters most at fast codes.

The law is tested on the circuit through the ratio of sigma over mean at code 0 to that at code 7, because the ratio depends on how the cells' part and the fixed parts share the spread and not on the overall level. Note that the model's sigmas are sample sigmas too, from eight cell copies and sixteen trip and start copies in one parts run. Their own 90 % intervals span 0.70 to 1.80 and 0.77 to 1.44 times the estimate, so the model's figures move from sample to sample as well.

The model leaves out the delay spread of the handovers' NAND and buffer and of the SAE driver, apart from their trip level. The start path copies carry none of the drawn column's wire on pc and wlr1, so their delay is a little short of the column's, and only their spread is used. With the start path and the off-cells' draw in, the model's ratio lies inside the transistors' interval at both corners (table below), but its sigma over mean stays 15 to 25 % below the copies' at both codes, below their 90 % interval in each case. `make dice` draws each die's replica deviation from the model's sigma, so its dice spread narrower than the transistors; `signoff/pending` lists the gap. Before the start path and the off-cells' draw were in the model, it gave ratios of 2.97 at tt and 2.84 at ss_hot against 1.97 (1.60 to 2.43) and 2.06 (1.67 to 2.54) for the transistors (`make spread` on commit 62970e1, 2026-12-25), and its sigma over mean lay below the transistors' at both codes. The 64 copies of that run, broken at the replica's own nodes, spread by 5.3 ps at tt and 9.5 ps at ss_hot from start to wlr1 at code 7, against 9.3 and 17.6 ps in all. Earlier still, before precharge cleared the off-cells, the same bench on commit 821eaba gave 1.61 (1.31 to 1.99) and 1.62 (1.31 to 1.99) for the transistors against 3.12 and 2.81 for the model.

### Against the transistors

`make spread` runs `arntrack/spread_bench.py` from `spread/spread.toml` with mismatch at tt and ss_hot, outside CI. At each corner the bench runs the parts deck once for the model, then measures 64 mismatch copies of the drawn replica column at code 0 and 64 at code 7, in decks of eight columns that each draw from a seed of their own. The interval on a measured sigma over mean is the 90 % chi-square interval of a sample sigma from 64 copies, and the interval on the ratio of code 0 to code 7 comes from the F distribution with 63 and 63 degrees of freedom.

| corner | code | model sigma/mean | transistors sigma/mean | 90 % interval | model mean T_SAE | transistors mean T_SAE |
|---|---|---|---|---|---|---|
| tt | 0 | 0.61 % | 0.78 % | 0.69 to 0.92 % | 4.54 ns | 4.81 ns |
| tt | 7 | 0.30 % | 0.40 % | 0.35 to 0.47 % | 2.49 ns | 2.33 ns |
| ss_hot | 0 | 0.78 % | 0.92 % | 0.80 to 1.07 % | 7.59 ns | 8.23 ns |
| ss_hot | 7 | 0.34 % | 0.45 % | 0.39 to 0.52 % | 4.15 ns | 3.96 ns |

| corner | ratio code 0 / code 7, transistors | 90 % interval | model's ratio | model's ratio against the interval |
|---|---|---|---|---|
| tt | 1.97 | 1.60 to 2.43 | 2.04 | inside |
| ss_hot | 2.06 | 1.67 to 2.54 | 2.26 | inside |

The model's ratio lies inside the measured 90 % interval at tt and ss_hot. The model's sigma over mean lies below its measured interval at tt code 0, tt code 7, ss_hot code 0 and ss_hot code 7. In quadrature the transistors spread more than the model by 23.5 ps at tt code 0, 6.1 ps at tt code 7, 39.7 ps at ss_hot code 0 and 11.2 ps at ss_hot code 7.

Both corners of one sample draw the same mismatch, because the run's seed is the sample's number at every corner, so the two corners are not independent checks. The second samples of the same run draw afresh and give ratios of 2.14 (1.74 to 2.64) at tt and 2.09 (1.70 to 2.57) at ss_hot, against the model's 2.16 and 2.50 from their own parts decks.

The figures are the first samples of `make spread` (`signoff sim spread/spread.toml spread --corner tt,ss_hot -j 3 --out build/spread`) on commit b4be3ae, 2026-12-25.

## Split and the trim search

The data wordline rises with the replica's (same column select and driver), and the weakest of the 64 tested bits discharges its bitline from the data wordline's 50 % point until SAE:

split(n) = (I_bit - z sigma_bit) (T_SAE(n) - t_wl,data) / C_BL x share, with z = 2.30

z is the median of the lowest of 64 standard normal draws. I_bit and sigma_bit come from eight bitcell copies, C_BL from an idle data column pulled by a 20 uA bench current, and the share (the part of the bitline split that reaches the sense amplifier's inputs through the column mux and isolation) from a data column read on a replica at code 6.

A code passes when that split reaches the input that the worst of a word's four sense amplifiers needs. Every bit is read both ways, so an amplifier needs more than the magnitude of its offset, and the required input is the median of the largest offset magnitude among four draws from the amplifiers' spread:

P(|o| < V_req)^4 = 1/2, with o normal (mean and sigma of the copies' offsets)

For an offset sigma of 7 mV and no mean this gives 9.8 mV (1.40 sigma). The offsets come from 16 copies of the sense amplifier, each with its column mux, dout latch and bitline loads as in the offset bench, in one deck at each pass temperature (`arntrack/offset_copies.py`). Each copy is read as the macro reads it: both bitlines sit at the supply through the precharge phase of a 20 ns cycle, and on a read one of them falls by the split. Each copy finds its threshold by successive approximation. After every read its split steps against dout, by 64 mV first and half as much each read, so six reads end within 2 mV. The offset bench goes on in 3 mV steps until the split cycles between the two points where the read changes, and takes their middle. Those two points lie 3 to 12 mV apart, because the amplifier keeps some memory of its last read, so a copy's end point here can lie up to half that width from the offset bench's middle. The required input comes to 10.4 to 13.8 mV over the corners (trim bench in the fresh-clone CI run of commit 1b29c72, 2026-12-26), far below the weakest bit's split at any code that the search reaches, so the code found does not depend on it.

The tester's search then steps from code 7 toward 0 at -40 C and at 125 C, both at 1.62 V, and `model.sense.final_code` gives the final code and flag.

The slowest code that still meets read access is the slowest code whose model T_SAE is within 6 ns less the read path outside T_SAE. That path is measured in the same pass deck. A clock edge through a bench pin driver reaches the control, whose start and wl_en drive the share code's replica column and the data column as in the macro (wl_en through the data column's column select, with three more column selects as load), so clock to start is the front of the path. The data column's sense amplifier drives a dout latch and a pin load, so SAE to dout is its back. In the first trim sample at tt of `signoff run signoff/arntrack.toml` on commit 84f8405 (2026-12-25), clock to start took 0.86 ns cold and 0.80 ns hot and SAE to dout 0.48 and 0.52 ns, which leaves 4.66 and 4.68 ns for T_SAE at tt's process. At ss's process it leaves 4.34 ns cold and 4.39 ns hot, where the read bench's own split (1.09 ns and 0.65 ns at ss_hot) would leave 4.26 ns.

## Model dice

`make dice` runs the trim bench at every corner and then the model's search over 10,000 dice of each process (`arntrack/dice.py`). Each die draws one deviation of its replica's T_SAE from the model's spread, shared by both passes, and at each pass temperature the weakest of its 64 tested bits' currents. The results are in `doc/model-dice.md`, and the first twenty dice of each corner go to `tests/cases/model_dice.csv` for the logic bench.
