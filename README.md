# arntrack

arntrack is a 64-word by 4-bit SRAM hard macro on SKY130 for microcontrollers that wake, log a
burst and sleep again. The array is 16 rows by 16 columns of logic-rule 6T cells, read through a
4:1 column mux into four StrongARM sense amplifiers. Each row has four local wordlines, one per
mux position, so a read or write opens only the four cells of the addressed word. Sense enable
(SAE) comes from a two-stage dual replica bitline beside the array, in which a 3-bit trim sets the
number of on-cells per stage (one to eight), so the bitline part of T_SAE tracks the cell current
and its spread is averaged over the on-cells of both stages. A pfet_01v8_hvt header gates the
periphery supply in sleep while the array keeps its data with every wordline clamped low.

Every block is a hand-written SPICE subcircuit in `cells/`, simulated with the PDK's models, its
junction areas and estimated wire loads. The replica column is also drawn in Magic from the kit's
device generators (`layout/replica_column.tcl`), and every whole-macro bench simulates its
extracted netlist.

![replica column layout](doc/replica_column.png)

## Block diagram

```
          addr[5:2]        wake --> always-on: header gate, WL clamp, reset level, vddp discharge
             |                                          | vddp (gated)
   clk --> control --wl_en--> row decoder --lwl[63:0]--> +--------------------+  +--------------+
   cs  -->   |  (flip-flops,  (2x 2:4 predecode,         |  16 x 16 6T array  |  | replica      |
   we  -->   |   self-timed)   column select x wl_en,    |  4 local WLs a row |  | column       |
   din -->   |                 NAND3 + driver, clamp)    +---------+----------+  | stage 1: 8   |
             | pre_b[3:0]                             precharge + equalise   | stage 2: 8   |
             +--sel, sel_b--------------------------> 4:1 column mux (r/w)   | tripping     |
             | wr_en                    write driver --> |                   | gates, SAE   |
             |                                        4 x StrongARM SA <-SAE-+ trim[2:0]    |
             | <------------------- SAE --------------- | (isolation)        +--------------+
             +--> dout latch --> dout[3:0]
```

## Results

