Design review
=============

The plan of sitlatch went through a design review before any work, and again after it changed on
the first measurements of the sized dtdc. Every finding is a row of the table below. R1 to R13 are the first
review's, S1 to S5 the review of the changed plan's, and cases 1 and 2 were found by reading the plan
and the specification. The figures of a failing case are those of the review that found it, from its
own short ngspice decks or from the CI trial it read.

Severity gives what the failing case does to the project: it blocks a row or a check, prints a wrong
figure, hides a fault or a regression, or costs run time. The last column names the pytest case or
command that shows the fix and can be rerun. Where the part that is to carry the fix is not built
yet, it names that block or bench instead.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 8 29 22

   * - id
     - finding and failing case
     - severity
     - state
     - fix, or the reason for none
     - covered by
   * - R1
     - Static current path with the clock high. The control PMOS pair pulls the losing preamp node
       back to VDD while the input pair and tail still conduct, so tens of uA flow for the rest of
       the evaluation phase.
     - blocks a row (standby, energy)
     - fixed
     - The NMOS switch pair MS1/MS2 cuts the path. It is in the design point, the schematic and the
       layout, and the sizer's standby constraint includes the clock-high state. The energy equation
       still leaves out the charge drawn before the switch pair opens.
     - ``signoff run signoff/dtdc.toml --only lvs,spec`` (the standby row's clock-high copies),
       ``tests/test_dtdc_equations.py::test_standby_against_an_op_of_each_stopped_state``
   * - R2
     - Standby ``.op`` on the latch's metastable point. With equal inputs and the clock high the
       ``.op`` stays symmetric, with both outputs near mid-supply and about 28 uA of crowbar current.
     - wrong figure
     - fixed
     - The standby bench decides at +1 mV and -1 mV in two cycles, stops the clock low or high, and
       reads each of the four stopped states by ``.op`` held by ``.nodeset`` at that copy's own final
       voltages from the transient. A run whose ``.op`` leaves a stopped state is void.
     - ``tests/test_standby_bench.py::test_a_latch_is_held_by_the_nodeset_and_not_without_it``,
       ``tests/test_standby_bench.py::test_a_clk_high_copy_that_leaves_its_state_voids_the_run``
   * - R3
     - Clock energy from ideal sources nets to about zero. An ideal pulse into a 10/0.15 um gate reads
       0.9 fJ a cycle by the integral of v*i against 37 fJ by VDD times the sourced charge.
     - wrong figure
     - fixed
     - The energy bench drives clk from a kit-device inverter on its own metered supply (Vclk) and
       subtracts an identical unloaded inverter's supply (Vref). The clock term was checked once
       against C_clk VDD^2 from the extracted netlist (the dtdc document, section Hand checks of the
       benches).
     - ``tests/test_bench_measures.py::test_energy_constant_currents``,
       ``tests/test_bench_measures.py::test_energy_window_edges``,
       ``tests/test_bench_measures.py::test_energy_ref_above_clock_gives_negative_clock_term``
   * - R4
     - trnoise injected sqrt(2) too high. A source of the input-referred density at each input puts
       sqrt(2) more across the pair, so 750 uV reads 1.06 mV.
     - wrong figure
     - fixed
     - The noise bench drives one source, split +0.5/-0.5 into the two inputs from one node.
       ``static_ratio`` reads sqrt(2) more when the source is sized twice over.
     - ``tests/test_noise_bench.py::test_source_amplitude_against_a_hand_figure``,
       ``tests/test_noise_bench.py::test_static_case_density_and_ratio_on_the_made_up_comparator``
   * - R5
     - A run made to read its own report. A datasheet in ``[[rebuilt]]`` can never equal a fresh
       build, and a prediction test reading report.json fails on the clean fault copy too.
     - blocks a check (rebuilt, faults)
     - in part
     - The prediction test reads the committed Monte Carlo reference (``designs/dtdc/offset_mc.csv``,
       written by ``python -m sitlatch.offset_mc``), and a post-run test holds each fresh run to it.
       The datasheet, to be built after ``signoff run`` and compared with the fresh values.csv, is not
       built yet.
     - ``postrun/test_offset_postrun.py::test_fresh_monte_carlo_equals_the_reference`` (``make postrun``,
       after signoff), ``tests/test_offset_mc.py``, and the datasheet (``handover:datasheet``)
   * - R6
     - Offset ramp too narrow for the w_halved fault. At vcm 1.2 V the halved pair needs 328 mV of
       gate difference, so a +-100 mV ramp never crosses, the run is void and the fault is not caught.
     - hides a fault
     - fixed
     - The offset bench bisects over the whole range it can apply, 2 min(vcm, vdd - vcm) either way,
       then slides each ramp at most 4 times by 6 mV, and re-centres a slid ramp with an alternating
       stretch across its end on its first change of decision. The slides are needed because with M1
       halved the crossing in continuous clocking lay 9 mV from the bisection's result at vcm 1.2 V (a
       run of the offset bench on the w_halved copy, ramps of 2.5 mV steps over +-30 mV). The fault is planted as a build on a copy of
       the GDS and the schematic netlist and must fail ``spec:offset_3sigma``.
     - ``tests/test_fault_w_halved.py``,
       ``tests/test_offset_bench.py::test_the_whole_differential_range_is_searched``,
       ``tests/test_offset_bench.py::test_crossing_at_the_reach_of_the_last_slide``,
       ``tests/test_offset_bench.py::test_an_alternating_stretch_across_a_slid_ramps_end_is_recentred``,
       ``signoff run signoff/dtdc.toml --only faults``
   * - R7
     - The ``dtdc:*`` wildcard lets a met row regress. Once a row is met, the project could list it
       again and CI would stay green with SIGNOFF OPEN.
     - hides a regression
     - fixed
     - ``signoff/pending`` lists each failing dtdc item by name and holds no ``dtdc:*`` row. A row
       under which nothing fails is refused, so a met row is deleted in the change that meets it.
     - ``signoff lock``, ``signoff run signoff/dtdc.toml``
   * - R8
     - The sqrt(WL) fault is absorbed by the Pelgrom refit. A W L law refitted to the same data moves
       a design inside the fitted range by only -29 % at 4 against 2 um2, inside the 30 % band.
     - hides a fault
     - fixed
     - The Pelgrom fit takes areas 16x apart at every L and fails above its residual bound (15 % rms,
       35 % at any geometry). The ``sqrt_wl`` fault puts the W L law into the code, and the prediction
       test catches it by refitting the stored spreads with that law, with no new simulation.
     - ``tests/test_pelgrom.py::test_the_measured_run_passes_and_the_sqrt_wl_to_wl_fault_fails``,
       ``tests/test_offset_prediction.py::test_pelgrom_refit_stays_under_its_residual_bound``,
       ``signoff run signoff/dtdc.toml --only faults``
   * - R9
     - Run count over the CI budget. 80 Monte Carlo ramps, 80 more for w_halved and 65 corner runs at
       50 to 97 s each take 26 to 44 min on 8 cores for the dtdc alone.
     - cost
     - in part
     - The budget is counted in core-seconds from counted runs, and the per-run cost is cut (bisection
       and short ramps, ``.option trtol=1 klu``, a standby bench of about 20 s a run as in S1), never the
       count. The ``sqrt_wl`` fault simulates nothing. The whole run's count is in the budget document
       (doc/budget.md). The noise bench is not in the signoff run yet, so its runs are not in that
       count.
     - ``make budget``, ``signoff run signoff/dtdc.toml``
   * - R10
     - Noise bench too slow and mis-centred. 1000 decisions take 130 to 260 s extracted, and a 1.2 mV
       systematic offset at 0.4 mV of noise puts fixed steps 3 sigma off centre.
     - cost, wrong figure
     - in part
     - The noise bench centres on the sample's own noise-free offset by bisection, then takes 360
       decisions (at most 600) in two passes around it. On layout v2's extraction its static
       transient alone passed 12 CPU minutes a run against 300 s, so signoff does not run it
       (``dtdc:spec:noise`` in ``signoff/pending``).
     - ``tests/test_noise_bench.py::test_the_bench_reads_the_sources_sigma_on_the_made_up_comparator``,
       and the noise bench in the signoff run (not built)
   * - R11
     - Flash slice ramp has no budget. About 1000 extracted devices and 340 decisions take 18 to 48 min
       a corner on one core, and about 7 GB if every node is saved.
     - cost
     - open
     - The flash4 limits are to be locked only after one extracted slice run is timed. The slice is
       not built (``flash4:*`` in ``signoff/pending``).
     - the flash4 slice bench (not built)
   * - R12
     - Energy budget against an offset-sized pair. The outputs, the input channel charge at vcm 1.2 V
       and fn/fp take 206 to 223 fJ before the latch and clock, and the clock pins 49 to 65 fJ more.
     - blocks a row (energy)
     - open
     - Channel charge and clock-pin charge are terms of the energy equation. The input-stage study
       found every candidate over 250 fJ on the schematic before wiring, and the row is pending
       (``dtdc:spec:energy``). The energy study (S4) carries it on.
     - ``tests/test_dtdc_equations.py::test_energy_against_the_schematic_energy_bench``,
       ``signoff run signoff/dtdc.toml --only spec``, and the energy study
   * - R13
     - Issues too large for three hours. A full dtdc signoff run takes 26 to 44 min, and the first
       work item bundled the skeleton, primitives, schematic, layout and all benches.
     - cost
     - fixed
     - The first issue kept only the skeleton, primitives, first-cut block, the delay bench and
       latch_short, and every later bench had an issue of its own. Inside an issue, ``signoff sim``
       and ``--only`` at one corner are used, and the whole run before landing.
     - none, because it is a rule for the work and not a property of the product
   * - case 1
     - The delay bench can time the common rise of both outputs. At the clock edge both outputs rise
       together towards the latch's balance level, and where that lies above half supply the deciding
       output crosses half supply long before a decision, so the delay reads low.
     - wrong figure
     - fixed
     - The delay bench times the clock edge to the last rise through zero of min(v(winner) - vdd/2,
       vdd/2 - v(loser)) in the evaluation phase. A run where that never happens is void, and a
       decision lost again before the clock falls prints 1e6 ps, which fails the row.
     - ``tests/test_delay_measure.py::test_common_rise_above_half_supply_is_not_a_decision``,
       ``tests/test_delay_measure.py::test_no_decision_voids_the_run``,
       ``tests/test_delay_measure.py::test_decision_lost_before_clock_falls_fails_the_row``
   * - case 2
     - The noise bench rests on a static case the comparator lacks. The ``.noise`` of the preamp alone
       leaves out latch noise and the reset noise on fn and fp (sqrt(2kT/C), 0.91 mV at 10 fF a side),
       and ``static_ratio`` compares the source with the same substitute, so it stays near 1.
     - wrong figure
     - open
     - The single input source is to be sized from the sum given in S2. Until then the bench's source
       leaves out latch, reset and PMOS-path noise, and ``static_ratio`` shows only that the source is
       sized and split right.
     - the noise bench in the signoff run (an issue of its own, not built)
   * - S1
     - The dtdc signoff run costs twice its budget. A CI trial's standby runs took 1,238 to 1,621 s
       each against 30 s (2,000 settling cycles at a 50 ps step on four RC copies), about 18,000
       core-s against 9,000 in all.
     - cost
     - fixed
     - The standby bench reads its stopped states by ``.op`` held by ``.nodeset`` (R2): 13.6 to
       16.6 core-s a run on the extraction (the budget document, The dtdc sign-off run). At ff_hot, vcm 1.2 V on the extraction, the old
       2,000-cycle bench read 2.937 nA (clk low) and 1.763 nA (clk high), the new one 2.883 and
       1.763 nA. The delay, energy, kickback and lowvdd benches use ngspice's KLU solver, and delay and
       kickback a 5 ps step, whose delay lies within 0.1 ps of a 1 ps step run on the extraction at tt
       vcm 0.9 V and ss_cold vcm 0.6 V. The whole run's cost is in the budget document (doc/budget.md).
     - ``tests/test_standby_bench.py``, ``signoff run signoff/dtdc.toml --only spec``
   * - S2
     - Per-device noise sources cannot fit 300 s a run. They need 20 ps points and replica devices,
       about 1.5 s a decision and 900 s a run.
     - cost
     - open
     - Signoff keeps one input source, sized from the sum of the preamp's static ``.noise``, the
       latch's static ``.noise`` referred through the integration gain, and kT/C on fn and fp (and gn,
       gp). The sum is to be checked once a design, outside CI, against a bench with a source at every
       device.
     - the noise bench in the signoff run (not built)
   * - S3
     - A 0.25 mV systematic-offset target is finer than the offset bench. Its ramps step 0.25 mV on a
       grid anchored at a 1 mV bisection, so a noise-free reading is off by up to 0.125 mV.
     - wrong figure
     - open
     - Layout v3 is to be accepted by a nominal bisection to 10 uV on the extraction at tt, vcm 0.6,
       0.9 and 1.2 V, with the pair rule stated in aF per coupling. That bisection is not built.
     - layout v3 (not built)
   * - S4
     - 225 fJ may lie below the floor of the plan's own numbers. Budget wiring costs about 97 fJ and the
       loads 75 fJ, which leaves 53 fJ for every device, the crowbar and the clock pins, and the clock
       pins alone draw 110 fJ.
     - blocks a row (energy)
     - open
     - The energy study first works out the floor and tightens the clock nets' wiring budget where
       the floor needs it. If the floor is above 250 fJ, that analysis stands beside the three
       recorded attempts and the row stays printed as unmet.
     - the energy study (not done)
   * - S5
     - The ctcomp start-up row passes a bias that never starts. A beta multiplier stuck at zero current
       at ss_cold draws its final leakage current at once, so start_ns = 0 and the supply row passes
       at about 0 uA.
     - wrong figure
     - open
     - The start-up bench is to print start_ns only if the final current is within 10 % of that
       corner's operating current and the output then follows +-10 mV, and otherwise to void the run.
     - the ctcomp start-up bench (not built)
   * - case 3
     - The dtdc manual named no input source and called one 40-sample draw at tt the offset spread.
     - wrong figure
     - fixed
     - Conditions names the ideal sources; the offset figures are one draw at tt.
     - none: a document edit
