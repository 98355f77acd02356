* RC step to 1 V: a measure of v(out) crossing 2 V cannot trigger
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 3n
.meas tran t_over_2V when v(out)=2 rise=1
.end
