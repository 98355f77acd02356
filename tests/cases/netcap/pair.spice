* a made-up extracted netlist: fn and fp with unequal coupling to clk and to ground
.subckt pair clk fn fp vss
R0 fn__a_1_2 fn 10
C0 fn__a_1_2 clk 1f
C1 fp__b_3_4 clk 0.5f
C2 fn fp 2e-15
C3 fn 0 1.0f
C4 fp vss 0.011f
C5 fn vss 0.0f
.ends
