* arntrack 6T bitcell, logic rules
.subckt bitcell bl blb wl vdd vss
* pass gates: L=2 sets I_cell near 22 uA at ss_cold, so a bitline of about 137 fF falls at 0.16 V/ns
XPGL bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPGR blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-downs: minimum size, many times the long pass gate, read bump under 60 mV
XPDL q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDR qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-ups: L=1 keeps them below the pass gate for writes at sf_cold
XPUL q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUR qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell
