# Sense amplifier: offset under a read's input

The offset bench used to lower both bitlines by 200 mV and put the split on top, one step every
3 ns. It gave 8.1 to 9.6 mV of offset sigma over the corners. No read looks like that. Between
reads both bitlines sit at vddp, and on a read only one of them falls, so at a small split both
inputs are near vddp. When the bench presented the split that way, with the precharge phase of a
20 ns cycle, the same amplifier missed the specification's 15 mV at four corners.

| corner | old bench | read-shaped bench, as built | read-shaped bench, mended |
|---|---|---|---|
| tt | 9.64 mV | 16.16 mV | 8.43 mV |
| ss_hot | 8.38 mV | 19.65 mV | 9.22 mV |
| ss_cold | 8.12 mV | 17.23 mV | 8.66 mV |
| ff_cold | 9.53 mV | 15.63 mV | 9.22 mV |
| sf_cold | 9.06 mV | 14.83 mV | 8.35 mV |

The old bench's column is from the runs quoted in the note on the sense amplifier's energy. The
other two are `signoff sim signoff/arntrack.toml offset --corner tt,ss_hot,ss_cold,ff_cold,sf_cold
--samples 30` with the read-shaped bench, run on 2026-12-26 before and after the change below,
and the fresh-clone CI run of commit 1b29c72 gave the mended figures again.
The trim bench's required-input decks took the same 200 mV drop. Given a read's shape, its 16
copies at tt gave an offset sigma of 14.9 to 19.5 mV and a required input of 21.6 to 27.9 mV
(`signoff sim signoff/arntrack.toml trim --corner tt`, both samples, before the change), where the
CI run of commit cf24b36 had found 7.7 to 13.1 mV over the corners.

## Cause

With both inputs near vddp the input pair integrates at a high overdrive and gives little gain
before the latch nfets conduct. The latch nfets were 0.8/0.15 um, only 0.12 um2 of gate each,
and their mismatch reached the input nearly undivided. They also set the level that di
and dib rise to between reads, a threshold below q and qb, because di and dib have no precharge of
their own. A nominal amplifier with 10 mV in series with one gate shows the split. 10 mV on one
input device moved the offset by 12 mV, 10 mV on one latch nfet by 4 to 5 mV, and 10 mV on a latch
pfet, an isolation pfet, a hold capacitor, a precharge pfet or the saeb inverter by 1 mV or less,
the search's step (a scratch deck of eight such amplifiers, nominal devices, at ss_hot, tt and
ss_cold).

## Fix

The latch nfets are now 1.2/0.15 um and the input pair 2.2/0.5 um. The offset sigma is 8.4 to
9.2 mV over 30 samples at every corner, and 9.3 to 10.3 mV over 100 samples. The planted fault
with the input pair at logic-gate size gives 33.6 to 37.5 mV.

Energy bounded the choice, since the sense amplifiers' line of the read energy held only 0.04 pJ
of room. Each candidate was run through the read-shaped bench at every corner with 30 samples,
and its energy was taken from one amplifier alone in a scratch deck (read-shaped splits of
300 mV of alternating sign, 20 ns cycle, the charge of its own supply at tt). The as-built
amplifier takes 67.4 fJ a read there.

| change | offset sigma over the corners | energy a read at tt |
|---|---|---|
| latch nfets 2/0.3 um | 8.2 to 9.3 mV | 84.5 fJ |
| latch nfets 1.6/0.15 um | 8.7 to 9.5 mV | 74.8 fJ |
| latch nfets 1.2/0.25 um | 10.7 to 11.4 mV | 73.1 fJ |
| latch nfets 1.2/0.15 um | 10.4 to 11.5 mV (11.5 to 13.0 mV over 100 samples) | 71.1 fJ |
| latch nfets 1.0/0.3 um | 10.9 to 12.7 mV | 72.3 fJ |
| latch nfets 0.8/0.3 um | 12.8 to 14.9 mV | 69.9 fJ |
| latch nfets 0.6/0.35 um | 16.2 to 19.8 mV | 68.6 fJ |
| pfets precharging di and dib on fire, latch nfets 1.0/0.2 um | 9.1 to 10.7 mV | 80.8 fJ |
| input pair 3.3/0.4 um, latch nfets 1.2/0.2 um | 8.1 to 9.9 mV | 79.1 fJ |
| input pair 2.2/0.6 um, latch nfets 1.2/0.15 um | 7.4 to 8.1 mV | 73.6 fJ |
| input pair 2.2/0.5 um, latch nfets 1.2/0.15 um (built) | 8.4 to 9.2 mV | 72.3 fJ |

The width of the latch nfets matters more than their area. Narrow and long devices of the same
area did worse, and the channel length hardly moved the offset at 1.2 um. The longer input pair
takes its own share down at the cost of some speed. In the same scratch deck, SAE to dout grew
from 543 to 599 ps at ss_hot. In the read bench on the mended design, read access is 5.43 ns at
ss_hot and 5.05 ns at ss_cold, against 5.37 and 5.00 ns before, and the sense amplifiers take
0.283 pJ a read at tt against 0.263 pJ (`signoff sim signoff/arntrack.toml read --corner
tt,ss_hot,ss_cold`, 2026-12-26). SAE to dout there is 0.69 ns at ss_hot, against 0.63 ns before
and the plan's line of 0.6 ns, which it already missed. The whole read stays within the plan's
5.5 ns. The trim bench at tt and ss_hot still finds code 6, with a split
of at least 295.3 mV and a required input of 10.9 to 13.8 mV (`signoff sim signoff/arntrack.toml
trim --corner tt,ss_hot`, 2026-12-26).

## The bench

The offset bench now holds both bitlines at vddp through the precharge phase of a 20 ns cycle,
and on a read lowers one of them by the split while the other stays put. Each read's dout moves
the split against it, by 64 mV halved each read and then by 3 mV a read, so after a few reads the
split cycles between the two points where a staircase would switch, on the way up and on the way
down. The offset is their middle. In a scratch deck of 20 copies at ss_hot, with two seeds, this
search put every copy's offset within 1.0 mV of a staircase from -75 to 75 mV and back in 3 mV
steps. The switch points lie 3 to 12 mV apart, because the amplifier keeps some memory of the
last read.

The search's decision rests on a few millivolts. At the default reltol, a 0.5 to 2 ns cap on the
step moved some copies' offsets by up to 5 mV against a 20 ps cap (four copies at tt), while
reltol=1e-4 with a 1 ns cap agreed with the 20 ps cap within 0.1 mV on every copy (20 copies at
ss_hot, two seeds). A run of the bench takes about 1.7 s, against 3.6 s for the old staircase
(mean elapsed time of the runs above, six to eight at once on eight cores).
