* replica column: two-stage dual replica bitline with 3-bit trim and SAE driver
.subckt replica_column start trim0 trim1 trim2 reset sae pre_b vddp vdd vss
* replica wordline: a copy of the row driver, clamped low in reset
* The block has no clamp port, and reset asserts no later than the clamps and releases after them.
XWD vddp vddp start wlr1 reset vddp vss wordline_driver

* replica wordline load: twelve idle pass-gate gates, the select switches and the
* on-cells; the count makes wlr1 cross 50% within 10 ps of a data wordline
XLO0 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO1 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO2 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO3 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO4 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO5 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO6 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO7 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO8 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO9 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO10 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLO11 vdd wlr1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 10 fF of row wire as in the array, drawn as a MIM so that it stays after extraction
XCWL wlr1 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* thermometer decode, onK = (trim >= K); static, so minimum size
* off1 = NOR3
XD1A off1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1B off1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1C off1 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1D off1 trim0 d1x vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1E d1x trim1 d1y vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1F d1y trim2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off2 = NOR2(trim1, trim2)
XD2A off2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2B off2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2C off2 trim1 d2x vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2D d2x trim2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off3 = AOI21: not (trim2 or trim1 and trim0)
XD3A off3 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3B off3 trim1 d3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3C d3x trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3D off3 trim2 d3y vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3E d3y trim1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3F d3y trim0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off4 = not trim2
XD4A off4 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4B off4 trim2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off5 = OAI21: not (trim2 and (trim1 or trim0))
XD5A off5 trim2 d5x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5B d5x trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5C d5x trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5D off5 trim2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5E off5 trim1 d5y vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5F d5y trim0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off6 = NAND2(trim2, trim1)
XD6A off6 trim2 d6x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6B d6x trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6C off6 trim2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6D off6 trim1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off7 = NAND3
XD7A off7 trim2 d7x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7B d7x trim1 d7y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7C d7y trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7D off7 trim2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7E off7 trim1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7F off7 trim0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* true outputs
XE1N on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1P on1 off1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2N on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2P on2 off2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3N on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3P on3 off3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4N on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4P on4 off4 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5N on5 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5P on5 off5 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE6N on6 off6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE6P on6 off6 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE7N on7 off7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE7P on7 off7 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset complement for the SAE gate; static, so minimum size
XRBN resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBP resetb reset vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 1: eight replica cells on rbl1
XR10 rbl1 wl10 vdd vss replica_cell
XR11 rbl1 wl11 vdd vss replica_cell
XR12 rbl1 wl12 vdd vss replica_cell
XR13 rbl1 wl13 vdd vss replica_cell
XR14 rbl1 wl14 vdd vss replica_cell
XR15 rbl1 wl15 vdd vss replica_cell
XR16 rbl1 wl16 vdd vss replica_cell
XR17 rbl1 wl17 vdd vss replica_cell

* stage 1 select: cell 0 is always on, through the same switch as the others.
* The pfet conducts only once wlr is above |Vtp|, about 0.9 V at the cold corners, so
* the 1.5 um nfet sets the cell wordline's 50% point and the 2 um pfet carries the
* rest of the edge. The 0.42 um nfet only holds an off-cell's wordline at vss.
XT10N wl10 vddp wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT10P wl10 vss wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH10 wl10 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT11N wl11 on1 wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT11P wl11 off1 wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH11 wl11 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT12N wl12 on2 wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT12P wl12 off2 wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH12 wl12 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT13N wl13 on3 wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT13P wl13 off3 wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH13 wl13 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT14N wl14 on4 wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT14P wl14 off4 wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH14 wl14 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT15N wl15 on5 wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT15P wl15 off5 wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH15 wl15 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT16N wl16 on6 wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT16P wl16 off6 wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH16 wl16 off6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT17N wl17 on7 wlr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT17P wl17 off7 wlr1 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH17 wl17 off7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1 sub-bitline load: the array's bitline MIM, 8 fF of wire as a MIM (w=1.85
* with the kit's 0.15 um edge), and a column's 1 um precharge pfet
XCB1 rbl1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCW1 rbl1 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XPC1 rbl1 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2: eight replica cells on rbl2
XR20 rbl2 wl20 vdd vss replica_cell
XR21 rbl2 wl21 vdd vss replica_cell
XR22 rbl2 wl22 vdd vss replica_cell
XR23 rbl2 wl23 vdd vss replica_cell
XR24 rbl2 wl24 vdd vss replica_cell
XR25 rbl2 wl25 vdd vss replica_cell
XR26 rbl2 wl26 vdd vss replica_cell
XR27 rbl2 wl27 vdd vss replica_cell

* stage 2 select, sized as stage 1
XT20N wl20 vddp wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT20P wl20 vss wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH20 wl20 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT21N wl21 on1 wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT21P wl21 off1 wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH21 wl21 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT22N wl22 on2 wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT22P wl22 off2 wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH22 wl22 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT23N wl23 on3 wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT23P wl23 off3 wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH23 wl23 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT24N wl24 on4 wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT24P wl24 off4 wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH24 wl24 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT25N wl25 on5 wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT25P wl25 off5 wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH25 wl25 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT26N wl26 on6 wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT26P wl26 off6 wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH26 wl26 off6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT27N wl27 on7 wlr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XT27P wl27 off7 wlr2 vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH27 wl27 off7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2 sub-bitline load, as stage 1
XCB2 rbl2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCW2 rbl2 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XPC2 rbl2 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage inverter and stage-2 wordline driver
* Weak long nfet and wide pfet put the threshold near vdd - |Vtp| (about 1.05 V at
* tt, 0.77 V at ss_cold); both gates are 0.5 um2 or more for matching, and the pfet
* drives wlr2 (eight switches and n cells, about 100 fF) directly, so that its rise
* follows the rbl1 slope. In precharge the series pfet opens and the 1 um nfet clears
* wlr2 at once, since the weak nfet would take nanoseconds and a clear against the
* open pfet would burn current until rbl1 is back.
XI1N wlr2 rbl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P wlr2 rbl1 xiy vddp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XI1E xiy pre vddp vddp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XI1C wlr2 pre vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge complement: turns both series pfets off within 0.1 ns of pre_b falling
XPRN pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRP pre pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAE driver: first gate equal to the stage inverter, so that rbl2 carries the same
* load as rbl1 and trips at the same level, and sae falls as precharge starts
XS1N sa1 rbl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1P sa1 rbl2 xsy vddp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1E xsy pre vddp vddp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS1C sa1 pre vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NAND with the reset complement holds sae low in reset; 0.5 um2 gates for matching
XS2A sa2 sa1 xsx vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XS2B xsx resetb vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XS2C sa2 sa1 vddp vddp sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XS2D sa2 resetb vddp vddp sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38

* output: four sense amplifiers and the wire to the control, about 80 fF
XS3N sae sa2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS3P sae sa2 vddp vddp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends replica_column
