* blk, extracted-style, without MC (X2)
.subckt blk clk out fb vdd vss
X0 out__1 clk__1 vdd__1 vdd__1 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X1 vdd__2 clk__2 out__2 vdd__2 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
X3 fb out__3 vdd vdd__3 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 out__2 clk vss__1 vss__1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 out__1 out__1 out__1 vdd__2 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.25
X6 fb__1 out
+ vdd__1 vdd__1 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.25
R0 vdd vdd__1 1.5
R1 vdd__1 vdd__2 2.5
R2 vdd__2 vdd__3 3.5
R3 out out__1 4
R4 out__1 out__2 5
R5 out__2 out__3 6
R6 clk clk__1 7
R7 clk__1 clk__2 8
R8 fb fb__1 9
R9 vss vss__1 10
C0 out__1 vdd__2 1e-15
C1 fb vss 2e-16
.ends blk
