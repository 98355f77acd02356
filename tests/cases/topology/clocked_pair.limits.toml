# A made-up specification of the made-up block in clocked_pair.py, for tests/test_topology.py only:
# two corners the gm/ID tables cover, a delay row and the area.
kind = "analog"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.8
temp = 125

[[spec]]
name = "delay"
max = 200.0
at = {vcm = [1.0, 1.2]}
unit = "ps"

[[spec]]
name = "area"
max = 150.0
unit = "um2"
