* nfet_01v8_lvt, W = 8 um total in 2 finger(s), L = 0.5 um; body tap b
.subckt nfet_01v8_lvt_w8_l0p5_nf2 d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2
.ends
