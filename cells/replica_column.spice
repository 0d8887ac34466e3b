* replica column: two-stage dual replica bitline with 3-bit trim and SAE driver
.subckt replica_column start trim0 trim1 trim2 reset sae pre_b vddp vdd vss
* start path: copies of the data word's column-select AND and local wordline driver, sized so
* that wlr1 reaches 50 % within 0.05 ns of the addressed data wordline at every corner
* The drawn column's wire on pc, wlr1, wlr2, rbl1 and rbl2 replaces the wire MIMs this netlist
* used to carry (XCPC, XCWL1, XCWL2, XCW1, XCW2). XCB1 and XCB2 stay, as every data bitline's MIM.
* The block has no clamp port, and reset asserts no later than the clamps and releases after them.
* column select: the data cell's NAND2, its output stage at 0.65 of the data cell's. pc carries
* only its own driver's NAND3 input and the drawn wire, about a third of a data pc line, so it
* rises ahead of pc3 and makes up for the heavier wordline below. The third input is tied high
* because wlr1 ends at its own trip.
XCSN1 cs_pcb start cs_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCSN2 cs_n1 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCSP1 cs_pcb start vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCSP2 cs_pcb vddp vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCSON pc cs_pcb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XCSOP pc cs_pcb vddp vddp sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
* local wordline driver at 2.6 times the data cell's: wlr1 carries 60 fF with the drawn wire
* and the driver's own drains, against 37 fF on a data wordline
XWDN1 wd_wlb pc wd_n1 vss sky130_fd_pr__nfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
* Stage 1 ends its own wordline: cut1b falls at the trip and takes the spare NAND3 input, so
* wlr1 falls a few gates after the trip and rbl1 stops short of 0 V. Its 3 um pfet lifts
* wd_wlb quickly, since each 0.1 ns of cut-off costs about 0.1 V of rbl1 at sf_cold.
XWDN2 wd_n1 cut1b wd_n2 vss sky130_fd_pr__nfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XWDN3 wd_n2 vddp vss vss sky130_fd_pr__nfet_01v8 w=2.18 l=0.15 ad=0.6322 as=0.6322 pd=4.94 ps=4.94
XWDP1 wd_wlb vddp vddp vddp sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XWDP2 wd_wlb cut1b vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XWDP3 wd_wlb pc vddp vddp sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XWDPD wlr1 wd_wlb vddp vddp sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18
XWDND wlr1 wd_wlb vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38
XWDCL wlr1 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thermometer decode, offK = (trim < K); static, so minimum size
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
* cell selects, onK = NAND2(offK, pre_b)
* An off-cell's q floats through a read, so every select is also high in precharge, and the
* cell's own pull-down clears q to vss before each read. Without it q starts where the last
* read or a sleep left it, and the first read after wake was 0.09 ns slower at ss_hot.
* Each select is drawn beside its own cell row and drives about 12 fF. All four devices are
* minimum size, to keep the cell rows' height and pre_b's load. pre_b rises with start, so an
* off row's select is still falling while wlr1 rises; selects twice as strong moved T_SAE at
* code 6 by under 2 ps.
XE1N on1 off1 e1x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1S e1x pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1P on1 off1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1Q on1 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2N on2 off2 e2x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2S e2x pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2P on2 off2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2Q on2 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3N on3 off3 e3x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3S e3x pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3P on3 off3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3Q on3 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4N on4 off4 e4x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4S e4x pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4P on4 off4 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4Q on4 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5N on5 off5 e5x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5S e5x pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5P on5 off5 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE5Q on5 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE6N on6 off6 e6x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE6S e6x pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE6P on6 off6 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE6Q on6 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE7N on7 off7 e7x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE7S e7x pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE7P on7 off7 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE7Q on7 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge and reset complements
* pre drives the two 8 um series pfets and the clears, so 1 and 2 um
XPRN pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRP pre pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resetb is static, so minimum size
XRBN resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBP resetb reset vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 1: eight replica cells on rbl1, cell 0 always on
* Each cell has one live pass gate on wlr1, so the eight load it as the four cells of a word.
XRD1 rbl1 vss vss vdd vss replica_cell
XR10 rbl1 wlr1 vddp vdd vss replica_cell
XR11 rbl1 wlr1 on1 vdd vss replica_cell
XR12 rbl1 wlr1 on2 vdd vss replica_cell
XR13 rbl1 wlr1 on3 vdd vss replica_cell
XR14 rbl1 wlr1 on4 vdd vss replica_cell
XR15 rbl1 wlr1 on5 vdd vss replica_cell
XR16 rbl1 wlr1 on6 vdd vss replica_cell
XR17 rbl1 wlr1 on7 vdd vss replica_cell
XRD2 rbl1 vss vss vdd vss replica_cell

