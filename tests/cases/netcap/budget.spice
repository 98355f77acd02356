* a made-up extracted netlist for the wiring budget check: fn at its 3 fF budget, fp 0.04 fF over;
* fn-clk and fp-clk 19 aF apart, fn-outn and fp-outp 21 aF apart
.subckt budget clk fn fp outn outp vss
R0 fn__a_1_2 fn 10
C0 fn vss 2.5f
C1 fp__b_3_4 vss 2.5f
C2 fn__a_1_2 clk 0.3f
C3 fp clk 0.319f
C4 fn outn 0.2f
C5 fp outp 0.221f
C6 outn vss 1f
C7 outp vss 1f
.ends
