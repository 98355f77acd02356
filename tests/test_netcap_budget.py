from __future__ import annotations

from pathlib import Path

import pytest

from sitlatch import SitlatchError, netcap, wiring

CASES = Path(__file__).parent / "cases" / "netcap"
NETLIST = CASES / "budget.spice"
BUDGET = CASES / "budget.csv"
PAIRS = [("fn", "fp"), ("outn", "outp")]


def check(text: str | None = None, tmp: Path | None = None, pairs=PAIRS, budget: dict | None = None):
    path = NETLIST
    if text is not None:
        assert tmp is not None
        path = tmp / "netlist.spice"
        path.write_text(text)
    return netcap.budget_check(netcap.read(path), budget or wiring.read_budget(BUDGET), pairs)


def test_a_net_at_its_budget_is_met_and_one_just_past_is_over() -> None:
    result = check()
    # fn: 2.5 + 0.3 + 0.2 = 3.0 fF; fp: 2.5 + 0.319 + 0.221 = 3.04 fF
    assert dict((n, round(v, 6)) for n, v, _ in result.nets) == {"fn": 3.0, "fp": 3.04}
    assert result.over == ["fp"] and not result.met


def test_couplings_19_aF_apart_match_and_21_aF_apart_do_not() -> None:
    result = check()
    assert [(left, right) for left, right, _, _ in result.couplings] == [("fn-outn", "fp-outp")]


@pytest.mark.parametrize("pairs", [PAIRS, [("fp", "fn"), ("outp", "outn")], [("outn", "outp"), ("fn", "fp")]])
def test_the_heavier_side_is_found_in_either_order(pairs) -> None:
    result = check(pairs=pairs)
    assert len(result.couplings) == 1
    left, right, va, vb = result.couplings[0]
    assert {frozenset(left.split("-")), frozenset(right.split("-"))} == {frozenset(("fn", "outn")), frozenset(("fp", "outp"))}
    assert abs(abs(va - vb) - 0.021) < 1e-9


def test_the_other_side_heavier_is_found_too(tmp_path: Path) -> None:
    text = NETLIST.read_text().replace("C4 fn outn 0.2f", "C4 fn outn 0.242f")
    result = check(text, tmp_path)
    left, right, va, vb = result.couplings[0]
    assert (left, right) == ("fn-outn", "fp-outp") and va - vb == pytest.approx(0.021)
    assert result.over == ["fn", "fp"]


def test_a_balanced_netlist_within_its_budget_is_met(tmp_path: Path) -> None:
    text = NETLIST.read_text().replace("C3 fp clk 0.319f", "C3 fp clk 0.3f").replace("C5 fp outp 0.221f", "C5 fp outp 0.2f")
    assert check(text, tmp_path).met


def test_a_budgeted_net_without_capacitance_fails(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no capacitance on xn"):
        check(budget={"fn": 3.0, "xn": 3.0})


def test_a_pair_net_without_capacitance_fails() -> None:
    with pytest.raises(SitlatchError, match="xn has no capacitance"):
        check(pairs=[("xn", "xp")])


def test_a_net_in_two_pairs_fails() -> None:
    with pytest.raises(SitlatchError, match="one pair only"):
        check(pairs=[("fn", "fp"), ("fp", "outp")])


def test_a_garbled_capacitor_fails(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="does not parse"):
        check(NETLIST.read_text().replace("C3 fp clk 0.319f", "C3 fp clk 0.3x9f"), tmp_path)


def test_a_missing_netlist_or_budget_fails(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError):
        netcap.read(tmp_path / "none.spice")
    with pytest.raises(SitlatchError):
        wiring.read_budget(tmp_path / "none.csv")


def test_the_command_exits_1_on_a_miss_and_0_when_met(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert netcap.main(["--budget", str(BUDGET), str(NETLIST), "fn:fp", "outn:outp"]) == 1
    out = capsys.readouterr().out
    assert "| fp | 3.040 | 3 | over |" in out and out.rstrip().endswith("budget missed: fp, fn-outn:fp-outp")
    met = tmp_path / "met.spice"
    met.write_text(NETLIST.read_text().replace("0.319f", "0.3f").replace("0.221f", "0.2f"))
    assert netcap.main(["--budget", str(BUDGET), str(met), "fn:fp", "outn:outp"]) == 0
    assert capsys.readouterr().out.rstrip().endswith("budget met")
    assert netcap.main(["--budget", str(BUDGET)]) == 2
    assert netcap.main(["--budget", str(tmp_path / "none.csv"), str(NETLIST)]) == 1
