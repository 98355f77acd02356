# Simulation budget

Every budget of the plan is per run and in core-seconds: the CPU time (user and system) of the
ngspice process as the operating system counts it, model loading included (about 3 s a run). A run's
cost is cut, never the count of runs, corners, common modes or samples.

## The dtdc sign-off run

One `signoff run signoff/dtdc.toml` makes 145 bench runs on the extracted netlist (delay 15, energy
15, standby 10, kickback 10, lowvdd 5, noise 10, offset 80), then the planted faults, of which w_halved runs
the 80 offset samples again on its copy. Each bench run below was run again alone from the deck
and netlist that signoff wrote (two at a time on this machine's 8 cores, 2026-12-25 between 07:00
and 07:05 UTC, design of commit b3877e3 with the work on the budget uncommitted), and timed by
`/usr/bin/time`.

| bench | runs | budget a run | core-s at tt | slowest found | before the cut |
|---|---|---|---|---|---|
| delay | 15 | 30 s | 9.9 (vcm 0.9) | 11.1 (ss_hot vcm 1.2) | 56 to 132 |
| energy | 15 | 30 s | 8.5 (vcm 0.9) | 8.5 | 29 to 49 |
| standby | 10 | 30 s | 13.6 (vcm 0.6) | 16.6 (ff_hot vcm 1.2) | 1,238 to 1,621 |
| kickback | 10 | 30 s | 9.2 (vcm 0.6) | 10.6 (ss_cold vcm 1.2) | 88 to 102 |
| lowvdd | 5 | 30 s | 12.1 | 12.7 (ff_cold) | 50 to 58 |
| offset | 80 | 30 s | 26.5 (vcm 0.6, sample 1) | 30.7 (vcm 1.2, sample 1) | 17 to 19 on the dense placement |
| noise | 10 | 300 s | 218 (vcm 1.2) | 218 (ss_cold vcm 1.2) | 375 (tt vcm 1.2) |

The noise row is from `signoff sim signoff/dtdc.toml noise` on layout v3's extraction (commit f681916,
2026-12-25 about 16:50 UTC, the bench's own `cpu_s`, two runs at a time beside two helpers). Its
"before the cut" is the same bench with 360 decisions and a 25 ps step in its static transient. What
set its cost: the noise source's points, 50 ps apart, were a V source's pwl, and ngspice takes a
breakpoint at every point and a few short steps after it. The same points in a B source's
`pwl(time, ...)` gave the same 60 decisions of a test run, one for one, in 38 core-s against 93, and
the static transient's output within 0.3% rms in 19 core-s against 90. The static transient now steps
at the points' spacing (its ratio 1.0399 against 1.0422 with half that step), and the decisions are
264 (6 levels of 8, then 12 of 18) instead of 360, which puts the sigma's standard error near 10%.

"Before the cut" is ngspice's own elapsed time a run in the signoff runs of the same design, eight
or more runs at a time (a CI trial on a clean clone of b3877e3 for delay and standby, `signoff sim
signoff/dtdc.toml energy kickback lowvdd -j 4` on the same tree for the rest), so it reads somewhat
high against a run alone.

What set the cost, and what was done:

- Standby settled each stopped state by 2,000 cycles of transient at a step of at most 0.5 ns. It now
  decides in two cycles, stops the clock, and reads each state by one `.op` held by `.nodeset` at that
  copy's final voltages. Compared once on the extraction at ff_hot vcm 1.2 V: the 2,000-cycle bench
  read 2.937 nA with clk low and 1.763 nA with clk high (1,269 core-s), the new one 2.883 and 1.763 nA.
  The 1.9% of the clk-low state is what remained of the tail node's charging after 10 us, which the
  old bench's own hand check had named.
- Delay had no step limit of its own, so ngspice stepped at its 2 ps print step over 20 ns (10,071
  points). It now steps at most 5 ps with the KLU solver. 1 ps steps read the same delay within
  0.1 ps at tt vcm 0.9 V and ss_cold vcm 0.6 V; so do the 2 ps steps of before.
- Energy, kickback and lowvdd use the KLU solver, which read the same figures to every printed digit
  (energy 1408.79 fJ, lowvdd 8 errors at tt); kickback steps at most 5 ps (298.230 against 298.249 mV
  with 2 ps steps at tt vcm 0.6 V).
- The offset sample is at its budget on layout v2's extraction (2,017 resistors): 52 clocked cycles
  of ramps at a step of at most 50 ps, which its accuracy needs (within 0.04 mV of 2 ps steps). The
  compact layout, with fewer resistors, is the lever; the step stays.

