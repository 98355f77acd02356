# A made-up, impossible specification for tests/test_size.py: the locked dtdc limits with the delay row's
# limit set to 10 ps, which no comparator here reaches. Written by hand for the test; not a specification.
# Specification of the low-power double-tail dynamic comparator (dtdc):
# the sign-off corners and every row of its specification table.
# Conditions of every row: 1.8 V supply, 200 MS/s clock, input common mode
# 0.6 V to 1.2 V, 20 fF on each output. Figures are in the unit that their
# name ends with. A stretch row is measured and printed and gates nothing.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mV"
max = 5.0
samples = 40
statistic = "sigma"
at = {vcm = [0.6, 1.2]}
unit = "mV"
about = "input-referred offset sigma; each sample's offset from slow input ramps with clocked decisions"

[[spec]]
name = "offset_3sigma"
figure = "offset.vos_mV"
min = -15.0
max = 15.0
samples = 40
statistic = "3sigma"
at = {vcm = [0.6, 1.2]}
unit = "mV"
about = "mean offset plus and minus three sigma; holds the systematic part of the offset, which the sigma row alone cannot"

[[spec]]
name = "noise"
figure = "noise.vn_uV"
max = 1000.0
at = {vcm = [0.6, 1.2]}
unit = "uV"
about = "input-referred noise sigma, from clocked decisions with trnoise sources sized from .noise"

[[spec]]
name = "noise_static_check"
figure = "noise.static_ratio"
min = 0.85
max = 1.15
at = {vcm = [0.6, 1.2]}
about = "rms noise of the trnoise sources in a transient of the static case over the rms that .noise gives for the same case"

[[spec]]
name = "delay"
figure = "delay.delay_ps"
max = 10.0
at = {vcm = [0.6, 0.9, 1.2]}
unit = "ps"
about = "decision delay at 1 mV overdrive, clock edge to output crossing half supply, worse polarity"

[[spec]]
name = "energy"
figure = "energy.energy_fJ"
max = 250.0
at = {vcm = [0.6, 0.9, 1.2]}
unit = "fJ"
about = "supply energy per comparison at 200 MS/s, 1 mV overdrive of alternating sign"

[[spec]]
name = "standby_current"
figure = "standby.idd_nA"
max = 100.0
at = {vcm = [0.6, 1.2]}
unit = "nA"
about = "supply current with the clock stopped, the worse of clock held low and clock held high"

[[spec]]
name = "area"
figure = "dtdc.area_um2"
max = 800.0
unit = "um2"
about = "layout area of the whole comparator"

[[spec]]
name = "kickback"
figure = "kickback.kick_mV"
max = 5.0
at = {vcm = [0.6, 1.2]}
stretch = true
unit = "mV"
about = "peak disturbance at the input pins, each driven through a 10 kohm source"

[[spec]]
name = "function_1v2"
figure = "lowvdd.errors"
max = 0
at = {vdd = 1.2, vcm = 0.6}
stretch = true
about = "wrong decisions out of the bench's fixed count at 10 mV overdrive of both signs, 200 MS/s, 1.2 V supply"
