* syntax error: a resistor with no value (ngspice warns, drops the line and runs on)
vin in 0 1
r1 in out
c1 out 0 1p
.tran 1p 1n
.end
