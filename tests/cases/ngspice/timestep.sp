* timestep too small: a behavioural inductor in a stiff LC loop
v1 1 0 400
vsense 1 2 0
bl 2 3 v = 100e-6 * ddt(i(vsense))
r1 3 4 0.001
c1 4 0 470u
.tran 100n 1m 0 100n uic
.end
