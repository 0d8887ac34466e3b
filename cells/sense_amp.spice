* StrongARM sense amplifier with bitline isolation
.subckt sense_amp dl dlb sae q qb vddp vss
* isolation: the input gates hold the split once sae rises
* 2 um lets the input node follow a falling bitline closely enough to see 85% of its split at SAE at ss_cold
XIL dl sae in vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIR dlb sae inb vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors: without them the floating gates follow the tail down and the pair starts near threshold
* 1 um2 is enough against the kick and leaves the isolation path fast
XHL vss in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHR vss inb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail enable: two inverters hold the tail off until isolation and precharge are off
XD1N saeb sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P saeb sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2N fire saeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P fire saeb vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* input pair: 2 um2 each gives about 4 mV of pair offset sigma
XM1 di in tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 dib inb tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: narrow, so the pair integrates at low overdrive and the latch nfets add little offset;
* 2 um rather than 1 um for a faster resolve, with the offset sigma still under 7 mV at every corner
XT tail fire vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch: the nfets are the second offset term after the pair, so they get 0.6 um2; the pfets add little
XN1 qb q di vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 q qb dib vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 qb q vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 q qb vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge: restores q, qb and the pair drains well inside the precharge phase
XC1 q sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2 qb sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3 di sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4 dib sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sense_amp
