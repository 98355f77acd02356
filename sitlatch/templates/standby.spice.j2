** standby bench (architecture section 2; design review R2).
** Four copies of the block, each on its own metered supply (Vdd1 to Vdd4) and its own clock:
** 1 decides at +1 mV and stops with clk low, 2 at +1 mV with clk high, 3 at -1 mV with clk low,
** 4 at -1 mV with clk high (a stopped state is reached by a transient, never by a bare .op, which
** would sit on the latch's metastable point). After the stop each settles {{ settle }} cycles; its
** current is the average over the last one. idd_nA is the largest of the four.
.param vdd=1.8 vcm=0.9
.tran 100p {{ stop_ns + settle * period_ns }}n 0 {{ period_ns / 10 }}n
{% for k in range(1, 5) -%}
.meas tran i{{ k }} avg i(Vdd{{ k }}) from={{ stop_ns + (settle - 1) * period_ns }}n to={{ stop_ns + settle * period_ns }}n
.meas tran idd{{ k }}_nA param='abs(i{{ k }})*1e9'
{% endfor -%}
.meas tran idd_nA param='max(max(idd1_nA, idd2_nA), max(idd3_nA, idd4_nA))'
