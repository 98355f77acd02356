* nfet_01v8, W = 1 um total in 1 finger(s), L = 0.15 um; body tap b
.subckt nfet_01v8_w1_l0p15_nf1 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
