** lowvdd bench, run at the row's vdd (1.2 V) and vcm (0.6 V).
** Two warm-up decisions, then {{ n }} decisions at 10 mV overdrive, the sign alternating every cycle
** (cycle k even: inp above inn), inputs changed while clk is low. A decision is right when, at the
** end of its evaluation phase, the expected output is above vdd/2 and the other below; an
** undecided or wrong one is an error. errors counts them.
.param vdd=1.2 vcm=0.6
.option klu
.tran 2p {{ (2 + n) * period_ns }}n 0 20p
Bokp okp 0 V = min(v(outp)-vdd/2, vdd/2-v(outn))
Bokn okn 0 V = min(v(outn)-vdd/2, vdd/2-v(outp))
{% for k in range(2, 2 + n) -%}
.meas tran ok{{ k }} find v({{ 'okp' if k % 2 == 0 else 'okn' }}) at={{ k * period_ns + half_ns - 0.05 }}n
{% endfor -%}
.meas tran errors param='{% for k in range(2, 2 + n) %}(ok{{ k }} > 0 ? 0 : 1){{ ' + ' if not loop.last }}{% endfor %}'
