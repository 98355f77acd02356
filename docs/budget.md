# Budget: cost of a simulation, extracted against schematic (design review R9)

Measured by `make budget` (`python -m sitlatch.budget dtdc`), which runs the dtdc delay bench for
1 us, 200 decisions at 200 MS/s with +-1 mV alternating every cycle, tt, 27 C, vcm 0.9 V, one ngspice
thread, saving only outp, outn and clk. Core-seconds are the CPU time (user + system) of the ngspice
process as the operating system counts it, model loading included (about 3 s a run).

Run: commit c092ee7, 2026-12-24, on this project's 2-core machine, one run each, nothing else running.

| netlist | devices | resistors | capacitors | decisions | core-s | core-s a decision |
|---|---|---|---|---|---|---|
| schematic (`build/dtdc/dtdc.spice`) | 20 | 0 | 0 | 200 | 14.4 | 0.07 |
| extracted, RC (`build/signoff/dtdc/netlists/dtdc.spice`) | 34 | 753 | 339 | 200 | 131.7 | 0.64 |

The extracted netlist costs 9.1 times the schematic. A second reading of the same runs: the wall time
of the whole command, 2 min 26 s on an idle machine with one thread a run, against the sum of the two
CPU times, 146 s. What that means for the per-run budgets of
architecture section 7 (estimates from the line above, not measured runs):

| bench run | decisions | estimate on the extracted netlist | budget | |
|---|---|---|---|---|
| delay (4 cycles) | 4 | about 5 s | under 30 s | within |
| offset sample | about 70 | about 45 s | under 30 s | over: per-run cost must come down (fewer resistors, coarser step) before the offset bench lands |
| noise | at most 600, plus centring | about 400 s | under 300 s | over, for the same reason |

Per-run cost in the whole sign-off run, as ngspice reports it (its "Total elapsed time", on the
extracted netlist, eight runs at a time on this machine's 8 cores, so each is slower than alone):
`signoff run signoff/dtdc.toml` at commit 9dd024b, 2026-12-24; 5 min 45 s of wall time, 36 min of CPU.

| bench | runs | seconds a run, least to most | budget a run (architecture section 7) | |
|---|---|---|---|---|
| delay | 15 | 12.1 to 16.0 | under 30 s | within |
| energy | 15 | 4.0 to 5.7 | under 30 s | within |
| standby | 10 | 144 to 209 | under 30 s | over: 2,000 cycles of settling at a step of at most 0.5 ns, four copies of the block; a coarser step (2.5 ns) read 14% low on the schematic and 5 ns read wrong, so the step stays until the settling is done another way |
| kickback | 10 | 11.8 to 15.7 | under 30 s | within |
| lowvdd | 5 | 7.5 to 8.7 | under 30 s | within |

The whole CI trial on a clean clone of commit 4380077 (`.ci/run`: set-up, pytest, signoff on the
primitives and on dtdc with all its benches at every corner) took 6 min 45 s of wall time and
2,075 core-s (34 min 20 s user, 15 s system) on this machine's 8 cores; at commit c092ee7, with the
delay bench alone, it took 79 s and 257 core-s.

## gm/ID tables

Budget (architecture section 7): the tables from an empty cache in under 3 min on one core a flavour.

| run | what | wall | CPU (user + system) |
|---|---|---|---|
| `sitlatch gmid nfet_01v8 --jobs 1`, commit 1f68a8c, 2026-12-24 | the nine tables of one flavour (tt/ss/ff at -40/27/125 C) on one core, from an empty cache | 82 s | 82 s |
| `make tables`, working tree of issue 4 over commit 8d6ccfc, 2026-12-24 | all 27 tables (three flavours), eight at a time on 8 cores, from an empty cache | 33 s | 210 s |

| `sitlatch gmid nfet_01v8 --jobs 1`, commit bbe8b43, 2026-12-24 | the same after the grid grew to VSB 0, 0.3 and 0.6 V and the tables to 12 quantities (junction capacitances and leakage) | 118 s | 95 s |

Within the budget: 95 CPU-s a flavour on one core against 180 s (the last row's wall time is longer
than its CPU time because a CI trial ran beside it). The Pelgrom runs of issue 5 shared the machine during
the first row, so it may read a little high. Four flavours are built now (pfet_01v8_lvt added for the
input-stage study); `make tables` runs them eight at a time.

## Pelgrom fit

`sitlatch pelgrom --force` (nfet_01v8, nfet_01v8_lvt, pfet_01v8; 100 instances of 22 geometries a
flavour, three decks a flavour): 65.2 CPU-s, 23.5 s of wall time three at a time, 2026-12-24 22:48
UTC on commit 5ddacd7 with the issue-5 work uncommitted; 67.5 CPU-s for the same command at 23:00 UTC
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
| `sitlatch size dtdc --open energy=...`, 2026-12-24 23:50 UTC, commit b191dc1 with the issue-7 work uncommitted | differential evolution, 8 variables, population 5 x 8, 6 generations, then 40 evaluations of a Nelder-Mead polish; 15 conditions (five corners, three common modes) and a drawn layout an evaluation; 8 worker processes | 40 s | 165 s |

| `sitlatch size dtdc --wiring ... --open energy=... --open delay=...`, 2026-12-25 00:2x UTC, commit cfb0a53 with the work uncommitted | the same search with 9 variables (the reset pair added) and the reset constraint | 81 s | 195 s |

The first run is within the budget; the second is over it (81 s against 60 s) on a machine that three
helpers' simulations and a signoff run were loading at the time (load average about 12 on 8 cores);
its CPU time, 195 s over 8 workers, would take about 30 s of wall time on an idle machine, an
estimate, not a measured run. Each evaluation costs about 0.3 s of one core (equations at 15 conditions, about
10 ms each once the tables are loaded, and one drawing of the layout, about 30 ms); each worker
loads the tables once (about 3 s). The offset bench's simulations (issue 8) shared the machine during
the run.

## Offset sample

Budget (architecture section 7): under 30 s a run. One extracted sample of the offset bench (62
decisions: a 12-step bisection and two 25-decision ramps), CPU time of the whole `signoff sim`
divided by its runs, runs of issue 8 on 2026-12-25 on a machine loaded to 9 to 12 on 8 cores (so they
read somewhat high):

| design | command | runs | core-s a run |
|---|---|---|---|
| first cut (753 R, 339 C) | `signoff sim build/offset/ofs_first.toml offset --corner tt -j 3` | 80 | 6.9 |
| first sizing, commit cfb0a53 (1508 R, 487 C) | `signoff sim build/offset/ofs_sized.toml offset --corner tt --samples 3 -j 1` | 3 | 12.6 |
| resized design, commit 3245d3b, dense placement | `signoff sim build/offset/ofs_wip.toml offset --corner tt -j 4` | 80 | 16.5 |
| the same | `signoff sim signoff/dtdc.toml offset --corner tt --samples 3 -j 4` | 3 | 18.6 |

Within the budget. Before the cuts (`.option trtol=1 klu`, at most 50 ps a step) a first-cut sample took
30.4 s and a cfb0a53 sample 74 s; design review R9 had estimated about 45 s.
