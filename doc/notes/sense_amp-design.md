# Sense amplifier

Each bit has one StrongARM latch behind a pair of isolation pfets. While SAE is low the isolation pfets pass dl and dlb to the input gates, and four pfets hold q, qb and the two drains of the input pair at vddp. When SAE rises, the isolation opens, the precharge pfets turn off, and two inverters later the tail fires. The pair discharges its drains, the cross-coupled latch takes over, and one of q and qb falls to vss while the other returns to vddp. The outputs stay put until SAE falls for precharge. A 1 um2 nfet gate capacitor on each input holds the input level when the tail pulls the pair's sources down, so the pair starts well above threshold.

The output q follows dl. With dl above dlb, q stays high and qb falls.

## Sizes

| device | size (um) | why |
|---|---|---|
| isolation pfets | 2 / 0.15 | the input node sees 85% or more of a falling bitline's split at SAE |
| hold capacitors | 1 / 1 nfet | limit the input drop when the tail fires |
| input pair | 4 / 0.5 | about 4 mV of offset sigma from the pair |
| tail | 1 / 0.15 | low overdrive in the pair, so latch mismatch is divided down |
| latch nfets | 2 / 0.3 | second offset term after the pair |
| latch pfets | 1 / 0.3 | little offset |
| precharge pfets | 0.84 / 0.15 | restore within the precharge phase |
| tail enable inverters | 0.42 / 0.84 and 0.42 / 1.26 | fire about 60 ps (tt) to 100 ps (ss_cold) after SAE 50% |

Mismatch in this kit is threshold only, with sigma 3.36 mV um / sqrt(WL) for nfet_01v8 and 5.86 mV um for pfet_01v8, multiplied by size factors that grow quickly below L = 0.3 um. With only one device group drawing mismatch at a time (10 samples at tt, the other devices given a very large mult, which in this kit scales mismatch alone), the input pair gives about 5 mV, the latch nfets about 3.5 mV, the isolation pfets and hold capacitors about 1 mV, and everything else, bench included, about 0.5 mV.

## Offset bench

The offset testbench (benches/offset.sp) feeds one sense amplifier through the real column mux from two 90 fF bitlines (kit MIM 6 x 6 um, 8 fF of wire and junctions). Kit pfets drive each bitline from a source. The q/qb outputs drive a dout latch. SAE comes from the bench inverter.

Each 3 ns cycle is a read. Both bitlines fall from vddp by 200 mV over 0.8 ns, they hold for 0.8 ns, SAE rises for 0.85 ns, and the bitlines then return to vddp. The split (dl minus dlb) follows a staircase from -50 mV to +50 mV in 1 mV steps, so 101 cycles cover the range. The deck reports the highest step that read 0 (read0_max) and the lowest that read 1 (read1_min), each taken when q - qb passes 10% of vdd. offset_mv is their midpoint, positive when dl must be above dlb to read 1. If the offset lies outside the range, one of the two is never seen and the run is void.

We apply the split at a common mode 200 mV below vddp because the input pair and the isolation pfets then work where a read leaves them. The bitlines hold for 0.8 ns before SAE so that the mux and isolation path settle. The share of a moving split that reaches the inputs is reported separately below.

At the slow corners a step within a few mV of the offset does not resolve to a full swing before SAE falls. With the threshold at 50% of vdd the bracket widened to 4 to 7 mV there. At 10% it is 1 to 2 mV at every corner, and the midpoint moved by 0.5 mV at most.

A run takes about 7 s at tt on one thread (20 ps maximum step). Steps of 10 ps gave the same offsets within 0.5 mV on every sample tried.

## Results

Offset sigma over 30 fixed-seed samples, untrimmed:

| corner | sigma (mV) | mean (mV) | range (mV) |
|---|---|---|---|
| tt, 1.8 V, 25 C | 6.09 | 0.37 | -9.5 to 12.5 |
| ss_hot, 1.62 V, 125 C | 5.89 | 0.32 | -9.0 to 12.0 |
| ss_cold, 1.62 V, -40 C | 5.49 | 0.17 | -8.0 to 11.0 |
| ff_cold, 1.98 V, -40 C | 6.34 | 0.43 | -9.5 to 13.5 |
| sf_cold, 1.62 V, -40 C | 5.74 | 0.32 | -9.0 to 12.0 |

Resolve time, from SAE at 50% to |q - qb| = vdd/2, without mismatch:

| corner | 100 mV split, held | 10 mV split, held | read, 265 mV split at SAE |
|---|---|---|---|
| tt | 0.26 to 0.29 ns | 0.44 ns | 0.25 ns |
| ss_cold | 0.33 to 0.36 ns | 0.57 ns | 0.32 ns |
| ss_hot | 0.42 to 0.46 ns | 0.67 ns | 0.41 ns |
| sf_cold | 0.26 to 0.28 ns | 0.52 ns | 0.25 ns |
| ff_cold | 0.18 to 0.19 ns | 0.29 ns | 0.16 ns |

The held cases use the offset bench's shape. In the read case, one bitline stays at vddp and the other falls at 250 mV/ns until SAE. There the input node sees 88% of the bitline split at tt, 86% at ss_cold, 84% at ss_hot and 90% at ff_cold, because the mux and isolation pfets lag a moving bitline. The trim model should compare the required split against that share, not against the full bitline split.

## Runs

The offset figures come from `signoff sim signoff/arntrack.toml offset --corner C --samples 30` at each corner on 2026-12-23, and they are the same as in the CI run that the README names. The resolve times come from scratch decks of one sense amplifier without mismatch, run the same day outside CI.

## Later

This note records the first cut. A read leaves the inputs near vddp, not 200 mV below it, since
only one bitline falls. Applied that way the split showed far more offset, and the bench and the
amplifier's sizes changed (design note: Sense amplifier, offset under a read's input).
