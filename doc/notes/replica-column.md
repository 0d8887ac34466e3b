# Replica column

The replica column sets the sense enable. The wl_en that opens a data word also starts the replica, through the same column-select AND (column_select, with sel tied high) and the same local wordline driver (wordline_driver) as a data word. The AND's output pc carries the load of a data column-select line, and the driver's output wlr1 is stage 1's own wordline, loaded by its eight replica cells as a data local wordline is loaded by the four cells of a word. So wlr1 rises with the data wordline at every corner, with no separate wordline copy.

Stage 1's n on-cells (n = trim + 1) discharge sub-bitline rbl1. When rbl1 falls |Vtp| below vddp, the tripping gate's pfet raises x1, a NAND3 pulls y1 low, and a buffer raises wlr2, stage 2's wordline. Stage 2 is built exactly as stage 1. Its fall on rbl2 trips an identical gate, and a NAND2 (x2 and resetb) and the SAE output inverter drive sae into the four sense amplifiers and the control.

## Ports

| port | direction | function |
|---|---|---|
| start | in | replica start, a gate-for-gate copy of wl_en from the control |
| trim0, trim1, trim2 | in | on-cells per stage, n = trim + 1; static during an access |
| reset | in | holds sae low and clamps wlr1 |
| sae | out | sense enable to the four sense amplifiers and the control |
| pre_b | in | precharge, active low; restores both sub-bitlines and clears x1, x2, wlr2 and sae |
| vddp | supply | gated periphery supply |
| vdd, vss | supply | cell supply and ground |

The replica cell has gained a port: `replica_cell rbl wl on vdd vss`. Its pull-down's gate is the select input in place of the tied qb, so an on-cell reads exactly as a bitcell does, and the wordline carries the same eight gates at every code.

## Operation

Each sub-bitline ties both bitlines of its eight replica cells together, so it carries sixteen pass-gate drains like a data bitline, plus the array's 6 x 6 um bitline MIM, its drawn wire, a 1 um precharge pfet and the 6/0.15 gate of its tripping pfet. A static thermometer decode gives on1 to on7 from trim. Cell 0 of each stage is always on, and cell k is on when trim is k or more. Every select is also high in precharge (onK = NAND2(offK, pre_b)), so each cell's pull-down clears its q before every read. In a read an off-cell's q floats, so it draws charge from the sub-bitline while the wordline is high, and gives some back once the sub-bitline falls below it (design note: Replica, off-cell history).

The tripping gate is a dynamic pfet stage. In precharge, pre (the complement of pre_b) turns off an 8 um series pfet and a 0.42 um nfet clears x. Through a read x floats low, and nothing opposes the pfet, so x starts to rise as soon as the sub-bitline is |Vtp| below vddp. A keeper would hold the trip point down near the bottom of the swing (see replica-trip-keeper.md). Stage 1's NAND3 takes x1, pre_b and resetb, so wlr2 falls as soon as pre_b falls or reset rises, without waiting for x1 to clear. Stage 2's gate is a NAND2 of x2 and resetb. It waits for pre to clear x2, about 0.1 ns longer, and in return one series nfet less sits in the SAE path.

In precharge both sub-bitlines restore through their 1 um pfets, and sae falls about 0.3 ns after pre_b at tt. While reset is high the wordline driver clamps wlr1 and both NANDs hold their outputs high, so wlr2 and sae stay low. The control also holds start low and precharge on in reset.

No stage is cut off after it trips. Both sub-bitlines swing fully on every read.

## Sizes

