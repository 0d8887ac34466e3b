* replica cell: the bitcell with qb drawn onto vdd, both pass gates on rbl
.subckt replica_cell rbl wl vdd vss
* same pass gate as the bitcell; q is held low by XPDL exactly as in a read
XPGL rbl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second pass gate held off: it loads rbl like the blb side of a data cell
XPGR rbl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDL q vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDR vdd q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUL q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_cell
