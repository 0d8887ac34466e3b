* replica cell: the bitcell with qb drawn onto vdd, both pass gates on rbl, read path selected by on
.subckt replica_cell rbl wl on vdd vss
* same pass gate as the bitcell; q is pulled low through XPDL exactly as in a read
XPGL rbl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second pass gate held off: it loads rbl like the blb side of a data cell
XPGR rbl vss vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The pull-down's gate is the select, in place of the tied qb, so an on-cell's read path is the
* bitcell's own and the wordline carries the same gates at every code. An off-cell's q floats
* through a read, and its select, which is high in precharge, clears q before the next one.
XPDL q on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Drain and source of the other pull-down both on vdd, so it only loads q: with qb tied
* high it would draw static current from a floating q.
XPDR vdd q vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUL q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_cell
