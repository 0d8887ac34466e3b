* row select NAND3, wordline driver and sleep clamp
.subckt wordline_driver pa pb wl_en wl clamp vddp vss
* NAND3: series nfets at 3x, so the fall matches a 1 um inverter
XN1 wlb pa n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN2 n1 pb n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 n2 wl_en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XP1 wlb pa vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 wlb pb vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 wlb wl_en vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver: the row carries 32 long pass-gate gates, about 250 fF with its wire
XPD wl wlb vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XND wl wlb vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clamp: holds wl against leakage while vddp is off; its gate is on the always-on supply
XCL wl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wordline_driver
