replica column alone: start to sae at trim code 6
xdut start trim0 trim1 trim2 reset sae pre_b vddp vdd 0 replica_column

vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* code 6
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}

* reset, then precharge released ahead of start
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vpre pre_b 0 pwl(0 0 2n 0 2.05n {vdd})
vstart start 0 pwl(0 0 3n 0 3.05n {vdd})

* four sense amplifiers' enable inputs and the wire to them
csae sae 0 20f

.tran 2p 12n
.meas tran tsae trig v(start) val={vdd/2} rise=1 targ v(sae) val={vdd/2} rise=1
.meas tran tsae_code6_ns param='tsae*1e9'
.end
