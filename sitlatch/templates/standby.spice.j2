** standby bench
** copies 1 and 2 decide at +{{ '%g' % overdrive_mV }} mV, 3 and 4 at -{{ '%g' % overdrive_mV }} mV
** copies 1 and 3 stop with clk low, 2 and 4 with clk high
.param vdd={{ '%g' % vdd }} vcm={{ '%g' % vcm }}
.param ckop=0
.csparam vhalf='vdd/2' vquarter='vdd/4'
{% for node in nodes -%}
.param ns{{ loop.index }}=0
.nodeset v({{ node }})={ns{{ loop.index }}}
{% endfor -%}
.option klu
.control
save {% for node in nodes %}v({{ node }}) {% endfor %}
tran {{ tstep }} {{ stop_ns }}n 0 {{ tstep }}
* each stopped state is read by .op, held by .nodeset at its copy's last voltages of the transient. A
* bare .op of the clk-high state would sit on the latch's metastable point.
let last = length(time) - 1
{% for node in nodes -%}
let ns = v({{ node }})[last]
alterparam ns{{ loop.index }} = $&ns
{% endfor -%}
{% for copy in copies -%}
let d = v(outp{{ copy.k }})[last] - v(outn{{ copy.k }})[last]
set tran_d{{ copy.k }} = $&d
{% endfor -%}
alterparam ckop = 1
reset
op
let held = 1
{% for copy in copies -%}
let idd{{ copy.k }}_nA = abs(i(vdd{{ copy.k }}))*1e9
{% if copy.stop == "high" -%}
let d = v(outp{{ copy.k }}) - v(outn{{ copy.k }})
let kept = (abs(d) gt vhalf) & (d*$tran_d{{ copy.k }} gt 0) & (v(clk{{ copy.k }}) gt vhalf)
{% else -%}
let kept = (v(outp{{ copy.k }}) lt vquarter) & (v(outn{{ copy.k }}) lt vquarter) & (v(clk{{ copy.k }}) lt vquarter)
{% endif -%}
if kept eq 0
  echo standby: copy {{ copy.k }} left its stopped state (clk {{ copy.stop }}) in the .op
end
let held = held & kept
{% endfor -%}
print {% for copy in copies %}idd{{ copy.k }}_nA {% endfor %}
if held
  let each = vector({{ copies | length }})
{% for copy in copies %}  let each[{{ loop.index0 }}] = idd{{ copy.k }}_nA
{% endfor %}  let idd_nA = vecmax(each)
  print idd_nA
else
  echo standby: a stopped state was not held, so no idd_nA: this run is void
end
.endc