* stage 1 sub-bitline: the data bitline's MIM and a column's 1 um precharge pfet
XCB1 rbl1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XPC1 rbl1 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1 tripping gate: a dynamic pfet stage, cleared in precharge
* The pfet has no opposing nfet, so x1 starts to rise as soon as rbl1 is |Vtp| below vddp; a keeper
* or ratioed nfet pushed the trip down to 0.7 V at tt. x1 floats low through the read, which
* lasts nanoseconds against microseconds for the pfet's leakage to reach the NAND's threshold. The 6/0.15 pfet (0.9 um2) loads rbl1
* with about 8 fF and charges x1 in a few tens of ps. The 8 um series pfet opens in
* precharge, so the 0.42 um clear never fights a pfet held on by a low rbl1.
XT1E t1s pre vddp vddp sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1P x1 rbl1 t1s vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1C x1 pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 1 NAND3 with precharge and run2: 3.4 um series nfets (0.5 um2) for matching; the
* x1 pfet is off through a read and only sets y1 high, so it is small to keep x1 light
XY1A y1 x1 y1a vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XY1B y1a pre_b y1b vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XY1C y1b run2 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XY1D y1 x1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY1E y1 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY1F y1 run2 vddp vddp sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
* stage 2 wordline buffer: eight pass-gate gates and 10 fF, as a local wordline driver;
* 3.4 um pfet and nfet keep both gates at 0.5 um2
XB1N wlr2 y1 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XB1P wlr2 y1 vddp vddp sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38

* stage 1 cut-off: a 0.42 um pfet, since x1 is slow and every fF on it delays the trip. x1 is
* cleared in precharge, so cut1b is high then.
XK1N cut1b x1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XK1P cut1b x1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 2: eight replica cells on rbl2, cell 0 always on
XRD3 rbl2 vss vss vdd vss replica_cell
XR20 rbl2 wlr2 vddp vdd vss replica_cell
XR21 rbl2 wlr2 on1 vdd vss replica_cell
XR22 rbl2 wlr2 on2 vdd vss replica_cell
XR23 rbl2 wlr2 on3 vdd vss replica_cell
XR24 rbl2 wlr2 on4 vdd vss replica_cell
XR25 rbl2 wlr2 on5 vdd vss replica_cell
XR26 rbl2 wlr2 on6 vdd vss replica_cell
XR27 rbl2 wlr2 on7 vdd vss replica_cell
XRD4 rbl2 vss vss vdd vss replica_cell

* stage 2 sub-bitline: the data bitline's MIM and a column's 1 um precharge pfet
XCB2 rbl2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XPC2 rbl2 pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 2 tripping gate, exactly as stage 1, so both sub-bitlines carry the same load
XT2E t2s pre vddp vddp sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P x2 rbl2 t2s vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2C x2 pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2 NAND2 with reset: x2 is cleared in precharge already, and dropping the pre_b input
* takes one series nfet out of the SAE path
XY2A y2 x2 y2b vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XY2C y2b resetb vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XY2D y2 x2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XY2F y2 resetb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SAE output: about 71 fF of sense amplifiers, control and wire
XB2N sae y2 vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XB2P sae y2 vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Stage 2's wordline ends after SAE: run2 falls a gate after SAE and y1 rises, which drops
* wlr2 and spares rbl2 the rest of its swing. A cut from stage 2's own trip would load the SAE
* path. Stage 1's cut-off is taken from x1, not y1, so it holds until precharge. The 1.5 um
* nfet and y1's 3.4 um pfet make the cut quick, and both sit off the SAE path.
XR2A run2 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2B run2 sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2C run2 reset r2x vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2D r2x sae vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends replica_column
