Second review of the plan
=========================

Cases found by a person reading the plan and the specification (issue 12), each entered here where
it held for the plan, in the project's words, with what became of it. The first review's findings
(R1-R13) and their state are in ``docs/review.md``.

Case 1: the delay bench can time the common rise of both outputs
-----------------------------------------------------------------

Held for the plan. The latch outputs reset to ground and, at the clock edge, both rise together
towards the latch's balance level before they part. The plan timed the deciding output crossing
half supply; where the balance level lies above half supply, that crossing comes while both outputs
still read one, long before a decision, and a sizing for a low printed delay would favour such a
latch.

Fixed in the measurement. The delay bench (``sitlatch/templates/delay.spice.j2``) forms, for the
expected winner, min(v(winner) - vdd/2, vdd/2 - v(loser)), and times the clock edge to the last
rise of that function through zero in the evaluation phase, after which the winner stays above half
supply and the loser below. A run where that never happens voids (the measure fails); a decision
lost again before the clock falls prints 1e6 ps, which fails the row.

Shown by ``tests/test_delay_measure.py::test_common_rise_above_half_supply_is_not_a_decision``: the
bench's own measures, run in ngspice on made-up outputs that rise together to 1.0 V at 500 ps and
part at 1.1 ns, print about 1.1 ns, never 500 ps. The same file holds the void, the lost decision
and the worse of two cycles in either order.

Case 2: the noise bench rests on a static case the comparator lacks
--------------------------------------------------------------------

Held for the plan. A clocked comparator has no static operating point with gain: clock low, the
tail is off; clock high, the balanced state is unstable and the decided one has almost no gain. A
``.noise`` of a substitute circuit (the preamp without regeneration) leaves out latch noise and the
noise that the reset devices leave on fn and fp, sqrt(2kT/C) between the two nodes: 0.91 mV at
10 fF a side, 0.30 mV at the input for a preamp gain of 3. ``static_ratio`` compares the trnoise
source with the same substitute, so it stays near 1 whatever the substitute leaves out.

For this design (an estimate, not a run): fn and fp hold about 22 fF each in the extracted netlist
of the first cut, so the reset noise is sqrt(2kT/C) = 0.61 mV between them at 27 C, about 0.09 mV
at the input for the hand calculation's preamp gain of 6.7 (``designs/dtdc/README.md``).

Still open, and listed. The noise bench is built (issue 9, ``sitlatch/benches/noise.py``), but with
the single input-referred source of the plan, sized from a static case (the preamp's NMOS path at its
integrating bias): it leaves out latch noise, the reset noise on fn and fp and the PMOS input path of
the complementary design, as this case says. The rule stays in the ``dtdc:spec:noise`` row of
``signoff/pending`` and in the bench's description in ``designs/dtdc/README.md``: a source across each
preamp, latch and reset device sized from ``.noise`` at that device's bias and following it through
the cycle, and the reset noise checked against kT/C. It is not built: ngspice's B source cannot read
a device's gm (tried), so following the bias needs replica devices, and the finer sources would take
a run past its 300 s budget (an estimate). ``static_ratio`` reads 1.00 to 1.04, which, as this case
says, shows only that the source is sized and split right.
