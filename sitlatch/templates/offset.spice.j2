** offset bench
** one mismatch sample a run, noise-free, held across alterparam and reset
** vd = v(inp) - v(inn) is applied as vcm + vd/2 and vcm - vd/2, vd0 + k dvd in cycle k + 1
** a decision reads 1 when outp is above outn {{ '%g' % read_ns }} ns after clk rises
.param vdd={{ '%g' % vdd }} vcm={{ '%g' % vcm }}
.param vd0=0 dvd=0
.csparam vd_max='2*min(vcm, vdd-vcm)'
** trtol 1 for the default 7, so that a {{ tmax[:-1] }} ps largest step reads the crossing as 2 ps steps do
.option noinit trtol=1 klu
Bdec dec 0 V = v(outp)-v(outn)
.control
save v(dec)
* bisection over the whole range, one step a transient of {{ bisect_cycles }} cycle{{ 's' if bisect_cycles > 1 }} from the reset state
let lo = -vd_max
let hi = vd_max
let decisions = 0
alterparam dvd = 0
while hi - lo ge {{ '%g' % bisect_mV }}m
  let mid = (lo + hi)/2
  alterparam vd0 = $&mid
  reset
  tran {{ tstep }} {{ bisect_stop_ns }}n 0 {{ tmax }}
  meas tran d find v(dec) at={{ bisect_read_ns }}n
  if d gt 0
    setplot const
    let hi = mid
  else
    setplot const
    let lo = mid
  end
  destroy all
  let decisions = decisions + 1
end
let c = (lo + hi)/2
let bisect_mV = 1000*c
print bisect_mV
{% for ramp, sign, first in (('up', -1, 0), ('down', 1, 1)) %}
* the {{ ramp }} ramp, {{ n }} decisions of {{ '%g' % step_mV }} mV after a warm-up cycle
let start = c {{ '-' if sign < 0 else '+' }} {{ '%g' % ramp_mV }}m
let step = {{ '' if sign < 0 else '-' }}{{ '%g' % step_mV }}m
let slides_{{ ramp }} = 0
let again = 1
while again
  alterparam vd0 = $&start
  alterparam dvd = $&step
  reset
  tran {{ tstep }} {{ ramp_stop_ns }}n 0 {{ tmax }}
  let k = 0
  let dk = 0*vector({{ n }})
  repeat {{ n }}
    let tk = (k + 1)*{{ '%g' % period_ns }}n + {{ '%g' % read_ns }}n
    meas tran d find v(dec) at=$&tk
    let dk[k] = d gt 0
    let k = k + 1
  end
  let before = {{ '%d - mean(dk)*%d' % (n, n) if first == 0 else 'mean(dk)*%d' % n }}
  let flips = mean(abs(dk[1,{{ n - 1 }}] - dk[0,{{ n - 2 }}]))*{{ n - 1 }}
  let ok = (dk[0] eq {{ first }}) & (dk[{{ n - 1 }}] eq {{ 1 - first }})
* the crossing is the middle of the step that changes, or of an alternating stretch
  let x = start + (before - 0.5)*step
  let change = 0
  let j = {{ n - 1 }}
  repeat {{ n - 1 }}
    if dk[j] ne dk[0]
      let change = j
    end
    let j = j - 1
  end
  echo {{ ramp }} ramp from $&start V by $&step V: decisions (1: outp above outn): $&dk
  set change_{{ ramp }} = $&change
  set before_{{ ramp }} = $&before
  set ok_{{ ramp }} = $&ok
  set x_{{ ramp }} = $&x
  set flips_{{ ramp }} = $&flips
  setplot const
  destroy all
  let before = $before_{{ ramp }}
  let {{ ramp }}_ok = $ok_{{ ramp }}
  let {{ ramp }}_mV = 1000*($x_{{ ramp }})
  let flips_{{ ramp }} = $flips_{{ ramp }}
  let decisions = decisions + {{ n }}
* a ramp that reads all one way slides by {{ n - 1 }} steps toward its crossing. A ramp with mixed
* decisions is not slid, because a slide could carry it onto one edge of an alternating stretch wider
* than the ramp. A slid ramp whose decisions do not run from its starting side to the other is
* centred on its first change of decision.
  let again = 0
  if slides_{{ ramp }} lt {{ slides }}
    if before eq {{ n }}
      let start = start + {{ n - 1 }}*step
      let slides_{{ ramp }} = slides_{{ ramp }} + 1
      let again = 1
    end
    if before eq 0
      let start = start - {{ n - 1 }}*step
      let slides_{{ ramp }} = slides_{{ ramp }} + 1
      let again = 1
    end
    if (slides_{{ ramp }} gt 0) & (before gt 0) & (before lt {{ n }}) & ({{ ramp }}_ok eq 0)
      let start = start + ($change_{{ ramp }} - {{ (n - 1) // 2 }})*step
      let slides_{{ ramp }} = slides_{{ ramp }} + 1
      let again = 1
    end
  end
end
{%- endfor %}
print decisions flips_up flips_down slides_up slides_down
* vos_mV is positive when inp must exceed inn
if up_ok & down_ok
  let vos_mV = (up_mV + down_mV)/2
  print up_mV down_mV
  print vos_mV
else
  echo offset: a ramp does not run from its starting side to the other, so no vos_mV: this run is void
end
.endc
