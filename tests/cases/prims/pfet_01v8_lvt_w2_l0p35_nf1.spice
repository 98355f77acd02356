* pfet_01v8_lvt, W = 2 um total in 1 finger(s), L = 0.35 um; body tap b
.subckt pfet_01v8_lvt_w2_l0p35_nf1 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
.ends