| row | limit | figure (worst corner) | range over corners | source | status |
|---|---|---|---|---|---|
| function_typical: checkerboard and inverse, whole circuit, tt | at least 128 bits | 128 (tt) | | schematic, replica extracted | met |
| function: the same at every corner | at least 128 bits | 128 | 128 at every corner | schematic, replica extracted | met |
| read_access: clock to dout, every read, the first after wake included | at most 6 ns | 5.43 ns (ss_hot) | 2.05 to 5.43 ns (ss_cold 5.05) | schematic, replica extracted | met |
| read_energy: per read at 50 MHz, tt, averaged over two reads of the word at address 63, each right after a write that inverts it, so every dout bit flips; reads that change the address draw more | at most 2.5 pJ | 4.32 pJ (tt) | | schematic, replica extracted | not met, pending |
| bitline_split: mean minus 5 sigma at SAE, trimmed code | at least 100 mV | 295.3 mV (ss_hot) | 295.3 to 525.2 mV | schematic, replica extracted | met |
| tsae_spread: sigma over mean of T_SAE, trimmed code | at most 6 % (stretch 3 %) | 0.61 % (ss_cold) | 0.18 to 0.61 % | schematic, replica extracted | met, stretch met |
| model_agreement: model's mean T_SAE against the transistors, worst of eight codes | at most 15 % | 7.70 % (ss_hot) | 3.22 to 7.70 % | model from block decks against replica columns, replica extracted | met |
| sa_offset: offset sigma, split applied as in a read, 30 samples | at most 15 mV | 9.22 mV (ff_cold) | 8.35 to 9.22 mV | schematic | met |
| wake_up: header enable to the first correct read | at most 20 ns | 15.44 ns (ss_hot) | 12.06 to 15.44 ns | schematic, replica extracted | met |
| retention_leakage: sleep current, 125 C, tt (stretch) | at most 0.5 uA | 0.019 uA | | schematic | met |
| logic_bench: failures of the trim search's testbench, Icarus | at most 0 | 0 | | RTL and behavioral model | met |
| flow_violations: routing, DRC and antenna violations of the trim search | at most 0 | 0 | | stock OpenROAD flow, sky130hd | met |
| flow_setup_slack: worst of slow and fast, 5 % derate | at least 0 ns | 10.82 ns (slow) | | routed, extracted | met |
| flow_hold_slack: worst of slow and fast, 5 % derate | at least 0 ns | 0.185 ns (fast) | | routed, extracted | met |
| trim_code (project): final code of the model's search | exactly 6 | 6 | 6 at every corner and sample | model from block decks, replica extracted | met |
| replica_tsae (project): T_SAE at code 6 in the replica bench, ss_hot and ss_cold | at most 4.4 ns | 3.85 ns (ss_hot) | 3.39 to 3.85 ns | replica extracted | met |
| first_read_tsae (project): T_SAE of the first read after wake less a steady read's, read bench | within 0.01 ns either way | 0.0018 ns (ss_cold) | -0.0018 to 0.0018 ns | schematic, replica extracted | met |
| replica_wordline_lag and replica_wordline_lead (project): the replica's stage-1 wordline against the data wordline, 50 % points, read bench | at most 0.05 ns either way | 0.041 ns late (ss_cold) | 0.009 to 0.041 ns late | schematic, replica extracted | met |
| replica_energy (project): the replica column's line of the read energy, tt | at most 1.45 pJ | 2.06 pJ (tt) | | schematic, replica extracted | not met, pending |
| sense_energy (project): the sense amplifiers' line of the read energy, tt | at most 0.3 pJ | 0.283 pJ (tt) | | schematic, replica extracted | met |
| bitline_share (project): bench-defined bitline part at code 6 | at least 75 % | 78.5 % (ff_cold) | 78.5 to 84.0 % (sf_cold 80.7) | replica extracted | met |
| write_margin (project): mean minus 5 sigma, 30 cells | at least 100 mV | 315.8 mV (ss_hot) | 315.8 to 556.3 mV | schematic | met |
| read_margin (project): N-curve margin, mean minus 5 sigma, 30 cells | at least 50 mV | 258.4 mV (sf_cold) | 258.4 to 502.1 mV | schematic | met |
| pattern_image (project): cells off the expected image | at most 0 | 0 (tt) | | schematic, replica extracted | met |
| wake_retention (project): cells changed across a wake, wrong reads after it | at most 0 | 0 | 0 at every corner | schematic, replica extracted | met |
| retention_flips (project): cells flipped in sleep, 125 C | at most 0 | 0 | | schematic | met |
| replica_column tsae_code6 (drawn block alone) | at most 4.0 ns | 3.83 ns (ss_hot) | 1.29 to 3.83 ns | extracted | met |

Every figure comes from one run: `.ci/run` on a fresh clone of commit 1b29c72 on 2026-12-26,
pinned to two cores, with an empty HOME and the shared folder beside it, which ran `signoff run`
whole on both configurations. "Replica extracted" means that the macro's benches used the drawn
replica column's extracted netlist while every other block was simulated from its schematic. The
drawn column passes DRC with no violation and LVS with a match, and its area is 7294 um2.

