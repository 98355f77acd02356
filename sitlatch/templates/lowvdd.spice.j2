** lowvdd bench, at the row's supply and common mode
** two warm-up decisions, then {{ n }} decisions at {{ '%g' % overdrive_mV }} mV, inp above inn in even cycles
.param vdd={{ '%g' % vdd }} vcm={{ '%g' % vcm }}
.option klu
.tran 2p {{ (2 + n) * period_ns }}n 0 20p
Bokp okp 0 V = min(v(outp)-vdd/2, vdd/2-v(outn))
Bokn okn 0 V = min(v(outn)-vdd/2, vdd/2-v(outp))
** an undecided cycle counts as an error
{% for k in range(2, 2 + n) -%}
.meas tran ok{{ k }} find v({{ 'okp' if k % 2 == 0 else 'okn' }}) at={{ k * period_ns + half_ns - 0.05 }}n
{% endfor -%}
.meas tran errors param='{% for k in range(2, 2 + n) %}(ok{{ k }} > 0 ? 0 : 1){{ ' + ' if not loop.last }}{% endfor %}'
