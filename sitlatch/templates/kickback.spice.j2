** kickback bench.
** The input pins are driven from ideal sources (inps, inns at vcm +- 0.5 mV, held) through 10 kohm
** each. kick_mV is the largest deviation of either pin from its source, either way, over cycles
** 2 to {{ 1 + n }} (after two warm-up cycles), clock edges included.
.param vdd=1.8 vcm=0.9
Bdp dp 0 V = v(inp)-v(inps)
Bdn dn 0 V = v(inn)-v(inns)
.option klu
.tran 5p {{ (2 + n) * period_ns }}n
.meas tran dp_max max v(dp) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran dp_min min v(dp) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran dn_max max v(dn) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran dn_min min v(dn) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
** the sources' currents, so that a missing source fails the run
.meas tran i_inp avg i(Vinp) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran i_inn avg i(Vinn) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran kick_mV param='max(max(dp_max, -dp_min), max(dn_max, -dn_min))*1e3'