The read bench splits each read at the replica and each read's energy by supply group. Its first
read is the first after the wake at the start of its run. Every select of the replica column is
high in precharge, which clears the off-cells' inner nodes before each read, so that first read's
T_SAE lies within 1.8 ps of a steady read's at every corner: 3.912 against 3.912 ns at ss_hot and
2.256 against 2.257 ns at tt (design note: Replica: off-cell history). The wake bench prints the
same pair for the first read after its second wake, 3.904 against 3.895 ns at ss_hot and within
4.1 ps at the other corners. The replica's stage-1 wordline reaches 50 % 0.009 to 0.041 ns after
the addressed data wordline. At ss_hot clock to start takes 0.83 ns and SAE to dout 0.69 ns, and
at tt 0.57 and 0.45 ns. At tt the replica column takes 2.06 pJ, the control 1.04 pJ, the data
precharge 0.46 pJ, the row decoder 0.28 pJ, the sense amplifiers 0.28 pJ and the dout latches and
write drivers 0.20 pJ (design note: Read energy above the limit, with a ledger of this version).
The replica bench fits T_SAE at the eight codes as 1.90 + 2.91/n ns at tt and 3.34 + 4.99/n ns at
ss_hot, with a tracking share at code 6 of 18.8 % and 18.5 %, and prints each sub-bitline's level
at its trip and its floor at codes 6 and 7. At sf_cold the floor falls to -0.16 V, below the
plan's -0.1 V, which `signoff/pending` lists. The model's search finds code 6 at every corner and
sample. Its required input, from 16 sense amplifier copies at each pass temperature read as in the
offset bench, is 10.4 to 13.8 mV, and the read path outside T_SAE leaves 4.46 to 5.00 ns for T_SAE
(4.46 ns at ss, cold).
The model's mean T_SAE lies within 3.2 to 7.7 % of the transistors' at every corner, worst of the
eight codes. Its sigma over mean is 0.50 to 1.22 % at code 0 and 0.29 to 0.37 % at code 7. Against
64 mismatch copies a code (`make spread` on commit b4be3ae, doc/model.md, not rerun on this design)
the model's ratio of the two lay inside the copies' 90 % interval at tt and ss_hot, but each level
was 15 to 25 % below the copies', which `signoff/pending` lists. Over 10,000 model dice at each
process every die shipped at code 6 (doc/model-dice.md, from the first trim samples of the CI run
of commit 2f6f646; `make dice` was not rerun on this design). The first wake of the wake bench
starts with vddp and the bitlines fully discharged at every corner. The crossings of the
specification's ranges were run outside CI on an earlier design (doc/notes/crossings.md), and not
rerun on this one.

Rows that are not met, and every part that is not built yet, are listed in `signoff/pending` with
their reasons. CI prints that list.

## Pins

| pin | direction | function |
|---|---|---|
| clk | in | the rising edge starts an access, and a write lasts the high phase |
| cs | in | access enable, sampled at the rising edge |
| we | in | 1 writes din, 0 reads, sampled at the rising edge |
| addr[5:0] (a5 to a0) | in | addr[5:2] selects the row and addr[1:0] the mux position; bit b of a word is in column 4b + addr[1:0] |
| din[3:0] | in | write data |
| dout[3:0] | out | read data, held until the next read completes, and 0 after wake until the first read |
| trim[2:0] | in | n = trim + 1 on-cells per replica stage, static during an access |
| wake | in | 1 powers the periphery, 0 is retention sleep with every wordline clamped low |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C. vdd feeds the array and the always-on logic, and the periphery through the header |

Inputs reach the periphery on gates only, so no pin back-powers vddp while the header is off.
wake must be low while vdd ramps up. The first clock edge may come t_wake = 10 ns after wake
rises, and clk may be at either level while wake rises.

## Operation

Master-slave flip-flops take the address, din, cs and we at the rising clock edge and hold them
for the whole cycle. The din flip-flops run on a clock gated by the write request, so din and the
write drivers stay still through a read. On a read the control takes the addressed mux position's
four columns out of precharge and raises wl_en. A column-select gate ANDs wl_en with the mux
position's predecode, and the local wordline driver of the addressed row and position (a NAND3 of
the two row predecodes and that column select) opens the four cells of the word. The other twelve
columns stay precharged, because no other wordline opens.

