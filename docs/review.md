# Review table

One row for each finding of the design review of the plan (R1-R13), with what shows it fixed in
the project, or the issue that is to fix it. "Shown" names a test or a run that was made; "to
fix" names the issue that carries it, and nothing has been shown for it yet.

| id | finding (short) | state | what shows it, or where it is to be fixed |
|---|---|---|---|
| R1 | static current through the control PMOS pair while clk is high | in the circuit; not yet measured | the NMOS switch pair MS1/MS2 is in `designs/dtdc/design.toml` and the schematic, and the layout matches it (signoff lvs, 20 devices and 7 ports). The standby and energy benches that measure the current are issue 3 (`dtdc:spec:standby_current`, `dtdc:spec:energy` pending) |
| R2 | standby `.op` sits on the latch's metastable point | to fix | issue 3: the standby bench reaches stopped states by a transient |
| R3 | clock energy from ideal sources nets to about zero | partly in place | the delay bench already drives clk through two kit-device inverters (`xschem/benches/delay.sch`); the metered clock supply and the energy bench are issue 3 |
| R4 | trnoise injected sqrt(2) too high | to fix | issue 8 (noise bench); the rule is also in the `dtdc:spec:noise` pending row |
| R5 | a run made to read its own report | held to so far | no committed file is built from a signoff report: the `[[rebuilt]]` entries of `signoff/dtdc.toml` name only the xschem views. The datasheet and the Monte Carlo reference are later issues (7, and the hand-over) |
| R6 | offset ramp too narrow for the w_halved fault | to fix | issue 7 (offset bench with bisection over the whole range) |
| R7 | the `dtdc:*` wildcard lets a met row regress | shown | `signoff/pending` lists each failing item by name (`dtdc:spec:delay`, ...) and holds no `dtdc:*` row; signoff's lock check passes on it (run of commit c092ee7) and its spec check refuses a row under which nothing fails |
| R8 | the sqrt(WL) fault absorbed by the Pelgrom refit | to fix | issue 5 (two areas 16x apart at each L) and issue 7 (the fault) |
| R9 | run count over the CI budget | measured, open | `docs/budget.md`: one 1 us transient, 200 decisions, 14.4 core-s on the schematic and 131.7 on the extracted netlist (commit c092ee7); the offset and noise runs estimated from it exceed their per-run budgets, which issues 7 and 8 must meet |
| R10 | noise bench too slow and mis-centred | to fix | issue 8 |
| R11 | flash slice ramp has no budget | to fix | the flash4 issues (after the dtdc work); `flash4:*` pending |
| R12 | energy budget against an offset-sized pair | to fix | issue 6 (equations and input-stage study) with the energy bench of issue 3 |
| R13 | issues too large | held to | issue 2 kept to skeleton, primitives, first-cut block, the delay bench and latch_short; the other benches are issue 3 |

The second review of the plan (a person's, issue 12) is in `doc/design_review.rst`.
