* StrongARM sense amplifier with bitline isolation
.subckt sense_amp dl dlb sae q qb vddp vss
* isolation: the input gates hold the split once sae rises
* 1 um is enough for the smaller pair and hold capacitors, which still see about 90% of the split at SAE at the slow corners
XIL dl sae in vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIR dlb sae inb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitors: without them the floating gates follow the tail down and the pair starts near threshold
XHL vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHR vss inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sae delayed by two inverters
XD1N saeb sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P saeb sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N fire saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P fire saeb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair: on a read both inputs sit near vddp, where the pair integrates at a high overdrive
* and gives little gain. The 0.5 um channel takes the offset sigma from about 12 to about 10 mV
* for about 40 ps of resolve time at ss_hot.
XM1 di in tail vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
XM2 dib inb tail vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98

* tail: the stack conducts only while fire and sae are both high, so it turns on two inverters
* after sae rises and turns off as sae falls, before fire opens the precharge pfets.
* 1 um each: a weaker tail moves less charge per read for a small cost in resolve time.
XS tail sae foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT foot fire vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch: behind that little gain the latch nfets' mismatch reaches the input nearly undivided, and
* it sets the levels that di and dib rise to between reads. At 0.8 um wide the offset sigma was 15
* to 20 mV, and 1.2 um takes it to about 12 mV for about 4 fJ a read at tt.
XN1 qb q di vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN2 q qb dib vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XP1 qb q vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 q qb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge: the header on sae cuts the supply before the tail turns on, and the pfets on fire
* open only once the tail is off. di and dib have no precharge pfets of their own: they rise
* through the latch nfets to a threshold below q and qb, and both fall to 0 V on every read,
* so neither carries the last decision into the next read.
XH head sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 q fire head vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 qb fire head vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
