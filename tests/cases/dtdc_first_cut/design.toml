# The dtdc first cut's design point (NMOS input), kept here as a test case after the sizer's complementary
# design replaced it in designs/dtdc/design.toml; copied unchanged from that file at commit b191dc1.
# Design point of the low-power double-tail dynamic comparator (dtdc).
# First cut, written from the hand calculation in designs/dtdc/README.md; the sizer
# (`sitlatch size dtdc`) replaces this file later. Widths are TOTAL widths in um
# (each finger is w/nf wide), lengths in um. Every net is named in circuit terms.

[block]
name = "dtdc"
ports = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
origin = "first cut by hand calculation (designs/dtdc/README.md, section 'First-cut sizes')"

# ---- preamp: clocked tail, input pair, NMOS switch pair, reset PMOS pair, control PMOS pair
[[device]]
name = "MT1"
role = "preamp tail, on while clk is high"
flavour = "nfet_01v8"
d = "tail"
g = "clk"
s = "vss"
b = "vss"
w = 8.0
l = 0.15
nf = 4

[[device]]
name = "M1"
role = "input device of inn; discharges fn"
flavour = "nfet_01v8_lvt"
d = "xn"
g = "inn"
s = "tail"
b = "vss"
w = 8.0
l = 0.5
nf = 4

[[device]]
name = "M2"
role = "input device of inp; discharges fp"
flavour = "nfet_01v8_lvt"
d = "xp"
g = "inp"
s = "tail"
b = "vss"
w = 8.0
l = 0.5
nf = 4

[[device]]
name = "MS1"
role = "switch above M1, opened by fp falling: cuts the path MC1-M1 once fp is low (review R1)"
flavour = "nfet_01v8"
d = "fn"
g = "fp"
s = "xn"
b = "vss"
w = 4.0
l = 0.15
nf = 2

[[device]]
name = "MS2"
role = "switch above M2, opened by fn falling: cuts the path MC2-M2 once fn is low (review R1)"
flavour = "nfet_01v8"
d = "fp"
g = "fn"
s = "xp"
b = "vss"
w = 4.0
l = 0.15
nf = 2

[[device]]
name = "MP1"
role = "reset of fn to vdd while clk is low"
flavour = "pfet_01v8"
d = "fn"
g = "clk"
s = "vdd"
b = "vdd"
w = 1.0
l = 0.25
nf = 1

[[device]]
name = "MP2"
role = "reset of fp to vdd while clk is low"
flavour = "pfet_01v8"
d = "fp"
g = "clk"
s = "vdd"
b = "vdd"
w = 1.0
l = 0.25
nf = 1

[[device]]
name = "MC1"
role = "control device: pulls fn back to vdd once fp falls"
flavour = "pfet_01v8"
d = "fn"
g = "fp"
s = "vdd"
b = "vdd"
w = 1.0
l = 0.25
nf = 1

[[device]]
name = "MC2"
role = "control device: pulls fp back to vdd once fn falls"
flavour = "pfet_01v8"
d = "fp"
g = "fn"
s = "vdd"
b = "vdd"
w = 1.0
l = 0.25
nf = 1

# ---- latch: clocked PMOS tail, added reset PMOS pair, cross-coupled inverters, NMOS reset pair
[[device]]
name = "MT2"
role = "latch tail, on while clk is high (gate clkb)"
flavour = "pfet_01v8"
d = "ltail"
g = "clkb"
s = "vdd"
b = "vdd"
w = 4.0
l = 0.25
nf = 2

[[device]]
name = "MRP1"
role = "added reset PMOS: lifts outn as fn falls"
flavour = "pfet_01v8"
d = "outn"
g = "fn"
s = "ltail"
b = "vdd"
w = 2.0
l = 0.25
nf = 1

[[device]]
name = "MRP2"
role = "added reset PMOS: lifts outp as fp falls"
flavour = "pfet_01v8"
d = "outp"
g = "fp"
s = "ltail"
b = "vdd"
w = 2.0
l = 0.25
nf = 1

[[device]]
name = "MLP1"
role = "latch PMOS of outn"
flavour = "pfet_01v8"
d = "outn"
g = "outp"
s = "ltail"
b = "vdd"
w = 2.0
l = 0.25
nf = 1

[[device]]
name = "MLP2"
role = "latch PMOS of outp"
flavour = "pfet_01v8"
d = "outp"
g = "outn"
s = "ltail"
b = "vdd"
w = 2.0
l = 0.25
nf = 1

[[device]]
name = "MLN1"
role = "latch NMOS of outn"
flavour = "nfet_01v8"
d = "outn"
g = "outp"
s = "vss"
b = "vss"
w = 1.0
l = 0.15
nf = 1

[[device]]
name = "MLN2"
role = "latch NMOS of outp"
flavour = "nfet_01v8"
d = "outp"
g = "outn"
s = "vss"
b = "vss"
w = 1.0
l = 0.15
nf = 1

[[device]]
name = "MRN1"
role = "NMOS reset of outn while fn is high"
flavour = "nfet_01v8"
d = "outn"
g = "fn"
s = "vss"
b = "vss"
w = 1.0
l = 0.15
nf = 1

[[device]]
name = "MRN2"
role = "NMOS reset of outp while fp is high"
flavour = "nfet_01v8"
d = "outp"
g = "fp"
s = "vss"
b = "vss"
w = 1.0
l = 0.15
nf = 1

# ---- clock inverter that makes clkb for the latch tail
[[device]]
name = "MIP"
role = "clock inverter PMOS"
flavour = "pfet_01v8"
d = "clkb"
g = "clk"
s = "vdd"
b = "vdd"
w = 2.0
l = 0.25
nf = 1

[[device]]
name = "MIN"
role = "clock inverter NMOS"
flavour = "nfet_01v8"
d = "clkb"
g = "clk"
s = "vss"
b = "vss"
w = 1.0
l = 0.15
nf = 1
