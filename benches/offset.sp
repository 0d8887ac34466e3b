sense amplifier offset: staircase search on the bitline split

.include $ROOT/macro/bench.spice

.param tcycle=3n drop=0.2 fine=3m coarse=15m
.param cycles={6 + 41 + 6}
.func stair(k) {k < 6 ? -0.15 + coarse*k : (k < 47 ? -0.06 + fine*(k - 6) : 0.075 + coarse*(k - 47))}

vsupply vddp 0 {vdd}

* read shape: both bitlines fall 200 mV from vddp and split by the staircase, one step a cycle.
* It climbs in 3 mV steps from -60 to +60 mV, where a sound amplifier flips, and in 15 mV steps
* outside that out to -150 and +150 mV. The wide span keeps a badly matched amplifier measurable,
* so it fails the row rather than voiding the run, and the coarse steps keep the run short.
vramp ramp 0 pulse(0 1 0.2n 0.8n 0.2n 1.8n {tcycle})
bstair stair 0 v = {stair(floor(time/{tcycle}))}
bbl blsrc 0 v = {vdd} - v(ramp)*({drop} - 0.5*v(stair))
bblb blbsrc 0 v = {vdd} - v(ramp)*({drop} + 0.5*v(stair))

* bitlines: kit pfets from the sources, 90 fF each with the mux and driver junctions
xdrive bl 0 blsrc vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriveb blb 0 blbsrc vddp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbl bl 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcblb blb 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cwire bl 0 8f
cwireb blb 0 8f

* mux position 0 selected, the other bitlines idle high, write driver idle high
xmux bl vddp vddp vddp blb vddp vddp vddp 0 0 0 0 0 vddp vddp vddp dl dlb vddp vddp vddp 0 column_mux

* SAE: the bench inverter is a sixth of the SAE driver, and with 5 fF of wire its edge is a little slower than in the macro
vsaein saein 0 pulse({vdd} 0 1.8n 100p 100p 0.75n {tcycle})
xsaedrive saein sae vddp 0 bench_driver
csae sae 0 5f

xsa dl dlb sae q qb vddp 0 sense_amp
xlatch q qb 0 dout vddp 0 dout_latch
.ic v(xlatch.m)=0 v(xlatch.mb)={vdd}

bsplit split 0 v = v(q) - v(qb)
.save v(split) v(stair)
.tran 20p {cycles*tcycle}

* the highest step read as 0 and the lowest read as 1; either missing voids the run
.meas tran read0_max FIND v(stair) WHEN v(split)='-0.1*vdd' FALL=LAST
.meas tran read1_min FIND v(stair) WHEN v(split)='0.1*vdd' RISE=1
.meas tran offset_mv param='500*(read0_max + read1_min)'
.end
