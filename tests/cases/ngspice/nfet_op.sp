* nfet_01v8 W=1 L=0.15 at vgs = vds = 1.8 V: drain current
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vds d 0 1.8
vgs g 0 1.8
.op
.control
run
let id_uA = -i(vds)*1e6
print id_uA
.endc
.end
