** kickback bench
** inps and inns at vcm +- {{ '%g' % half_mV }} mV, each through a {{ source }} resistor to its pin
.param vdd={{ '%g' % vdd }} vcm={{ '%g' % vcm }}
Bdp dp 0 V = v(inp)-v(inps)
Bdn dn 0 V = v(inn)-v(inns)
.option klu
.tran 5p {{ (2 + n) * period_ns }}n
** either pin, either way, after two warm-up cycles
.meas tran dp_max max v(dp) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran dp_min min v(dp) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran dn_max max v(dn) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran dn_min min v(dn) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
** the sources' currents, so that a missing source fails the run
.meas tran i_inp avg i(Vinp) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran i_inn avg i(Vinn) from={{ 2 * period_ns }}n to={{ (2 + n) * period_ns }}n
.meas tran kick_mV param='max(max(dp_max, -dp_min), max(dn_max, -dn_min))*1e3'
