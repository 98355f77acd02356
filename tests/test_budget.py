"""sitlatch.budget: the timed deck is the delay bench with its measures dropped and the inputs
alternating every cycle; a bench with no instance of the block, or a missing netlist, fails."""

from __future__ import annotations

from pathlib import Path

import pytest

from sitlatch import SitlatchError, budget, conditions

CASE = Path(__file__).parent / "cases" / "budget" / "delay.spice"
COND = conditions.load("dtdc")


def test_body_keeps_sources_and_loads_and_drops_measures() -> None:
    body = budget.bench_body(CASE.read_text(), "dtdc", COND)
    assert "xdut clk inp inn outp outn vdd 0 dtdc" in body and "Cp outp 0 20f" in body
    for gone in (".meas", ".tran", "Bokp", ".subckt dtdc", "pwl("):
        assert gone not in body
    # inputs change while clk is low (3.75 ns) and their sign alternates every 5 ns cycle (period 10 ns)
    assert "Vinp inp 0 pulse('vcm+0.0005' 'vcm-0.0005' 3.75n 100p 100p 4.9n 10n)" in body
    assert "Vinn inn 0 pulse('vcm-0.0005' 'vcm+0.0005' 3.75n 100p 100p 4.9n 10n)" in body


def test_deck_runs_the_decisions_asked() -> None:
    deck = budget.deck_for(Path("x.spice"), "body", COND)
    assert f".tran 10p {COND.budget.decisions * COND.period_ns:g}n" in deck and "1000n" in deck
    assert ".param vdd=1.8 vcm=0.9" in deck


def test_bench_without_the_block_fails() -> None:
    text = CASE.read_text().replace("xdut clk inp inn outp outn vdd 0 dtdc", "")
    with pytest.raises(SitlatchError, match="no instance of dtdc"):
        budget.bench_body(text, "dtdc", COND)


def test_missing_netlist_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(budget, "ROOT", tmp_path)
    assert budget.main(["dtdc"]) == 1
