# Replica column

The replica column sets the sense enable. The same wl_en that raises a data wordline starts a copy of the row driver, whose output wlr1 carries a data row's load. Through the select switches, wlr1 turns on n replica cells of stage 1 (n = trim + 1), which discharge sub-bitline rbl1. When rbl1 falls past the stage inverter's threshold, the inverter raises wlr2 and turns on n cells of stage 2. Their fall on rbl2 trips the SAE driver's first gate, an exact copy of the stage inverter, and a NAND with the reset complement and an output inverter drive sae into the four sense amplifiers.

## Ports

| port | direction | function |
|---|---|---|
| start | in | replica start, a gate-for-gate copy of wl_en from the control |
| trim0, trim1, trim2 | in | on-cells per stage, n = trim + 1; static during an access |
| reset | in | forces sae low and clamps wlr1 |
| sae | out | sense enable to the four sense amplifiers and the control |
| pre_b | in | precharge, active low; restores both sub-bitlines and clears wlr2 and sa1 |
| vddp | supply | gated periphery supply |
| vdd, vss | supply | cell supply and ground |

## Operation

Each sub-bitline ties both bitlines of its eight replica cells together, so it carries sixteen pass-gate drains like a data bitline, plus the array's 6 x 6 um bitline MIM, 8 fF of wire drawn as a MIM, a 1 um precharge pfet and the gate of its stage inverter. A static thermometer decode gives on1 to on7 from trim. Cell 0 of each stage is always on, and cell k is on when trim is k or more. An on-cell's wordline follows the stage wordline through a transmission gate, and an off-cell's wordline is held at vss, so the sub-bitline load does not depend on n.

The stage inverter has a weak long nfet (0.42/1.2) and a wide pfet (6/0.15), so its threshold sits near vdd - |Vtp|, at 1.06 V at tt and 0.77 V at ss_cold. We want the threshold high, because the long pass gate of the cell leaves saturation as the sub-bitline falls, and because a pfet that is barely on drives wlr2 slowly. The inverter drives wlr2 directly, so the stage-2 wordline rises at a rate set by the rbl1 slope. The SAE driver's first gate is the same inverter, so that both sub-bitlines see the same gate load and trip at the same level.

While pre_b is low, a 12 um series pfet in each stage gate is off and a 1 um nfet clears wlr2 and sa1, so sae falls about 0.5 ns after pre_b at ss_cold. The sub-bitlines take about 2.9 ns at ss_cold to come back to 95% of vdd, against 1.1 ns for a data bitline, because they start from near 0 V. While reset is high the replica wordline is clamped and the NAND holds sae low. The control also holds start low and precharge on in reset.

## Sizes

| devices | size | reason |
|---|---|---|
| idle wordline gates XLO | 12 x 0.42/2 | with the switches and on-cells, wlr1 crosses 50% within 10 ps of a data wordline |
| wordline wire XCWL | MIM 2.1 x 2.1 | the array's 10 fF row wire, kept after extraction |
| select nfet | 1.5/0.15 | sets the cell wordline's 50% point at the cold corners, where the pfet is off below about 0.9 V |
| select pfet | 2.0/0.15 | carries the upper part of the wordline edge |
| hold nfet | 0.42/0.15 | holds an off-cell's wordline against leakage |
| sub-bitline MIM, wire MIM | 6 x 6, 1.85 x 1.85 | the same kit capacitance as a data bitline |
| stage gates, nfet and pfet | 0.42/1.2, 6/0.15 | high threshold, both 0.5 um2 or more for matching |
| stage gates, series pfet | 12/0.15 | opens in precharge, so the clear does not fight the open pfet |
| SAE NAND | 3.4/0.15 | 0.5 um2 for matching |
| SAE output inverter | 6/0.15, 12/0.15 | about 80 fF of sense amplifiers and wire |
| decode, reset and precharge complements | minimum, 1/2 um | static, or one gate of small load |

## Timing at code 6

Eight mismatch copies at seed 1 through the trim bench at tt and ss_cold, and two copies at the other corners.

| corner | T_SAE (ns) | bitline share | split at SAE, mean (mV) |
|---|---|---|---|
| tt | 2.31 | 83.1% | 433 |
| ss_cold | 3.52 | 81.3% | 495 |
| ss_hot | 4.15 | 85.5% | 334 |
| ff_cold | 1.33 | 81.1% | 514 |
| sf_cold | 2.69 | 79.6% | 551 |

At ss_cold the gate part is 0.66 ns. The copy of the row driver takes 0.29 ns from start to wlr1, of which a data wordline takes 0.28 ns, the select switches add 0.09 ns in stage 1 and 0.11 ns in stage 2, and the SAE NAND and output inverter take 0.17 ns. The bitline part is 2.86 ns.

The plan's 0.3 ns for the gate part cannot be met, since the row driver alone uses nearly all of it at ss_cold. With a 75% share the bitline part must then be three times about 0.6 ns, and T_SAE at code 6 comes out near 3.5 ns at ss_cold rather than 1.6 ns.

## Trim bench

The trim bench (arntrack/trim_bench.py) writes one deck with K = 8 copies of a replica column at code 6, each with its own data column. A data column is the selected row's wordline driver with 10 fF of wire and sixteen cells on it, fifteen more cells on the bitline pair holding the opposite value, the array's bitline MIM and wire, precharge, the column mux at position 0, a write driver at rest and a sense amplifier loaded by two bench inverters. Every sae also drives three more sense amplifiers and a bench inverter for the control. Each copy has its own bench drivers for start and pre_b, and its mismatch is drawn independently.

| figure | definition |
|---|---|
| tsae_ns | mean over copies of start 50% to sae 50% |
| split_mv | blb minus bl at sae 50%, mean minus 5 sigma over copies |
| tsae_sigma_pct | sample sigma over mean of T_SAE |
| bitline_share_pct | mean bitline part over mean T_SAE |

The bitline part of a copy is the time from cell 0's wordline (wl10) crossing 50% to wlr2 crossing 50%, plus the time from wl20 crossing 50% to sa1 crossing 50%. The stage inverters' output lag on their slow inputs is therefore counted in the bitline part, and the select switches, the row driver and the SAE NAND and inverter in the gate part.

A run takes about 3 minutes at tt and 4 minutes at ss_cold on one thread with two runs in parallel. Its deck, log, waveforms and a table of every copy (copies.csv) stay in the run's folder.

## Runs

The trim bench figures come from `signoff sim signoff/arntrack.toml trim --corner C --samples 2` on 2026-12-23, the same as in the CI run that the README names. Switching points, wordline times and restore times come from scratch decks of two copies (seed 1), run the same day outside CI.
