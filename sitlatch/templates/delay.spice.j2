** delay bench.
** Two warm-up decisions at +1 mV and -1 mV, then +1 mV (cycle 3) and -1 mV (cycle 4),
** the inputs changed while clk is low. Delay: clk crossing vdd/2 to the moment after which the
** deciding output stays above vdd/2 and the other below it (the last such crossing in the
** evaluation phase). A run with no such moment voids (the measure fails); a decision that is
** lost again before clk falls prints 1e6 ps, which fails the row.
.param vdd=1.8 vcm=0.9
.option klu
.tran {{ tstep }} {{ 4 * period_ns }}n
Bokp okp 0 V = min(v(outp)-vdd/2, vdd/2-v(outn))
Bokn okn 0 V = min(v(outn)-vdd/2, vdd/2-v(outp))
.meas tran tclk3 when v(clk)='vdd/2' rise=3
.meas tran tclk4 when v(clk)='vdd/2' rise=4
.meas tran tdec3 when v(okp)=0 rise=LAST from={{ 2 * period_ns }}n to={{ 2 * period_ns + half_ns - 0.05 }}n
.meas tran tdec4 when v(okn)=0 rise=LAST from={{ 3 * period_ns }}n to={{ 3 * period_ns + half_ns - 0.05 }}n
.meas tran hold3 find v(okp) at={{ 2 * period_ns + half_ns - 0.05 }}n
.meas tran hold4 find v(okn) at={{ 3 * period_ns + half_ns - 0.05 }}n
.meas tran delay_ps param='(hold3 > 0 && hold4 > 0) ? max(tdec3-tclk3, tdec4-tclk4)*1e12 : 1e6'