| devices | size | reason |
|---|---|---|
| column_select, wordline_driver | shared cells | the data word's own path, unchanged |
| pc load XLN, XLP | 15 x (0.84/0.15 n, 0.42/0.15 p) | the pc-input pair of fifteen more wordline drivers |
| sub-bitline MIM XCB1, XCB2 | 6 x 6 | the data bitline's MIM; a 4 um MIM loses the bitline share row |
| precharge XPC1, XPC2 | 1.0/0.15 | a data column's precharge pfet |
| tripping pfet XT1P, XT2P | 6/0.15 | 0.9 um2 for matching; charges x in tens of ps once on |
| series pfet XT1E, XT2E | 8/0.15 | off in precharge, wide so that it does not slow the trip |
| clear XT1C, XT2C | 0.42/0.15 | clears x in precharge against no opposing device |
| NAND series nfets (NAND3 in stage 1, NAND2 in stage 2) | 3.4/0.15 | 0.5 um2 for matching |
| NAND pfets | 0.84/0.15 | off through a read, keep x light |
| wlr2 buffer XB1N, XB1P | 3.4/0.15, 3.4/0.15 | eight pass-gate gates and 10 fF, both gates 0.5 um2 |
| SAE output XB2N, XB2P | 3.4/0.15, 6/0.15 | about 71 fF on sae |
| decode, reset and precharge complements | minimum, 1/2 um | static, or one gate of small load |

## Replica bench

The replica bench (arntrack/replica_bench.py) writes one deck with eight replica columns at codes 0 to 7 and no mismatch. Each has its own bench drivers for start and pre_b, and its sae drives four sense amplifiers and a bench inverter for the control. The replica at code 6 has its own vddp source, whose charge over one 20 ns cycle from the start edge, times vdd, is the replica's energy.

| figure | definition |
|---|---|
| tsae_code0_ns to tsae_code7_ns | start 50% to sae 50% |
| fit_a_ns, fit_b_ns | least-squares fit of T_SAE = a + b/n over the eight codes |
| tracking_share_pct | 100 b / (7 T_SAE) at code 6 |
| bitline_share_pct | wlr1 50% to x2 50% over T_SAE at code 6, stage 1's handover included |
| rbl_min_v | lowest sub-bitline voltage after precharge first ends, over every code |
| sae_off_ns | pre_b 50% fall to sae 50% fall, worst code |
| replica_energy_pj | vddp charge of the code-6 replica over one cycle, times vdd |

The trim bench uses the same bitline part: from wlr1 at 50% to x2 at 50%.

## Timing

Replica bench at every corner run, 6 x 6 um MIM, no mismatch. T_SAE is in ns at each code (n = code + 1). The tables in this note were run while the schematic still carried wire MIMs on pc and the stage wordlines (2.1 x 2.1 um, about 10 fF each) and on the sub-bitlines (1.85 x 1.85 um, 8 fF). Those MIMs are gone now that the drawn column carries its own wire (replica-layout.md).

