* ideal cell for the margin tests: 8k pass gates and steep inverters with 16k pull-ups and 1k pull-downs
* vmq is the threshold of the inverter that q drives, vmqb that of the one qb drives
.subckt ideal_cell bl blb wl vdd vss vmq=0.9 vmqb=0.9
rpgl bl q 8e3
rpgr blb qb 8e3
bupr vdd qb i = (v(vdd) - v(qb)) / 16e3 * 0.5 * (1 - tanh((v(q) - {vmq}) / 1m))
bdnr qb vss i = (v(qb) - v(vss)) / 1e3 * 0.5 * (1 + tanh((v(q) - {vmq}) / 1m))
bupl vdd q i = (v(vdd) - v(q)) / 16e3 * 0.5 * (1 - tanh((v(qb) - {vmqb}) / 1m))
bdnl q vss i = (v(q) - v(vss)) / 1e3 * 0.5 * (1 + tanh((v(qb) - {vmqb}) / 1m))
cq q vss 1f
cqb qb vss 1f
.ends ideal_cell
