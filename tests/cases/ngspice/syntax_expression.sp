* syntax error: an expression left open
vin in 0 1
r1 in out {1k*}
c1 out 0 1p
.tran 1p 1n
.end
