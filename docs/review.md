# Review table

One row for each finding of the design review of the plan (R1-R13), with what shows it fixed in
the project, or the issue that is to fix it. "Shown" names a test or a run that was made; "to
fix" names the issue that carries it, and nothing has been shown for it yet.

| id | finding (short) | state | what shows it, or where it is to be fixed |
|---|---|---|---|
| R1 | static current through the control PMOS pair while clk is high | shown | the NMOS switch pair MS1/MS2 is in `designs/dtdc/design.toml`, the schematic and the layout (signoff lvs, 20 devices and 7 ports). The standby bench's clock-high states draw at most 1.63 nA, at ff_hot (`signoff run` at commit 9dd024b), where the reviewer's path would draw tens of uA |
| R2 | standby `.op` sits on the latch's metastable point | shown | the standby bench (`designs/dtdc/xschem/benches/standby.sch`) reaches the four stopped states by a transient: two decisions at +1 mV or -1 mV, clk stopped low or high, 2,000 cycles of settling, the current averaged over the last; the largest of the four is printed. Its measure is tested on made-up currents (`tests/test_bench_measures.py`, the largest in each of the four places, 100.5 nA just past the limit, a missing supply failing) |
| R3 | clock energy from ideal sources nets to about zero | shown | the energy bench charges clk from a kit-device inverter on its own metered supply (Vclk) and subtracts an identical unloaded inverter's supply (Vref); its clock term, 164.8 fJ at tt vcm 0.9 V (`signoff run` at commit 9dd024b), was checked against C_clk*VDD^2 = 122 fJ from the extracted wiring and the gates' capacitance (`designs/dtdc/README.md`, hand checks); the measure is tested on made-up currents, the window's edges and a negative clock term included |
| R4 | trnoise injected sqrt(2) too high | to fix | issue 9 (noise bench); the rule is also in the `dtdc:spec:noise` pending row |
| R5 | a run made to read its own report | held to so far | no committed file is built from a signoff report: the `[[rebuilt]]` entries of `signoff/dtdc.toml` name only the xschem views. The datasheet and the Monte Carlo reference are later issues (7, and the hand-over) |
| R6 | offset ramp too narrow for the w_halved fault | to fix | issue 8 (offset bench with bisection over the whole range) |
| R7 | the `dtdc:*` wildcard lets a met row regress | shown | `signoff/pending` lists each failing item by name (`dtdc:spec:delay`, ...) and holds no `dtdc:*` row; signoff's lock check passes on it (run of commit c092ee7) and its spec check refuses a row under which nothing fails |
| R8 | the sqrt(WL) fault absorbed by the Pelgrom refit | in part | the Pelgrom fit (`sitlatch/pelgrom.py`, issue 5) fits areas 16x apart at every L and fails above a stated residual (15% rms, 35% at any geometry); `tests/test_pelgrom.py` shows a W x L law refitted to the same run missing the bound (81-152% rms, `docs/models.md`). The planted fault and the prediction test are issue 8 |
| R9 | run count over the CI budget | measured, open | `docs/budget.md`: one 1 us transient, 200 decisions, 14.4 core-s on the schematic and 131.7 on the extracted netlist (commit c092ee7); the offset and noise runs estimated from it exceed their per-run budgets, which issues 7 and 8 must meet |
| R10 | noise bench too slow and mis-centred | to fix | issue 9 |
| R11 | flash slice ramp has no budget | to fix | the flash4 issues (after the dtdc work); `flash4:*` pending |
| R12 | energy budget against an offset-sized pair | to fix | issue 6 (equations and input-stage study) with the energy bench of issue 3 |
| R13 | issues too large | held to | issue 2 kept to skeleton, primitives, first-cut block, the delay bench and latch_short; the other benches are issue 3 |

The second review of the plan (a person's, issue 12) is in `doc/design_review.rst`.
