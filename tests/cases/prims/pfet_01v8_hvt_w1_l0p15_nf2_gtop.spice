* pfet_01v8_hvt, W = 1 um total in 2 finger(s), L = 0.15 um; body tap b
.subckt pfet_01v8_hvt_w1_l0p15_nf2_gtop d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=2
.ends