| corner | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | a (ns) | b (ns) | tracking share | bitline share | rbl_min (V) | sae off (ns) | energy (pJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.13 | 4.32 | 3.29 | 2.76 | 2.44 | 2.23 | 2.07 | 1.96 | 1.27 | 5.91 | 40.8% | 77.0% | -0.019 | 0.28 | 1.83 |
| ss_cold | 13.41 | 7.61 | 5.61 | 4.60 | 3.98 | 3.57 | 3.28 | 3.07 | 1.62 | 11.82 | 51.4% | 77.9% | -0.033 | 0.42 | 1.52 |
| ss_hot | 12.72 | 7.77 | 5.91 | 4.93 | 4.32 | 3.91 | 3.61 | 3.38 | 2.19 | 10.68 | 42.3% | 80.3% | 0.012 | 0.38 | 1.55 |
| ff_cold | 3.62 | 2.29 | 1.80 | 1.55 | 1.39 | 1.29 | 1.22 | 1.17 | 0.84 | 2.80 | 32.7% | 72.2% | -0.150 | 0.21 | 2.08 |
| sf_cold | 9.76 | 5.56 | 4.14 | 3.43 | 3.01 | 2.73 | 2.53 | 2.39 | 1.33 | 8.43 | 47.6% | 75.2% | -0.102 | 0.37 | 1.44 |

Each row is one run of `signoff sim signoff/arntrack.toml replica --corner C` on 2026-12-24. At ff_cold the share and the sub-bitline minimum miss their targets, and at ss_hot T_SAE at code 6 is 0.9 ns over the 2.7 ns budget (replica-fast-corner.md, replica-ss-hot-tsae.md). The energy is about twice the 0.85 pJ that the budget gives the replica's lines. By C V^2 estimate at tt, the two full-swing 6 um sub-bitlines (about 100 fF each) take about 0.65 pJ of it and sae about 0.23 pJ; the bench does not split it further.

The table is for the handed-over design with a NAND3 in stage 2. With the NAND2 now in place, the replica bench gives 72.8 % share at ff_cold, 77.6 % at tt and 80.9 % at ss_hot, with T_SAE at code 6 of 1.22, 2.07 and 3.61 ns (two samples each of `signoff sim signoff/arntrack.toml replica --corner C` on scratch copies, 2026-12-24).

## Sub-bitline capacitance

We measured three MIM sizes on both sub-bitlines with the replica bench. A lighter MIM saves energy and shortens T_SAE, but the bench-defined bitline share at tt falls below the 75% row at 5 um already, so the MIM stays at 6 x 6 um and scripts/gen_array.py keeps BITLINE_MIM_UM = 6.0.

| MIM (um) | corner | T_SAE code 6 (ns) | a (ns) | b (ns) | tracking share | bitline share | rbl_min (V) | energy (pJ) |
|---|---|---|---|---|---|---|---|---|
| 6 | tt | 2.07 | 1.27 | 5.91 | 40.8% | 77.0% | -0.019 | 1.83 |
| 6 | ss_hot | 3.61 | 2.19 | 10.68 | 42.3% | 80.3% | 0.012 | 1.55 |
| 5 | tt | 1.84 | 1.20 | 4.69 | 36.4% | 74.3% | -0.043 | 1.68 |
| 4 | tt | 1.65 | 1.15 | 3.67 | 31.8% | 71.5% | -0.079 | 1.56 |
| 4 | ss_hot | 2.80 | 1.89 | 6.84 | 35.0% | 75.3% | 0.000 | 1.34 |

The 6 um rows come from `signoff sim signoff/arntrack.toml replica --corner tt` and `--corner ss_hot` on 2026-12-24. The 5 and 4 um rows come from scratch copies of those runs' decks with only the MIM changed, the same day. Energy at ss_hot is at 1.62 V.

## Trim bench

The trim bench (arntrack/trim_bench.py) first runs the model's trim search (arntrack/search_bench.py and model/sense.py) at the corner's process, then writes one deck with K = 8 copies of a replica column at the code found, each with its own data column. A data column has the data path of the macro: column_select with sel high, whose pc carries a wordline driver, the pc-input pairs of fifteen more and a 2.1 um MIM, and a wordline_driver on a local wordline of four cells and 10 fF. Fifteen more cells sit on the bitline pair holding the opposite value, with the array's bitline MIM and wire, precharge, the column mux at position 0, a write driver at rest and a sense amplifier. Every sae also drives three more sense amplifiers and a bench inverter for the control.

| figure | definition |
|---|---|
| tsae_ns | mean over copies of start 50% to sae 50% |
| split_mv | blb minus bl at sae 50%, mean minus 5 sigma over copies |
| tsae_sigma_pct | sample sigma over mean of T_SAE |
| code_bitline_share_pct | mean of wlr1 50% to x2 50% over mean T_SAE, at the code found |

| corner | tsae_ns | split, mean (mV) | split_mv | tsae_sigma_pct | bitline_share_pct |
|---|---|---|---|---|---|
| tt | 2.07 | 346, 352 | 327, 327 | 0.35, 0.43 | 76.9 |
| ss_hot | 3.60, 3.61 | 261, 266 | 245, 246 | 0.37, 0.48 | 80.2, 80.3 |
| ss_cold | 3.28, 3.29 | 414, 422 | 384, 386 | 0.44, 0.53 | 77.8 |

Each row is `signoff sim signoff/arntrack.toml trim --corner C --samples 2` on 2026-12-24, with the two samples' values. Each of the two runs peaks at 3.2 GB, and signoff runs them side by side, so a trim corner takes about 6.4 GB for two minutes. These figures are at the fixed code 6, before the search was added. The trim bench prints no tsae_error_pct, so the model_agreement row reads as not measured.
