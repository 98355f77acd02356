# sitlatch

A Python tool that sizes clocked and continuous-time comparators on SKY130 (sky130A), and proves
itself on blocks that it sizes, draws and signs off. The first block is the low-power double-tail
dynamic comparator (`designs/dtdc/`), with a complementary input: sized by `sitlatch size dtdc`,
written as xschem schematic, symbol and testbenches, drawn on the project's own primitives, clean in
DRC and LVS, and measured after RC extraction at the five corners of its specification, with its
offset over 40 mismatch samples at each common mode at tt. What is not met yet is listed in
`signoff/pending`, and the figures are in `designs/dtdc/README.md`.

## Set-up and use

On a fresh machine, from a clone:

    make        # set up (venv and Python packages) and build every view, netlist and layout from source
    make test   # pytest, signoff on the primitives and on every block, then print signoff/pending

`make test` fails when pytest fails (no tests collected counts as a failure) or when a signoff run's
last line is `SIGNOFF FAIL` or `SIGNOFF ERROR`. CI (`.ci/run`) runs `make test` with an empty HOME.

`make` also builds the gm/ID tables (`sitlatch gmid`: nfet_01v8, pfet_01v8, nfet_01v8_lvt and
pfet_01v8_lvt at tt, ss and ff and -40, 27 and 125 C, each device as the netlists write it, with its
drain-current noise densities) into `build/tables/`, and the Pelgrom fit
(`sitlatch pelgrom`: nfet_01v8, nfet_01v8_lvt and pfet_01v8 at tt_mm) into `build/pelgrom/`; a table
or fit made for another kit version, grid or plan is rebuilt. `python -m sitlatch.gmid_bench` (a benchmark, not a test) sweeps one table's grid both
as one batched deck and as one deck per (W, L) and prints the two CPU times (`doc/budget.md`). Other targets: `make size` resizes the dtdc into `designs/dtdc/design.toml`; `make schematics` rewrites the committed xschem views from `design.toml`;
`make budget` times one 1 us transient, extracted against schematic (`doc/budget.md`).

## Sign-off

The project needs the `signoff` command (on PATH; `signoff help` describes it). It is the project's
sign-off: it runs the kit's DRC (KLayout and Magic), LVS (Magic and netgen), RC extraction, the
project's benches at every corner of `signoff/dtdc.limits.toml`, and the planted faults. **Only a
last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`; it is not a sign-off. The lock (`signoff/dtdc.limits.toml`) is a copy of the
project's locked specification, taken unchanged.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off (DRC, LVS, extraction, benches, faults) |
| xschem | schematics, symbols, testbenches; netlisting |
| ngspice 45 | every simulation (`sitlatch/ngspice.py`), with the kit's `combined/sky130.lib.spice` |
| magic, netgen | extraction and LVS, run by signoff |
| klayout (Python module `klayout.db`) | drawing the layouts; the kit's KLayout DRC, run by signoff |
| Python 3.11 | numpy, scipy, pandas, jinja2, spicelib, klayout, pytest (`pyproject.toml`) |

spicelib is used to read ngspice's raw files. The process kit is sky130A under `$PDK_ROOT`.

## Layout of the repository

| path | what |
|---|---|
| `sitlatch/` | the tool: `kit.py` (sky130A facts), `ngspice.py` (the one runner), `design.py` (design points), `xschem.py` and `templates/` (views and benches), `layout/devices.py` (MOS, taps, guard rings, via stacks), `layout/prims.py` (primitive test cells), `layout/blocks.py` (block layouts), `gmid.py` (gm/ID tables and their lookup), `pelgrom.py` (Pelgrom coefficients from a fixed-seed mismatch run; `doc/models.md`), `conditions.py` (each block's conditions table, `designs/dtdc/conditions.toml`), `topologies/__init__.py` (the topology type that the sizer and the layout generator take), `topologies/dtdc.py` (the dtdc's devices, sizing variables, placement rows and equations), `energy.py` (`sitlatch energy dtdc`, the energy by device), `wiring.py` (a netlist copy with the wiring budget), `topologies/study.py` and `topologies/candidates.py` (the input-stage study), `size.py` (the sizer, `sitlatch size dtdc`), `layout/place.py` (the input pairs' ABBA groups), `layoutcheck.py` (`sitlatch check-layout dtdc`, the layout's own structure check), `offset_mc.py` (the offset Monte Carlo reference), `benches/noise.py` (the noise bench of the signoff run), `benches/noise_devices.py` (a noise source at every device, the check of the noise bench, outside the signoff run), `budget.py` (simulation cost), `netcap.py` (capacitance per net and pair balance of an extracted netlist, and `--budget`, each net against the wiring budget), `benches/sysoffset.py` (the systematic offset of a netlist by a noise-free bisection), `cli.py` |
| `designs/dtdc/` | the comparator: design point, hand calculation, generated xschem views, results |
| `signoff/` | signoff configurations, the locked limits, `pending` |
| `tests/` | pytest; `tests/cases/` inputs the project writes; `tests/faults/` planted faults |
| `postrun/` | post-run tests, run by `make test` after signoff: the offset Monte Carlo reference against the fresh run |
| `doc/design_review.rst` | the review table: every finding of the design review with its severity, state, fix and the test or run that covers it |
| `doc/budget.md` | simulation cost: each bench's core-seconds a run, the whole sign-off run and CI |
| `doc/models.md` | device models: the Pelgrom mismatch coefficients of each flavour and the checks of their fit |
