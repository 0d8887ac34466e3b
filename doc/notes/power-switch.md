# Power switch

The power switch gates the periphery supply (vddp) with a pfet_01v8_hvt header of 300 um, made of 30 fingers of 10 um. Its control logic sits on vdd, so it stays alive in sleep, and it produces the header gate, the wordline clamp and the reset level for the control and the replica column. Every pfet that is off in sleep is hvt, because a plain pfet_01v8 leaks about 30 nA per um at 125 C. The plain pfets that remain are all on in sleep.

| port | direction | meaning |
|---|---|---|
| wake | in | high powers the periphery, low is retention sleep |
| vddp | out | gated periphery supply |
| clamp | out | high (at vdd) holds every wordline low |
| reset | out | high (at vdd) while asserted, into the control and the replica column |
| vdd, vss | supply | array and always-on supply |

## Sequence

wake is buffered once (wb, then w). The clamp and the reset are NAND gates of w with a delayed copy of w, so both assert as soon as wake falls and release only after their delays when wake rises. The header gate is a NOR of w with a delayed copy that falls late, so the header turns on at once and turns off late.

Waking, the header gate falls within 0.9 ns of wake, vddp passes 95 %, then the clamps release after a long-channel nfet discharges 98 fF, and the reset releases about 1 ns later from a second, smaller delay. Entering sleep, the clamp and the reset rise within 0.5 ns of wake and the header gate 3 to 6 ns after it, so the reset has reached the control while vddp is still up.

Times below run from wake at 50 % to vddp at 95 % and to clamp, reset and header gate at 50 %, with 3 pF on vddp, 16 wordline drivers and the replica clamp on clamp, and 50 fF on reset.

| corner | header gate on | vddp 95 % | clamp off | reset off | clamp on | reset on | header off | inrush |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 0.60 ns | 1.24 ns | 2.78 ns | 3.53 ns | 0.24 ns | 0.30 ns | 4.0 ns | 15 mA |
| ss_cold | 0.73 ns | 1.76 ns | 3.83 ns | 4.82 ns | 0.35 ns | 0.45 ns | 5.8 ns | 9 mA |
| ss_hot | 0.94 ns | 1.83 ns | 4.73 ns | 6.00 ns | 0.31 ns | 0.39 ns | 5.8 ns | 10 mA |
| ff_cold | 0.44 ns | 0.94 ns | 1.70 ns | 2.17 ns | 0.19 ns | 0.24 ns | 3.0 ns | 21 mA |
| sf_cold | 0.59 ns | 1.50 ns | 3.17 ns | 4.02 ns | 0.33 ns | 0.43 ns | 5.4 ns | 10 mA |
| fs, 125 C, 1.62 V | 0.94 ns | 1.59 ns | 3.75 ns | 4.76 ns | 0.26 ns | 0.32 ns | 4.6 ns | 11 mA |

The order holds at every corner, and the clamps release at least 0.76 ns (ff_cold) after vddp passes 95 %. The reset is released within 6.0 ns at the slowest corner (ss_hot), which matches the 6 ns that the wake-up budget gives to vddp, clamps and reset together. The fs rows are not sign-off corners. We ran them because a fast nfet delay line against a slow pfet header is the case that would break the order.

## Header drop

With the header on and a 2 mA step drawn from vddp for 20 ns, vddp drops by 34 mV at ss_cold (17 ohm), 33 mV at ss_hot and 26 mV at tt. The budget is 80 mV. We keep the full 300 um anyway, because the drop adds directly to the read access at the slow corners and the header costs only 6.5 nA of the leakage.

## Power-up with wake low

wake must be low while vdd ramps. During the ramp the gates are in subthreshold until vdd is near 1 V, while the header gate follows vdd within about 0.1 V. vddp stays below 90 mV through every ramp we ran, so no periphery gate is powered before the reset is asserted. The table gives the supply at which clamp and reset both come within 10 % of vdd.

| corner | 10 us ramp | 1 us ramp | 100 ns ramp | vddp peak |
|---|---|---|---|---|
| tt, 25 C | 0.60 V | 0.75 V | 0.93 V | 86 mV |
| ss_cold | 0.84 V | 0.97 V | 1.12 V | 81 mV |

## Retention

The retention testbench (scripts/gen_retention.py) holds wake low and starts the array from a seeded pseudo-random pattern, with vddp and the bitlines at vdd as the header turns off. It loads clamp with the 16 wordline drivers and the replica clamp, and vddp with 3 pF and 16 precharge cells held on. vddp then decays to about 5 mV in 80 us, and the supply current is averaged from 150 us to 200 us. A behavioural source outside the circuit counts the cells whose q and qb have swapped, and a test with two cells set against the pattern counted exactly 2.

| corner | leakage | header | flipped cells |
|---|---|---|---|
| tt, 125 C | 0.019 uA | 0.0063 uA | 0 |
| ff, 125 C, 1.98 V | 0.067 uA | 0.032 uA | 0 |

The limit is 0.5 uA at tt and 125 C. The cells, the always-on logic and the clamps take 0.0125 uA together.

## Runs

The sequence, drop and ramp tables come from scratch decks of the power switch alone, run on 2026-12-23 outside CI. The retention figures come from `signoff sim signoff/arntrack.toml retention --corner tt` (and `--corner ff_cold`, both at 125 C) the same day; the tt figure is the same in the CI run that the README names.
