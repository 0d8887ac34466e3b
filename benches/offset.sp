sense amplifier offset: tracking search on a read-shaped bitline split

.include $ROOT/macro/bench.spice

.param tcycle=20n window=0.3n
.func step(read) {max(64m*pow(0.5, read), 3m)}

vsupply vddp 0 {vdd}

* read shape: between reads both bitlines sit at vddp, as the precharge leaves them. On a read one
* bitline falls by the split over 0.8 ns and holds until SAE, while the other stays at vddp.
vramp ramp 0 pulse(0 1 0.2n 0.8n 0.2n 2.6n {tcycle})
bbl blsrc 0 v = {vdd} - v(ramp)*max(-v(split), 0)
bblb blbsrc 0 v = {vdd} - v(ramp)*max(v(split), 0)

* bitlines: kit pfets from the sources, 90 fF each with the mux and driver junctions
xdrive bl 0 blsrc vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriveb blb 0 blbsrc vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbl bl 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcblb blb 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cwire bl 0 8f
cwireb blb 0 8f

* mux position 0 selected, the other bitlines idle high, write driver idle high
xmux bl vddp vddp vddp blb vddp vddp vddp 0 0 0 0 0 vddp vddp vddp dl dlb vddp vddp vddp 0 column_mux
cdl dl 0 5f
cdlb dlb 0 5f

* SAE: a quarter of the replica column's SAE inverter and of the SAE net's 20 fF, one amplifier's share
vsaein saein 0 pulse(0 {vdd} 1.8n 100p 100p 0.9n {tcycle})
xsaebuffer saein saeb vddp 0 bench_driver
xsaedrive saeb sae vddp 0 bench_sae_driver
csae sae 0 5f

xsa dl dlb sae q qb vddp 0 sense_amp
cq q 0 2f
cqb qb 0 2f
xlatch q qb 0 dout vddp 0 dout_latch
.ic v(xlatch.m)=0 v(xlatch.mb)={vdd}

* search: after each read the split moves against dout, by 64 mV halved each read down to 3 mV,
* then by 3 mV a read. The split then cycles between the read that first turns to 1 on the way up
* and the one that first turns to 0 on the way down, the two switch points of a staircase.
vupdate update 0 pulse(0 1 5n 20p 20p 0.28n {tcycle})
csplit split 0 1p
bsplit 0 split i = -1p*step(floor(time/{tcycle}))/{window}*v(update)*tanh((v(dout) - 0.5*{vdd})/50m)
.ic v(split)=0

* the decision rests on a few millivolts, so tighten reltol instead of capping the step through
* the 17 ns of precharge in each cycle
.options reltol=1e-4
.save v(split) v(dout)
.tran 20p 462.005n 0 1n

* highest and lowest split of reads 12 to 23, by when the split cycles between the switch points
.meas tran up_switch MAX v(split) FROM=240n TO=461.8n
.meas tran down_switch MIN v(split) FROM=240n TO=461.8n
.meas tran up_switch_mv param='1000*up_switch'
.meas tran down_switch_mv param='1000*down_switch'
.meas tran offset_mv param='500*(up_switch + down_switch)'
.end
