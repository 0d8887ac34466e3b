* bench-side pin driver and load: kit inverters, as on the customer's side of the pins
.subckt bench_driver a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_driver

.subckt bench_load a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire a vss 10f
cnext y vss 2f
.ends bench_load

* one amplifier's share of the replica column's SAE inverter (3.4/6.0), for single sense amplifier benches
.subckt bench_sae_driver a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends bench_sae_driver
