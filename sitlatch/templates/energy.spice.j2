** energy bench
** two warm-up decisions, then {{ n }} decisions at {{ '%g' % overdrive_mV }} mV of alternating sign
** an ideal clock source would take back on the falling edge what it gave on the rising one, so the
** clock pin is charged by a kit-device inverter on its own metered supply (Vclk). An unloaded twin
** (Vref) takes out the crowbar and drain charge of the driver itself.
.param vdd={{ '%g' % vdd }} vcm={{ '%g' % vcm }}
.option klu
.tran 2p {{ (2 + n) * period_ns }}n 0 20p
.meas tran q_vdd integ i(Vdd) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran q_clk integ i(Vclk) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran q_ref integ i(Vref) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
** currents out of a supply read negative
.meas tran e_vdd_fJ param='-q_vdd*vdd/{{ n }}*1e15'
.meas tran e_clk_fJ param='-(q_clk-q_ref)*vdd/{{ n }}*1e15'
.meas tran energy_fJ param='e_vdd_fJ+e_clk_fJ'
