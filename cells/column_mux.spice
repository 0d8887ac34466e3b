* 4:1 column mux: pfet read pair to the sense amplifier, nfet write pair from the write driver
.subckt column_mux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 dl dlb wdl wdlb vddp vss
* position 0
* read pfets pass a bitline near vdd without a threshold drop
XRL0 bl0 selb0 dl vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRR0 blb0 selb0 dlb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* write nfets pass the driver's low side; 1.5 um takes 100 fF to 0.2 V in under 1 ns at ss_cold
XWL0 bl0 sel0 wdl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWR0 blb0 sel0 wdlb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* position 1
XRL1 bl1 selb1 dl vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRR1 blb1 selb1 dlb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWL1 bl1 sel1 wdl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWR1 blb1 sel1 wdlb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* position 2
XRL2 bl2 selb2 dl vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRR2 blb2 selb2 dlb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWL2 bl2 sel2 wdl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWR2 blb2 sel2 wdlb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* position 3
XRL3 bl3 selb3 dl vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRR3 blb3 selb3 dlb vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWL3 bl3 sel3 wdl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XWR3 blb3 sel3 wdlb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends column_mux
