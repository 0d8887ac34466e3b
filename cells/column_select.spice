* column select: wl_en gated by one mux position's predecode, to sixteen local wordline drivers
.subckt column_select sel wl_en pc vddp vss
XN1 pcb wl_en n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 n1 sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 pcb wl_en vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 pcb sel vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output: sixteen NAND3 inputs and a column of wire, 45 to 50 fF drawn; 2/4 um splits the
* effort evenly with the NAND2
XON pc pcb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP pc pcb vddp vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends column_select
