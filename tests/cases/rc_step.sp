rc step for the measure tests: 1 V step at 1 ns into 1 kOhm and 1 pF, tau = 1 ns
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 6n
.end
