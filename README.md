# arntrack

arntrack is a 64-word by 4-bit SRAM hard macro on SKY130 for microcontrollers that wake, log a
burst and sleep again. The array is 16 rows by 16 columns of logic-rule 6T cells, read through a
4:1 column mux into four StrongARM sense amplifiers. Sense enable (SAE) comes from a two-stage
dual replica bitline beside the array, in which a 3-bit trim sets the number of on-cells per stage
(one to eight), so the bitline part of T_SAE tracks the cell current and its spread is averaged over
the on-cells of both stages. A pfet_01v8_hvt header gates the periphery supply in sleep while the
array keeps its data with every wordline clamped low.

Every block is a hand-written SPICE subcircuit in `cells/`, simulated with the PDK's models, its
junction areas and estimated wire loads. Nothing is drawn yet.

## Block diagram

```
          addr[5:2]        wake --> always-on: header gate, WL clamp, reset level
             |                                          | vddp (gated)
   clk --> control --wl_en--> row decoder --wl[15:0]--> +--------------------+  +--------------+
   cs  -->   |  (flip-flops,      (2x 2:4 predecode,   |  16 x 16 6T array  |  | replica      |
   we  -->   |   self-timed)       NAND3 + driver,     |  bl/blb per column |  | column       |
   din -->   |                     clamp to vss)       +---------+----------+  | stage 1: 8   |
             | pre_b                                  precharge + equalise   | stage 2: 8   |
             +--sel, sel_b--------------------------> 4:1 column mux (r/w)   | stage inv,   |
             | wr_en                    write driver --> |                   | SAE driver   |
             |                                        4 x StrongARM SA <-SAE-+ trim[2:0]    |
             | <------------------- SAE --------------- | (isolation)        +--------------+
             +--> dout latch --> dout[3:0]
```

## Results

All figures are from the schematic (no block is drawn or extracted yet, and the model is not
written). They come from one run: `.ci/run` on a fresh clone of commit 7577cc4 on 2026-12-24,
which ran `signoff run signoff/arntrack.toml` whole at every corner. The same figures came out of
the earlier runs of the day.

| row | limit | figure (worst corner) | range over corners | source | status |
|---|---|---|---|---|---|
| function_typical: checkerboard and inverse, whole circuit, tt | at least 128 bits | 128 (tt) | | schematic | met |
| function: the same at every corner | at least 128 bits | 128 (every corner) | 128 to 128 | schematic | met |
| read_access: clock to dout | at most 6 ns | 6.27 ns (ss_hot) | 2.33 to 6.27 ns | schematic, not extracted | not met, pending |
| read_energy: per read at 50 MHz, tt | at most 2.5 pJ | 6.53 pJ (tt) | | schematic | not met, pending |
| bitline_split: mean minus 5 sigma at SAE, code 6 | at least 100 mV | 306 mV (ss_hot) | 306 to 512 mV | schematic | met at code 6 |
| tsae_spread: sigma over mean of T_SAE, code 6 | at most 6 % (stretch 3 %) | 0.52 % (ss_cold) | 0.26 to 0.52 % | schematic | met at code 6 |
| model_agreement: model against transistors | at most 15 % | | | model not written | pending |
| sa_offset: offset sigma, 30 samples | at most 15 mV | 6.34 mV (ff_cold) | 5.49 to 6.34 mV | schematic | met |
| wake_up: header enable to the first correct read | at most 20 ns | 16.1 ns (ss_hot) | 12.3 to 16.1 ns | schematic | met |
| retention_leakage: sleep current, 125 C, tt (stretch) | at most 0.5 uA | 0.019 uA | | schematic | met |
| logic_bench, flow_violations, flow_setup_slack, flow_hold_slack | | | | trim search not written | pending |
| bitline_share (project): bitline part of T_SAE at code 6 | at least 75 % | 79.6 % (sf_cold) | 79.6 to 85.6 % | schematic | met |
| pattern_image (project): cells off the expected image | at most 0 | 0 (tt) | | schematic | met |
| wake_retention (project): cells changed across sleep, wrong reads after wake | at most 0 | 0 (every corner) | | schematic | met |
| retention_flips (project): cells flipped in sleep, 125 C | at most 0 | 0 | | schematic | met |

The trim rows are judged at the fixed code 6 until the trim search exists. At tt, T_SAE at code 6
is 2.3 ns with a split of about 400 mV. The header's own current in sleep is 0.0063 uA of the
0.019 uA.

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
for the whole cycle. On a read, the control ends precharge and raises wl_en, which opens one
wordline and, through a copy of the wordline driver, the replica column. The n on-cells of stage 1
discharge its sub-bitline, the stage inverter raises the wordline of stage 2, and the fall of
stage 2 drives SAE. SAE closes the sense amplifiers' isolation, fires them and ends the wordline.
Six inverters after SAE, the dout latches capture, the read request clears and precharge
restores the bitlines. A write opens the wordline and the write driver for the high phase of the
clock.

