** energy bench.
** Two warm-up decisions, then {{ n }} decisions at 1 mV overdrive of alternating sign, inputs
** changed while clk is low. Energy a comparison = (charge from the block's vdd pin + charge from
** the loaded clock driver's supply - charge from the identical unloaded driver's supply) * vdd / {{ n }}.
** An ideal clock source would take back on the falling edge what it gave on the rising one, so
** the clock pin is charged by a kit-device inverter on its own metered supply (Vclk); the unloaded
** twin (Vref) removes the driver's own crowbar and drain charge. Currents out of a supply read
** negative in ngspice, hence the minus signs.
.param vdd=1.8 vcm=0.9
.option klu
.tran 2p {{ (2 + n) * period_ns }}n 0 20p
.meas tran q_vdd integ i(Vdd) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran q_clk integ i(Vclk) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran q_ref integ i(Vref) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran e_vdd_fJ param='-q_vdd*vdd/{{ n }}*1e15'
.meas tran e_clk_fJ param='-(q_clk-q_ref)*vdd/{{ n }}*1e15'
.meas tran energy_fJ param='e_vdd_fJ+e_clk_fJ'
