* made-up energy run: 1.8 mA through one meter, 0.18 mA and 0.09 mA from the clock supplies
.subckt blk a vdd
Venergy_meter1 vdd energy_meter1 0
R1 energy_meter1 a 1k
.ends blk
.param vdd=1.8
Vdd vdd 0 vdd
Vclk vclk 0 vdd
Vref vref 0 vdd
Va a 0 0
Rclk vclk 0 10k
Rref vref 0 20k
xdut a vdd blk
.tran 100p 50n
.save i(vdd) i(vclk) i(vref) i(v.xdut.venergy_meter1)
.meas tran q_vdd integ i(Vdd) from=10n to=50n
.meas tran q_clk integ i(Vclk) from=10n to=50n
.meas tran q_ref integ i(Vref) from=10n to=50n
.meas tran e_vdd_fJ param='-q_vdd*vdd/8*1e15'
.meas tran e_clk_fJ param='-(q_clk-q_ref)*vdd/8*1e15'
.meas tran energy_fJ param='e_vdd_fJ+e_clk_fJ'
.end
