* nfet_01v8, W = 4 um total in 4 finger(s), L = 0.15 um; body tap b
.subckt nfet_01v8_w4_l0p15_nf4 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4
.ends
