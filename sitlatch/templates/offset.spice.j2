** offset bench. One mismatch sample a run, noise-free:
** signoff sets the seed, and the sample holds across alterparam and reset.
** vd = v(inp) - v(inn), applied as vcm + vd/2 and vcm - vd/2 (Vinp, Vinn: vd0 + k dvd in cycle k + 1,
** k >= 0, changed while clk is low). A decision is the sign of v(outp) - v(outn) at the end of an
** evaluation phase, {{ '%g' % read_ns }} ns after clk rises: outp above outn reads 1, else 0.
** 1. Bisection over all that the bench can apply at this vcm, vd from -vd_max to +vd_max with
**    vd_max = 2 min(vcm, vdd - vcm) (both inputs within the rails): lo reads 0, hi reads 1, each step
**    one transient at vd = (lo + hi)/2 (alterparam, reset) of {{ bisect_cycles }} cycle{{ 's' if bisect_cycles > 1 }} from the DC reset state,
**    read at the end of {{ 'its' if bisect_cycles == 1 else 'the last' }} evaluation phase; until hi - lo < {{ '%g' % bisect_mV }} mV.
** 2. Two ramps around c = (lo + hi)/2, each one transient: up from c - {{ '%g' % ramp_mV }} mV to c + {{ '%g' % ramp_mV }} mV and down from
**    c + {{ '%g' % ramp_mV }} mV to c - {{ '%g' % ramp_mV }} mV in {{ '%g' % step_mV }} mV steps, one decision a cycle ({{ n }} decisions), after
**    one warm-up cycle at the ramp's first input.
** 3. Slides, for a comparator whose crossing in continuous clocking lies away from c (a large offset
**    with a memory of its last decision). A ramp whose decisions all read its far side (the crossing
**    lies before its first input) is run again with its first input moved back by {{ n - 1 }} steps ({{ '%g' % ((n - 1) * step_mV) }} mV).
**    One whose decisions all read its starting side (the crossing lies past its last input) is run
**    again with its first input moved forward by {{ n - 1 }} steps. At most {{ slides }} slides a ramp, which then reaches
**    c +- {{ '%g' % (ramp_mV + slides * (n - 1) * step_mV) }} mV. A ramp with mixed decisions is not slid, because a slide could carry it onto
**    one edge of an alternating stretch wider than the ramp, and that edge would read as the crossing.
**    A slid ramp whose decisions are mixed but do not run from its starting side to the other (an
**    alternating stretch across its end) is run again centred on its first change of decision; this
**    counts as a slide too.
** 4. Crossing of a ramp (its transition level, counted as in a code-density test), from its last run:
**    its first input + (n_before - 1/2) x its step, n_before the count of its decisions on the side
**    where it starts (0 for up, 1 for down). For a monotonic ramp it is the middle of the step where
**    the decision changes; where decisions alternate (a comparator that remembers its last decision)
**    it is the middle of the alternating stretch. The crossing lies inside the ramp's range only when
**    the ramp's first decision reads its starting side and its last the other: otherwise (all one way
**    after the last slide, or an alternating stretch that runs past an end) no vos_mV is printed, and
**    the run is void.
**    vos_mV = 1000 x the mean of the up and down crossings: positive when inp must exceed inn.
** Time step: at most {{ tmax[:-1] }} ps, ngspice's error control tightened (trtol 1 for its default 7): within
** 0.04 mV of 2 ps steps on the extracted first cut (sitlatch.xschem, OFFSET_TMAX). The KLU solver:
** the same decisions as ngspice's default (Sparse 1.3) in a third of the time on an extracted netlist.
** Also printed, once a run: bisect_mV (c), up_mV and down_mV (the crossings), flips_up and
** flips_down (changes of decision along each ramp's last run: 1 when it is monotonic, {{ n - 1 }} when every
** decision alternates), slides_up and slides_down (the slides each ramp took), decisions (every
** decision simulated, {{ n }} a ramp run).
.param vdd=1.8 vcm=0.9
.param vd0=0 dvd=0
.csparam vd_max='2*min(vcm, vdd-vcm)'
.option noinit trtol=1 klu
Bdec dec 0 V = v(outp)-v(outn)
.control
save v(dec)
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
* the {{ ramp }} ramp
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
if up_ok & down_ok
  let vos_mV = (up_mV + down_mV)/2
  print up_mV down_mV
  print vos_mV
else
  echo offset: a ramp does not run from its starting side to the other, so no vos_mV: this run is void
end
.endc