Sleep is entered with clk low and no access running. Whenever wake is low, the always-on logic
asserts a reset level that clears the cs and we flip-flops, holds precharge on, wl_en and the
replica start low, forces SAE low and clears dout. On waking, the header turns on, vddp settles,
the wordline clamps release and the reset releases last, so an access needs a new rising edge.

T_SAE = t_gates + 2 C_RBL dV_trip / (n I_cell). The cell's pass gates are 2 um long in the bitcell
and the replica cell alike, and every bitline and sub-bitline carries the same kit MIM capacitor
(6 um x 6 um). A data bitline then falls at about 0.16 V/ns at ss_cold (about 6 ns per volt,
where the plan assumed 4), and the bitline part of T_SAE is 80 to 86 % of it at code 6, more than
three times the gate part.

## Building and testing

The project needs ngspice, GNU make, Python 3 with venv, and `signoff`, the project's sign-off
command, which judges every bench against the specification's rows. Only a last line of
SIGNOFF PASS is signed off. Today `signoff run` ends in SIGNOFF OPEN, because the rows and parts
in `signoff/pending` are still open.

| command | what it does |
|---|---|
| `make` | makes `.venv` with numpy, scipy and pytest, types out the generated netlists and decks, and runs the whole-circuit checkerboard at tt |
| `make test` | everything CI runs: the build, `signoff run` on each configuration in `signoff/`, and the project's own tests (pytest) |
| `signoff sim signoff/arntrack.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what it needs and calls `make test`.

## Benches

| bench | deck | circuit | figures |
|---|---|---|---|
| pattern | `benches/pattern.sp` | whole macro, 64 cycles at 20 ns, trim code 7 | correct_bits, image_errors |
| read | `benches/read.sp` | whole macro at 50 MHz, word 63 (row 15, mux 3), both data values, trim code 6 | access_ns, energy_pj |
| wake | `benches/wake.sp` | whole macro: vdd ramp with wake low, writes, 5 us sleep with clk high, wake and reads at t_wake | wake_ns, wake_errors |
| trim | `arntrack/trim_bench.py` | K copies of replica column and data column at code 6, one mismatch run | split_mv, tsae_sigma_pct, bitline_share_pct |
| offset | `benches/offset.sp` | one sense amplifier with isolation, fed like a bitline, input staircase | offset_mv |
| retention | `benches/retention.sp` | array, header, clamps and always-on logic in sleep at 125 C | leakage_ua, header_ua, flipped_cells |

The pattern bench writes test word k (k = 0 to 15) at row k and mux position k mod 4, 0101 on even
rows and 1010 on odd rows, reads all sixteen back, then writes and reads the inverse. Every input
changes 0.3 ns after the rising edge. The array starts from a seeded pseudo-random image by `.ic`,
and after each pass all 256 storage nodes are compared with the expected image, so a decoder or
mux that aliases words fails even when every read is correct. `arntrack/pattern_check.py` scores
the run.

The whole-macro decks start from `uic` with every cell set by `.ic`, because the operating point
of 2,700 devices with gmin stepping took longer than the run itself. They cap the step at 0.1 ns
(the wake bench bounds the truncation error instead, so it can cross 5 us of sleep), since a
step of several hundred picoseconds across SAE resolved the sense amplifiers wrongly.

### Run times

Each bench was timed once at tt with `signoff sim signoff/arntrack.toml BENCH --corner tt` on
2026-12-23, one thread per ngspice run, and its `minutes` in `signoff/arntrack.toml` leaves room
for the slow corners.

| bench | runs in `signoff run` | one run at tt | minutes |
|---|---|---|---|
| pattern | 5 | 15.4 min (ss_cold 15.5, sf_cold 15.0) | 45 |
| read | 5 | 1.8 min | 10 |
| wake | 5 | 2.4 min | 10 |
| trim | 10 (2 samples a corner) | 1.6 min | 12 |
| offset | 150 (30 samples a corner) | 0.12 min | 2 |
| retention | 1 (125 C) | 0.7 min | 5 |

That is about 150 CPU minutes. The CI run named above took 17 minutes on 8 cores (122 CPU
minutes), and an earlier whole run under a heavier load took 28 minutes, with pattern runs of 16
to 22 minutes each.

## Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit per block |
| `macro/` | array, row decoder and top level, typed out by `scripts/gen_array.py` and `scripts/gen_macro.py` |
| `benches/` | ngspice decks; all but `offset.sp` are typed out by the scripts of the same name |
| `arntrack/` | pattern, stimulus and the Python code that turns runs into figures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes on each design failure met so far |
| `tests/` | pytest tests of the figure code, with their inputs in `tests/cases/` |
