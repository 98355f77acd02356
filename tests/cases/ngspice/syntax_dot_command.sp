* syntax error: a misspelt analysis
vin in 0 1
r1 in out 1k
c1 out 0 1p
.tarn 1p 1n
.end
