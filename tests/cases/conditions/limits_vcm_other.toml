# made-up limits: the delay row at another common mode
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

[[spec]]
name = "delay"
figure = "delay.delay_ps"
max = 800.0
at = {vcm = [0.6, 0.9, 1.3]}

[[spec]]
name = "function_1v2"
figure = "lowvdd.errors"
max = 0
at = {vdd = 1.2, vcm = 0.6}

[[spec]]
name = "area"
figure = "dtdc.area_um2"
max = 800.0
