* local wordline: row select NAND3, driver and sleep clamp
.subckt wordline_driver pa pb pc wl clamp vddp vss
* NAND3: the three inputs each load a predecode or column-select line of sixteen drivers, so
* the gate is small; 0.84 um series nfets still pull the driver's 5 fF input down in one gate delay
* pc arrives last, so it takes the nfet next to the output, whose stack below is already low
XN1 wlb pc n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 n1 pb n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 n2 pa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 wlb pa vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 wlb pb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 wlb pc vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver: four cells (eight long pass-gate gates) and a row of wire, about 35 fF in a read
XPD wl wlb vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XND wl wlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* clamp: holds wl against leakage while vddp is off; its gate is on the always-on supply
XCL wl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wordline_driver
