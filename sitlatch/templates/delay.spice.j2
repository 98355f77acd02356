** delay bench
.param vdd={{ '%g' % vdd }} vcm={{ '%g' % vcm }}
.option klu
.tran {{ tstep }} {{ 4 * period_ns }}n
** two warm-up decisions, then +{{ '%g' % overdrive_mV }} mV in cycle 3 and -{{ '%g' % overdrive_mV }} mV in cycle 4
Bokp okp 0 V = min(v(outp)-vdd/2, vdd/2-v(outn))
Bokn okn 0 V = min(v(outn)-vdd/2, vdd/2-v(outp))
.meas tran tclk3 when v(clk)='vdd/2' rise=3
.meas tran tclk4 when v(clk)='vdd/2' rise=4
** the decision is the last crossing in the evaluation phase after which the outputs stay apart
.meas tran tdec3 when v(okp)=0 rise=LAST from={{ 2 * period_ns }}n to={{ 2 * period_ns + half_ns - 0.05 }}n
.meas tran tdec4 when v(okn)=0 rise=LAST from={{ 3 * period_ns }}n to={{ 3 * period_ns + half_ns - 0.05 }}n
.meas tran hold3 find v(okp) at={{ 2 * period_ns + half_ns - 0.05 }}n
.meas tran hold4 find v(okn) at={{ 3 * period_ns + half_ns - 0.05 }}n
** a decision lost again before clk falls prints 1e6 ps, which fails the row
.meas tran delay_ps param='(hold3 > 0 && hold4 > 0) ? max(tdec3-tclk3, tdec4-tclk4)*1e12 : 1e6'