signoff gives each of the five planted faults an even share of its `-j`, and only w_halved
simulates. With the default `-j` (the machine's cores) its 80 samples ran on one core, about 45 min
in the run that first planted it (the spec check before it took 555 s of wall time on 8 cores).
`make signoff` therefore passes `-j` as the cores times the faults, so that w_halved has every core.

## CI

`.ci/run` on a clean clone of commit 76647e1 (this machine's 8 cores, 2026-12-25 07:33 to 08:04 UTC,
two other simulations of at most two cores each running beside it), timed by `/usr/bin/time`:

| what | wall | CPU |
|---|---|---|
| the whole `.ci/run` | 31 min 16 s | 9,573 s (159.6 CPU-min) |
| pytest (797 tests) | 6 min 48 s | |
| `signoff run signoff/dtdc.toml` (`make signoff` prints its time) | 1,259 s | 8,271 s |
| of which the spec check / the faults | 655 s / 603 s | |

Later trials of the same run on clean clones, each on a machine of 8 cores, 2026-12-25 unless its row
says otherwise:

| commit | the whole `.ci/run`, wall | CPU | signoff dtdc, wall | signoff dtdc, core-s | beside it |
|---|---|---|---|---|---|
| 7e5a5fb | 39 min 12 s | 10,942 s (182 CPU-min) | 1,748 s | 9,663 | two other runs for most of it |
| f697e7f | 33 min 3 s | 10,585 s (176 CPU-min) | 1,183 s | 9,097 | the end of the 7e5a5fb trial for ten minutes |
| 80b79ab | 31 min 47 s | 10,884 s (181 CPU-min) | 1,253 s | 9,618 | nothing |
| 38c21ac | 51 min 59 s | 11,973 s (200 CPU-min) | 2,059 s | 10,257 | a layout helper's runs of up to 4 cores throughout |
| 5e1dbbb | 29 min 48 s | 9,756 s (163 CPU-min) | 1,105 s | 8,412 | nothing |
| 264c074 | 35 min 14 s | 12,372 s (206 CPU-min) | 1,402 s | 10,884 | nothing |
| 88efcd5 | 35 min 18 s | 12,150 s (202.5 CPU-min) | 1,360 s | 10,555 | nothing |
| 84e5a29 | 37 min 49 s | 13,250 s (221 CPU-min) | 1,497 s | 11,658 | nothing |
| c913fec | 27 min 43 s | 8,482 s (141 CPU-min) | 904 s | 7,024 | nothing; another machine of 8 cores (AMD EPYC), 2026-12-26 |

From 264c074 on the dtdc sign-off run holds the ten noise runs (about 2,200 core-s) and the tables are
format 4 (each about 1.4 times the old sweep); pytest took 8 min 2 s for 1,091 tests (5 listed misses)
on 264c074 and 8 min 41 s for 1,096 on 84e5a29. The dtdc sign-off run is 17 to 30% over its 9,000
core-s in these three trials (10,555 to 11,658), by the noise runs, and CI as a whole is 202.5 to 221
CPU-min, which is about 101 to 110 min on a machine of 2 cores, past CI's 60 min there.
c913fec changes only documents against 84e5a29, and its trial ran on another machine; the cause of
its lower figures (141 against 221 CPU-min, the dtdc sign-off run 7,024 against 11,658 core-s, while
pytest took 8 min 41 s in both) was not traced. At 141 CPU-min CI would take about 71 min on 2 cores,
still past CI's 60 min.

With layout v3 (run E of the dtdc manual, `make signoff CORES=7` on a clean clone of 6cda336,
2026-12-25 13:22 to 13:46 UTC, with one helper's runs of at most one core beside it) the dtdc sign-off
run took 1,248 s of wall time and 8,396 core-s, its spec check 545 s and its faults 702 s.

The dtdc sign-off run was within its 9,000 core-s in the 76647e1 trial and with layout v3; the later three read
9,097 to 9,663 core-s, 1 to 7% over, the last of them on an otherwise idle machine. The cause was not
measured (more tests and the energy study's files do not enter the sign-off run; `-j` of 40 on 8
cores, with its process switching, is the likely one). CI as a whole fell from 219 to 160 to 181
CPU-min, which is about 90 min on a machine of 2 cores, past CI's 60 min there. The offset samples (160 runs
with w_halved's, at 26 to 31 core-s a run) are the largest part, and their per-run cost is set by layout
v2's resistors (see the offset row above), so the compact layout is the next cut.

## A transient, extracted against schematic

`make budget` (`python -m sitlatch.budget dtdc`) runs the delay bench for 1 us, 200 decisions with
+-1 mV alternating every cycle, tt, vcm 0.9 V, saving only outp, outn and clk. On the first cut
(commit c092ee7, this project's 2-core machine, one run each, nothing else running):

| netlist | devices | resistors | capacitors | core-s | core-s a decision |
|---|---|---|---|---|---|
| schematic | 20 | 0 | 0 | 14.4 | 0.07 |
| extracted, RC | 34 | 753 | 339 | 131.7 | 0.64 |

## gm/ID tables

Budget (architecture section 7): the tables from an empty cache in under 3 min on one core a flavour.

| run | what | wall | CPU (user + system) |
|---|---|---|---|
| `sitlatch gmid nfet_01v8 --jobs 1`, commit 1f68a8c, 2026-12-24 | the nine tables of one flavour (tt/ss/ff at -40/27/125 C) on one core, from an empty cache | 82 s | 82 s |
| `make tables`, working tree over commit 8d6ccfc, 2026-12-24 | all 27 tables (three flavours), eight at a time on 8 cores, from an empty cache | 33 s | 210 s |

| `sitlatch gmid nfet_01v8 --jobs 1`, commit bbe8b43, 2026-12-24 | the same after the grid grew to VSB 0, 0.3 and 0.6 V and the tables to 12 quantities (junction capacitances and leakage) | 118 s | 95 s |

Within the budget: 95 CPU-s a flavour on one core against 180 s (the last row's wall time is longer
than its CPU time because a CI trial ran beside it). Pelgrom runs shared the machine during
the first row, so it may read a little high. Four flavours are built now (pfet_01v8_lvt added for the
input-stage study); `make tables` runs them eight at a time.

### Format 4: the netlists' devices and the noise densities

Since format 4 each instance of a table deck is the line that xschem writes for the kit's symbol
(`kit.mos_line`, with nrd, nrs and the diffusion areas and perimeters), and each table holds three
more quantities, the drain-current noise density with every terminal held: white (`sid_th`) and
flicker at 1 kHz and 1 MHz (`sid_fl_1khz`, `sid_fl_1mhz`), in A^2/Hz. `tests/test_gmid_netlist.py`
holds a table point of every flavour against an `.op` of the same device, written by the schematic
writer and netlisted by xschem: W 2 um at the flavour's least L (0.15 um, or 0.35 um for
pfet_01v8_lvt) and at 1 um, at VGS 0.9 V, VDS 0.9 V, VSB 0 and at VGS 0.6 V, VDS 0.3 V, VSB 0.3 V.
The test's band is 0.5%, and id, gm and gds agree within 1e-5. Format 3 read id up to 3.9% high
at the least L (nfet_01v8_lvt 3.9%, nfet_01v8 2.9%, pfet_01v8_lvt 2.8%, pfet_01v8 2.7%) and 0.02 to
0.8% high at 1 um.

The densities come from ngspice's `.noise`, the drain current read through a 1 ohm
transresistance and each instance's own generators taken from the per-device output. The devices'
operating-point outputs in ngspice 45 hold no noise quantity, so the other way, from the model's own
outputs, was not available to measure. A `.noise` costs several points of the DC sweep, most of it
in writing out the plot of about 500 vectors that each run makes, so it runs at every tenth VGS (0.1 V
steps, 19 of the 181 points of a curve, 570 runs a table). The densities between are interpolated in
VGS, the logarithm of each density over gm by a monotone cubic. Against a `.noise` at every VGS on a
small grid (nfet_01v8 and pfet_01v8 at tt, 27 C, W 1 and 5 um, L 0.15, 1 and 2 um, VDS 0.05 and
0.9 V, VSB 0 and 0.6 V), the interpolated white density is within 3.0% (nfet_01v8) and 4.3%
(pfet_01v8), and flicker within 3.8% and 1.9%, wherever the device carries more than 1 nA. Below
1 nA the white density can be off by a factor of two. A `.noise` at every 50 mV of VGS took 62 core-s
a table against 16 for the format 3 deck (one run each, 2026-12-25), which is over the budget below.

Cost against format 3: `gmid.build("nfet_01v8", "tt", 27)` from an empty folder with each format's
code, five runs of each in turn (one ngspice process a run, so one core each), 2026-12-25, CPU time of
the whole process:

| run | format 3, median | format 4, median | ratio 4/3, median | ratio, least to most |
|---|---|---|---|---|
| first, 16:58 to 17:03 UTC (a pytest run on one more core) | 19.7 s | 29.7 s | 1.40 | 1.03 to 1.65 |
| second, 17:05 to 17:10 UTC | 21.6 s | 30.8 s | 1.41 | 1.14 to 1.74 |

The budget of this change is 1.5 times format 3, which the medians hold. The machine was shared with
other simulations (load 1 rising to 22 on 8 cores), which the spread of the ratios shows. At 1.41 times
the 95 CPU-s a flavour of the row above, a flavour's nine tables take about 134 CPU-s, within the
architecture's 3 min; on this loaded machine the second run's medians make 194 s (format 3) and 277 s (format 4)
a flavour, so the 3 min were not measured to hold today.

By hand, at one point of the committed small table (`tests/cases/gmid/`, nfet_01v8, W 2 L 0.5 um,
VGS 1.0 V, a `.noise` point, VDS 0.9 V, VSB 0.3 V): gm is 275.4 uS and sid_th 8.156e-24 A^2/Hz. A pair
of these devices reads 2 sid_th / gm^2 = 2.151e-16 V^2/Hz at its input. With kT = 4.144e-21 J (27 C)
and the fixed gamma of 1.7 that the dtdc's noise equation used before, 8kT gamma / gm = 8 x 4.144e-21 x
1.7 / 275.4e-6 = 2.046e-16 V^2/Hz. The stored density is therefore 4kT gm times 8.156e-24 / (4 x
4.144e-21 x 275.4e-6) = 1.79 (`tests/test_gmid.py` holds these figures).

## Pelgrom fit

`sitlatch pelgrom --force` (nfet_01v8, nfet_01v8_lvt, pfet_01v8; 100 instances of 22 geometries a
flavour, three decks a flavour): 65.2 CPU-s, 23.5 s of wall time three at a time, 2026-12-24 22:48
UTC on commit 5ddacd7 with the work uncommitted; 67.5 CPU-s for the same command at 23:00 UTC
on commit bbe8b43. pfet_01v8_lvt alone (18 geometries): 17.8 CPU-s. No budget is set for it in
architecture section 7; it is cached in `build/pelgrom/` like the tables.

Benchmark of the batched deck (`python -m sitlatch.gmid_bench --jobs 4`, commit 1f68a8c,
2026-12-24 22:32 UTC, nfet_01v8 tt 27 C, the full grid: 4 W x 9 L x 2 VSB x 10 VDS x 181 VGS),
both ways side by side in one run; CPU time of the ngspice children as the operating system
counts it:

| way | decks | core-s | wall |
|---|---|---|---|
| every W and L an instance of one deck under shared sources | 1 | 9.3 | 9.8 s |
| one deck per (W, L) | 36 | 178.3 | 47.3 s (4 at a time) |

One deck per (W, L) costs 19.1 times the batched deck's CPU time: each of its 36 decks loads the
models again (about 3 s of the 5 s each takes). The two ways' values agree to 4e-9 of the largest
|id|. An earlier run of the same command on the uncommitted working tree (2026-12-24 22:28 UTC) read
7.1 against 172.9 core-s, a ratio of 24.2; both runs shared the machine with other simulations.

## Sizer

Budget (architecture section 7): `sitlatch size dtdc` with cached tables in under 60 s.

| run | what | wall | CPU (user + system) |
|---|---|---|---|
| `sitlatch size dtdc --open energy=...`, 2026-12-24 23:50 UTC, commit b191dc1 with the work uncommitted | differential evolution, 8 variables, population 5 x 8, 6 generations, then 40 evaluations of a Nelder-Mead polish; 15 conditions (five corners, three common modes) and a drawn layout an evaluation; 8 worker processes | 40 s | 165 s |

| `sitlatch size dtdc --wiring ... --open energy=... --open delay=...`, 2026-12-25 00:2x UTC, commit cfb0a53 with the work uncommitted | the same search with 9 variables (the reset pair added) and the reset constraint | 81 s | 195 s |

The first run is within the budget; the second is over it (81 s against 60 s) on a machine that three
helpers' simulations and a signoff run were loading at the time (load average about 12 on 8 cores);
its CPU time, 195 s over 8 workers, would take about 30 s of wall time on an idle machine, an
estimate, not a measured run. Each evaluation costs about 0.3 s of one core (equations at 15 conditions, about
10 ms each once the tables are loaded, and one drawing of the layout, about 30 ms); each worker
loads the tables once (about 3 s). The offset bench's simulations shared the machine during
the run.

## Offset sample

Budget (architecture section 7): under 30 s a run. One extracted sample of the offset bench (62
decisions: a 12-step bisection and two 25-decision ramps), CPU time of the whole `signoff sim`
divided by its runs, runs on 2026-12-25 on a machine loaded to 9 to 12 on 8 cores (so they
read somewhat high):

| design | command | runs | core-s a run |
|---|---|---|---|
| first cut (753 R, 339 C) | `signoff sim build/offset/ofs_first.toml offset --corner tt -j 3` | 80 | 6.9 |
| first sizing, commit cfb0a53 (1508 R, 487 C) | `signoff sim build/offset/ofs_sized.toml offset --corner tt --samples 3 -j 1` | 3 | 12.6 |
| resized design, commit 3245d3b, dense placement | `signoff sim build/offset/ofs_wip.toml offset --corner tt -j 4` | 80 | 16.5 |
| the same | `signoff sim signoff/dtdc.toml offset --corner tt --samples 3 -j 4` | 3 | 18.6 |

Within the budget. Before the cuts (`.option trtol=1 klu`, at most 50 ps a step) a first-cut sample took
30.4 s and a cfb0a53 sample 74 s; design review R9 had estimated about 45 s.