The same control edge starts the replica column through copies of the column select and the local
wordline driver, sized so that the replica's stage-1 wordline reaches 50 % within 0.05 ns of the
addressed data wordline at every corner. Stage 1's wordline carries its eight replica cells as a
local wordline carries its four bitcells. The n on-cells (the select acts on each cell's
pull-down) discharge sub-bitline rbl1. Every select is also high in precharge, so each off-cell's
inner node is cleared before a read and the first read after wake takes as long as any other
(design note: Replica, off-cell history). A dynamic pfet trips when rbl1 is |Vtp| below vddp, a
NAND3 and a buffer raise stage 2's wordline, and an inverter on the trip ends stage 1's own
wordline through a spare input of its driver copy. Stage 2's fall trips an identical pfet, and a
NAND2 and the SAE inverter drive SAE into the four sense amplifiers. A gate after SAE, stage 2's
wordline ends as well. SAE closes the sense amplifiers' isolation, fires them and ends the
wordline. Each sense amplifier's tail turns off before its precharge pfets open at the end of a
read. Each dout latch is a NAND SR latch on its sense amplifier's two outputs, so dout follows as
soon as the amplifier resolves. A few gates after SAE the read request clears and precharge
restores the bitlines and both sub-bitlines. A write opens the local wordline and the write
driver for the high phase of the clock.

Sleep is entered with clk low and no access running. Whenever wake is low, the always-on logic
asserts a reset level that clears the cs and we flip-flops, holds precharge on, wl_en and the
replica start low, forces SAE low and clears dout, and a 1 um nfet discharges vddp while the
clamps hold. On waking the header turns on, vddp settles, the wordline clamps and the vddp
discharge release, and the reset releases last, so an access needs a new rising edge.

T_SAE = t_gates + 2 C_RBL dV_trip / (n I_cell). The cell's pass gates are 2 um long in the bitcell
and the replica cell alike, and every bitline and sub-bitline carries the same 6 x 6 um kit MIM.
The replica bench fits T_SAE = a + b/n over the eight codes. On the schematic, while it still
carried wire MIMs in place of the drawn wire, two samples of `signoff sim signoff/arntrack.toml
replica` on 2026-12-24 gave 1.25 + 6.0/n ns at tt and 2.16 + 10.8/n ns at ss_hot. With the
extracted column the CI run named under Results gives 1.52 + 6.90/n and 2.56 + 12.42/n ns.

## Trim

The trim code is chosen on the tester by `rtl/trim_search.sv`, which drives the macro's pins
itself. In each pass (cold at -40 C, hot at 125 C, both at 1.62 V) it writes the 16-word
checkerboard at code 7, reads it back, does the same with the inverse, and steps one code slower
after any wrong bit, stopping at code 0. The final code is the slower pass's code less one. The
die is flagged when a pass finds no code, when the slower code is 0, or when the final code is
slower than `limit_code`, the slowest code at which read access still meets 6 ns. The datasheet
(doc/datasheet.md) gives the tester's sequence, and `rtl/arntrack_behavioral.sv` is a behavioral model of the macro's
pins for the microcontroller team's own simulations, whose reads fail at codes faster than a die's
passing code.

