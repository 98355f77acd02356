"""sitlatch.netcap on made-up extracted netlists, with each sum worked out in a comment."""

from __future__ import annotations

from pathlib import Path

import pytest

from sitlatch import SitlatchError, netcap

CASE = Path(__file__).parent / "cases" / "netcap" / "pair.spice"


def test_totals_of_each_net() -> None:
    cc = netcap.read(CASE)
    # fn: 1 (clk, through its piece fn__a_1_2) + 2 (fp) + 1 (ground) + 0 (vss) = 4 fF
    assert netcap.total(cc, "fn") == pytest.approx(4.0)
    # fp: 0.5 (clk) + 2 (fn) + 0.011 (vss) = 2.511 fF
    assert netcap.total(cc, "fp") == pytest.approx(2.511)
    assert netcap.total(cc, "clk") == pytest.approx(1.5)


def test_imbalance_of_either_pair_order() -> None:
    cc = netcap.read(CASE)
    lines = netcap.balance(cc, [("fn", "fp")])
    assert lines[0].startswith("fn:fp  total 4.000 fF : 2.511 fF")
    assert "fn-0 1.000 fF : fp-0 0.000 fF" in lines[1]
    assert "fn-clk 1.000 fF : fp-clk 0.500 fF" in lines[2]
    swapped = netcap.balance(cc, [("fp", "fn")])
    assert swapped[0].startswith("fp:fn  total 2.511 fF : 4.000 fF")
    assert "fp-0 0.000 fF : fn-0 1.000 fF" in swapped[1]


@pytest.mark.parametrize("clk, outn, vss", [(0.3, 0.6, 1.2), (1.2, 0.6, 0.3)],
                         ids=["largest_last_by_name", "largest_first_by_name"])
def test_imbalance_listed_largest_first(tmp_path: Path, clk: float, outn: float, vss: float) -> None:
    netlist = tmp_path / "order.spice"
    netlist.write_text("* fn and fp equal to ground, fp coupled to nothing else\n"
                       ".subckt order clk fn fp outn vss\n"
                       f"C1 fn clk {clk}f\nC2 fn outn {outn}f\nC3 fn vss {vss}f\nC4 fn 0 1f\nC5 fp 0 1f\n.ends\n")
    lines = netcap.balance(netcap.read(netlist), [("fn", "fp")])

    listed = [line.split()[0] for line in lines[1:]]
    by_size = sorted([(clk, "fn-clk"), (outn, "fn-outn"), (vss, "fn-vss")], reverse=True)
    assert listed == [name for _, name in by_size]


def test_difference_just_past_the_threshold_is_listed() -> None:
    cc = netcap.read(CASE)
    # to vss: fn 0.000, fp 0.011 fF; listed at a 0.010 fF threshold, not at 0.012
    assert any("fn-vss" in line for line in netcap.balance(cc, [("fn", "fp")], least_fF=0.010))
    assert not any("fn-vss" in line for line in netcap.balance(cc, [("fn", "fp")], least_fF=0.012))


@pytest.mark.parametrize("line, match", [
    ("C9 fn clk 1x5f", "does not parse"),
    ("C9 fn clk", "3 fields"),
    ("C9 fn clk 2meg", "does not parse"),
])
def test_garbled_capacitor_fails(tmp_path: Path, line: str, match: str) -> None:
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace(".ends", line + "\n.ends"))
    with pytest.raises(SitlatchError, match=match):
        netcap.read(bad)


def test_missing_file_and_missing_net_fail(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no such netlist"):
        netcap.read(tmp_path / "none.spice")
    with pytest.raises(SitlatchError, match="outp has no capacitance"):
        netcap.balance(netcap.read(CASE), [("fn", "outp")])


def test_command_line(capsys: pytest.CaptureFixture[str]) -> None:
    assert netcap.main([str(CASE), "fn:fp"]) == 0
    assert "fn:fp  total" in capsys.readouterr().out
    assert netcap.main([str(CASE), "fn-fp"]) == 2
    assert netcap.main(["/nonexistent.spice", "fn:fp"]) == 1
