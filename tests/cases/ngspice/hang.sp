* a control block that never ends, for the hang guard
vin in 0 1
r1 in 0 1k
.control
let n = 0
while n >= 0
  let n = n + 1
end
.endc
.end
