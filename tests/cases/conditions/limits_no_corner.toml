# made-up limits with no corner
kind = "analog"
kit = "sky130"

[[spec]]
name = "delay"
figure = "delay.delay_ps"
max = 800.0
at = {vcm = [0.6, 0.9, 1.2]}

[[spec]]
name = "function_1v2"
figure = "lowvdd.errors"
max = 0
at = {vdd = 1.2, vcm = 0.6}

[[spec]]
name = "area"
figure = "dtdc.area_um2"
max = 800.0
