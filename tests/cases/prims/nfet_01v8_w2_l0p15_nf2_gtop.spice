* nfet_01v8, W = 2 um total in 2 finger(s), L = 0.15 um; body tap b
.subckt nfet_01v8_w2_l0p15_nf2_gtop d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
.ends
