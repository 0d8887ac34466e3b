* bitline precharge and equalise
.subckt precharge bl blb pre_b vddp
* 1 um pfets restore a 90 fF bitline from a 0 V write in about 1 ns at ss_cold
XPL bl pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR blb pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEQ bl pre_b blb vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
