* pfet_01v8, W = 4 um total in 2 finger(s), L = 0.25 um; body tap b
.subckt pfet_01v8_w4_l0p25_nf2 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=2
.ends
