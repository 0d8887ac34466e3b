* read data latch and output driver
.subckt dout_latch q qb reset dout vddp vss
* NAND SR latch straight on the sense outputs. Both outputs sit high in precharge, which holds
* the latch, and on a read the losing side falls while the winner dips only to about 80% of the
* supply, so no capture strobe is needed and dout follows the sense amplifier at once.
* q and qb drive the bottom nfets, whose channel sits at 0 V whichever way the latch last fell.
* On the top nfet, qb saw a load that depended on the last read and the amplifier took 25 mV of
* systematic offset from it.
XL1 m mb ml1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2 ml1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL3 m qb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4 m mb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL5 mb m ml2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL6 ml2 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL7 mb q vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL8 mb m vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset: m low forces mb high, so dout reads 0 from wake until the first read
XRS m reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver: dout = NOT mb, sized for 10 fF of wire and the next stage's input
XON dout mb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP dout mb vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dout_latch
