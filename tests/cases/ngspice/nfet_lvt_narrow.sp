* nfet_01v8_lvt W=0.3 um: narrower than its smallest modelled width, 0.42 um
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.3 l=0.15
vds d 0 1.8
vgs g 0 1.8
.op
.end
