* RC step: R = 1 kohm, C = 1 pF, so tau = R*C = 1 ns and v(out) reaches 1 - 1/e of the step at tau
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 1p 6n
* tau from the middle of the 1 ps input edge to 63.2 % of the 1 V step
.meas tran tau_s trig v(in) val=0.5 rise=1 targ v(out) val=0.6321205588 rise=1
.end
