* one name printed twice with different values, and a name printed as text
vin in 0 1
r1 in 0 1k
.control
op
let x = 1.5e-10
print x
let x = 2.5e-10
print x
echo "corner = tt"
.endc
.end