The trim bench runs the same search with the T_SAE model (doc/model.md). At the corner's process
and 1.62 V, block decks at each pass temperature measure the replica column's parts on their own
(the start path, the replica cells' read current against the sub-bitline level, each
sub-bitline's capacitance, each handover's delay against the slope of its input and the spread of
its trip level) and, for the split, the bitcell's read current and its sigma, C_BL and the share
of the split that reaches the sense amplifier. The same decks give the sense amplifier's required
input (16 mismatch copies, the worst of a word's four amplifiers) and the read path outside T_SAE
(a clock edge through the control to the replica's start, and SAE through a sense amplifier and
dout latch to dout), from which the search takes the slowest code that meets 6 ns.
`model/tsae.py` builds T_SAE from those parts, and `model/sense.py` gives the split of the
weakest of the 64 tested bits, the required input, and runs the search. At the corner itself the
bench then compares the model's T_SAE with one replica column at each of the eight codes and
prints the worst error, and measures eight mismatch copies of replica and data column at the code
found. The whole-macro benches run at code 6, the code that the search finds at every corner, and
the project row trim_code holds it there. `make dice` runs the model's search over 10,000 dice of
each process (doc/model-dice.md).

## Building and testing

The project needs ngspice, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK in `$PDK_ROOT`, GNU make, Python 3 with
venv, and `signoff`, the project's sign-off command, which judges every bench against the specification's rows. Only a
last line of SIGNOFF PASS is signed off. Today `signoff run` ends in SIGNOFF OPEN, because the
rows and parts in `signoff/pending` are still open.

| command | what it does |
|---|---|
| `make` | makes `.venv` with numpy, scipy and pytest, draws the replica column, types out the generated netlists and decks, and runs the whole-circuit checkerboard at tt |
| `make test` | everything CI runs: the build, `signoff run` on each configuration in `signoff/`, and the project's own tests (pytest) |
| `make png` | redraws `doc/replica_column.png` from the built GDS |
| `make crossings` | the block benches at the crossings of the specification's ranges, outside CI (doc/notes/crossings.md) |
| `make dice` | the trim bench at every corner, then the model's search over 10,000 dice of each process, outside CI (doc/model-dice.md, and the logic bench's table `tests/cases/model_dice.csv`) |
| `make spread` | the model's spread law against 64 mismatch copies of the replica column at codes 0 and 7, at tt and ss_hot, outside CI (doc/model.md, section Spread of T_SAE) |
| `make datasheet RUN_NAME="..."` | regenerates doc/datasheet.md and its plots from the last `signoff run` (adds matplotlib to `.venv`) |
| `signoff sim signoff/arntrack.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what it needs and calls `make test`.

## Benches

| bench | deck | circuit | figures |
|---|---|---|---|
| pattern | `benches/pattern.sp` | whole macro, 64 cycles at 20 ns, trim code 6, din driven to the inverse word on every read | correct_bits, image_errors |
| read | `benches/read.sp` | whole macro at 50 MHz, word 63 (row 15, mux 3), writes and reads of 1111, 0000 and 1111 from the wake at the start of the run, trim code 6, a 0 V meter in each supply group | access_ns (worst of all three reads, the first after wake included), tsae_first_ns, tsae_steady_ns, tsae_first_excess_ns (the first less the third), wordline_lag_ns and wordline_lead_ns (the replica's stage-1 wordline after and ahead of the data wordline, 50 % points), wordline_end_ns (SAE to the data wordline's fall), energy_pj and energy_row_pj, energy_precharge_pj, energy_replica_pj, energy_sense_pj, energy_dout_pj, energy_control_pj, energy_rest_pj (the second and third reads) |
| wake | `benches/wake.sp` | whole macro: vdd ramp with wake low, a wake from the decayed periphery, writes, a 5 us sleep with clk high, a second wake, reads at t_wake | wake_ns, wake_errors, asleep_vddp_v, asleep_bitline_v, tsae_first_ns and tsae_steady_ns (the first read after the second wake and the read after it) |
| trim | `arntrack/trim_bench.py` | the model's search at the corner's process from block decks at 1.62 V, -40 C and 125 C (replica parts, a data column read from a clock edge through the control to its dout latch, 16 sense amplifier copies for the required input, read as in the offset bench and searched by halving steps over six reads), the model against replica columns at the eight codes, then K = 8 mismatch copies of replica column and data column at the code found | code, flag, cold_code, hot_code, and at each pass the offset, required input, clock to start, SAE to dout and T_SAE limit, split_mv, tsae_sigma_pct, tsae_error_pct, model_tsae_code0_ns to model_tsae_code7_ns, tsae_code0_ns to tsae_code7_ns, model_sigma_code0_pct, model_sigma_code7_pct |
| replica | `arntrack/replica_bench.py` | one replica column at each of the codes 0 to 7, a deck each, with the four sense amplifiers and the control's input on SAE | tsae_code0_ns to tsae_code7_ns, fit_a_ns, fit_b_ns, tracking_share_pct, bitline_share_pct, rbl_min_v, each sub-bitline's level at its stage's trip and its floor at codes 6 and 7 (rbl1_trip_code6_v to rbl2_floor_code7_v), replica_energy_pj |
| spread | `arntrack/spread_bench.py` (`spread/spread.toml`, outside CI) | the replica's parts deck for the model, then 64 mismatch copies of the replica column at code 0 and 64 at code 7, in decks of eight | model_sigma_code0_pct, sigma_code0_pct and its 90 % interval, the same at code 7, sigma_ratio with its interval, model_sigma_ratio, model_ratio_inside, the model's and the copies' mean T_SAE at both codes |
| cell | `benches/cell.sp` | 30 mismatch copies of the bitcell | write_margin_mv, read_margin_mv |
| offset | `benches/offset.sp` | one sense amplifier with its column mux and dout latch, the split applied as in a read: both bitlines at vddp through the precharge phase of a 20 ns cycle, then one falls by the split while the other stays at vddp; after each read the split steps against dout, 64 mV halved each read down to 3 mV, then 3 mV a read, for 24 reads | up_switch_mv and down_switch_mv (the highest and lowest split of reads 12 to 23, where the read turns to 1 on the way up and to 0 on the way down), offset_mv (their middle) |
| retention | `benches/retention.sp` | array, header, clamps and always-on logic in sleep at 125 C | leakage_ua, header_ua, flipped_cells |
| logic | `arntrack/logic_bench.py` | Icarus: `rtl/trim_search.sv` around `rtl/arntrack_behavioral.sv` (`benches/logic/trim_search_tb.sv`), the review's cases, resets in every state with an X check on every output, both sides of the access limit, the model's dice and 300 random dice against `model/sense.py` | failures |
| flow | `arntrack/flow_bench.py` | the stock OpenROAD flow on `rtl/trim_search.sv` (`flow/`, sky130hd, 20 ns clock), then timing of the routed design at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5 % derate | violations, setup_slack_ns, hold_slack_ns |

`signoff/replica_column.toml` checks the drawn replica column alone (DRC, LVS, extraction and
T_SAE at code 6 from `benches/replica_column.sp`). Eight planted faults are patches in
`tests/faults/`: the sense amplifier's input pair at logic-gate size (sa_offset), the sense
amplifier's tail turned off only after its precharge pfets open (sense_energy), the replica's
sub-bitline capacitors drawn 8 um square (replica_tsae), the replica cell's pass gates 1 um long
(bitline_share), the replica's cell selects with their precharge input tied high, so that no
off-cell is cleared before a read (first_read_tsae), the stage-1 cut-off input tied high
(replica_energy, listed in `signoff/pending` because that row already misses), a broken
sub-bitline spine in the layout script (lvs) and the trim search without its guard code
(logic_bench). The four replica netlist faults redraw the column from the patched netlist.

The pattern bench writes test word k (k = 0 to 15) at row k and mux position k mod 4, 0101 on even
rows and 1010 on odd rows, reads all sixteen back, then writes and reads the inverse. Every input
changes 0.3 ns after the rising edge. The array starts from a seeded pseudo-random image by `.ic`,
and after each pass all 256 storage nodes are compared with the expected image, so a local
wordline that opens the wrong word fails even when every read is correct.

The whole-macro decks start from `uic` with every cell set by `.ic`, because the operating point
of the whole macro with gmin stepping took longer than the run itself. They cap the step, since a
step of several hundred picoseconds across SAE resolved the sense amplifiers wrongly: 0.2 ns in
the pattern deck, 50 ps with a tight truncation-error bound (`trtol=1`) in the read deck, whose
T_SAE and access then lie within 1 ps of a 20 ps run, and the wake bench bounds the truncation
error with a 5 ns cap, so it can cross 5 us of sleep (design note: Whole-macro runs, time step
across SAE).

### Run times and memory

The figures come from the run named under Results: the fresh clone pinned to two cores, on an
otherwise idle machine, where signoff ran two simulations at once, one a core. Each ngspice run
uses one thread. The Makefile starts one run a core, and no more than fit in the memory at 3.4 GiB
each with 4 GiB kept for the rest of the machine and 20 GiB at most (five runs at once on 8 cores
and 24 GiB). The CPU minutes of a bench are the sum of its ngspice runs' times, each run alone on its core.

| bench | runs in `signoff run` | one run | CPU minutes | peak memory of one run (run of commit 2f6f646) | minutes allowed |
|---|---|---|---|---|---|
| pattern | 5 | 10.4 to 15.9 min | 60.2 | 2.5 GiB | 45 |
| read | 5 | 3.1 to 3.6 min | 16.3 | 2.5 GiB | 15 |
| wake | 5 | 3.0 to 3.5 min | 16.3 | 2.5 GiB | 15 |
| trim | 10 (2 samples a corner) | 3.2 to 4.8 min | 38.8 | 3.3 GiB | 20 |
| replica | 5 | 0.5 to 0.6 min | 2.6 | 0.3 GiB | 10 |
| offset | 150 (30 samples a corner) | under 0.1 min | 3.3 | 0.1 GiB | 2 |
| cell | 10 (2 samples a corner) | 0.1 to 0.2 min | 1.3 | 0.2 GiB | 3 |
| retention | 1 (125 C) | 0.9 min | 0.9 | 1.7 GiB | 5 |
| logic | 1 | under 0.1 min | under 0.1 | | 5 |
| flow | 1 (2 threads) | about 2.6 min | not metered | | 20 |

The planted faults rerun their rows (150 offset runs, two replica runs for the MIM fault, five for
the pass-gate fault, five read runs for the uncleared off-cells, one read run each for the
cut-off and late-tail faults, and one logic run) in 28.1 CPU minutes, 15.2 of them the five read
runs, and the replica column's own configuration takes under a minute. The whole run took 91.6
minutes and 173.5 CPU minutes (user and system time of `.ci/run`), and the machine's used memory
peaked at 5.6 GiB. That is above the 150 CPU minutes and the 90 minutes on two cores that the plan
sets, and `signoff/pending` lists it. The cell bench took 1.3 CPU minutes, as in the pinned run of
commit 2f6f646, so this run shows no slowdown of the machine, and the excess comes from the
benches. The pattern runs (60.2 CPU minutes) and the trim bench (38.8) take most of it (design
note: CI time).

## Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block |
| `macro/` | array, row decoder and top level (and the top level with supply meters), typed out by `scripts/gen_array.py` and `scripts/gen_macro.py` |
| `layout/` | the Magic script that draws the replica column |
| `benches/` | ngspice decks (all but `offset.sp` and `replica_column.sp` are typed out by the scripts of the same name) and the logic testbench in `benches/logic/` |
| `arntrack/` | pattern, stimulus, the trim, replica and search benches, and the code that turns runs into figures |
| `model/` | the T_SAE model (`tsae.py`), and the split and trim search (`sense.py`) that the trim bench runs |
| `rtl/` | the trim search and the behavioral model of the macro's pins |
| `flow/` | the OpenROAD flow configuration, constraints and timing script of the trim search |
| `signoff/` | the configurations, the locked limits and the pending list |
| `crossings/` | the configuration for the crossings, outside CI |
| `spread/` | the configuration of the spread bench, outside CI |
| `doc/` | the datasheet, the model's derivation, the design review table, the layout picture and notes on each design failure met so far |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
