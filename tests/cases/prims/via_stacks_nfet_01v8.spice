* nfet_01v8, W = 1 um, L = 0.15 um, drain and gate taken up to met3 through via stacks; body tap b
.subckt via_stacks_nfet_01v8 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
