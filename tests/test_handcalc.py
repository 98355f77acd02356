from __future__ import annotations

import importlib.util
import math
import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError

ROOT = Path(__file__).resolve().parents[1]
HANDCALC = ROOT / "designs" / "dtdc" / "handcalc"
WATCHED = (ROOT / "bsim4v5.out", HANDCALC / "bsim4v5.out")


def load_runner():
    spec = importlib.util.spec_from_file_location("handcalc_run", HANDCALC / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


handcalc = load_runner()
DECKS = handcalc.decks()


def stamps() -> dict[Path, int | None]:
    return {p: p.stat().st_mtime_ns if p.exists() else None for p in WATCHED}


def test_the_folder_holds_the_four_decks() -> None:
    assert [d.name for d in DECKS] == ["clk_gates_tt.sp", "leakage_ff_125.sp", "points_tt.sp",
                                       "standby_op_ff_125.sp"]


@pytest.mark.parametrize("deck", DECKS, ids=lambda d: d.stem)
def test_each_deck_runs_clean_in_its_own_work_folder(deck: Path, tmp_path: Path) -> None:
    before = stamps()
    workdir = tmp_path / deck.stem
    result = handcalc.run(deck, workdir)
    printed = handcalc.printed(result)
    assert printed, result.log
    for name, value in printed:
        assert math.isfinite(float(value)), (name, value)
    assert result.deck.parent == workdir
    assert stamps() == before


def instances(netlist: Path) -> set[str]:
    return {line.split()[0].lower() for line in netlist.read_text().splitlines() if line[:1] in "Xx"}


def test_the_standby_deck_prints_every_device_of_the_netlist_it_includes() -> None:
    deck = (HANDCALC / "standby_op_ff_125.sp").read_text()
    (included,) = re.findall(r"^\.include\s+(\S+)", deck, re.MULTILINE)
    printed = set(re.findall(r"@m\.xdut\.(\w+)\.", deck))
    assert printed == instances(ROOT / included), included


def test_a_deck_including_a_missing_netlist_fails(tmp_path: Path) -> None:
    deck = tmp_path / "missing.sp"
    deck.write_text((HANDCALC / "standby_op_ff_125.sp").read_text().replace(
        "tests/cases/dtdc_first_cut/dtdc.spice", "tests/cases/dtdc_first_cut/nothing.spice"))
    with pytest.raises(SitlatchError, match="includes tests/cases/dtdc_first_cut/nothing.spice"):
        handcalc.run(deck, tmp_path / "work")


@pytest.mark.parametrize("good, garbled, says", [
    ("sky130_fd_pr__nfet_01v8_lvt W=8", "sky130_fd_pr__nfet_01v8_lvx W=8", "sky130_fd_pr__nfet_01v8_lvx"),
    ("print input_id_uA", "print input_id_nA", "input_id_na is not available"),
], ids=["unknown_model", "unknown_vector"])
def test_a_deck_with_an_ngspice_error_fails(good: str, garbled: str, says: str, tmp_path: Path) -> None:
    text = (HANDCALC / "points_tt.sp").read_text()
    assert good in text
    deck = tmp_path / "garbled.sp"
    deck.write_text(text.replace(good, garbled))
    with pytest.raises(SitlatchError, match=says):
        handcalc.run(deck, tmp_path / "work")


def test_the_runner_fails_on_a_deck_that_cannot_run(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                     capsys: pytest.CaptureFixture[str]) -> None:
    (tmp_path / "broken.sp").write_text("* broken\nXM1 a b c d nomodel W=1 L=1\n.op\n.end\n")
    monkeypatch.setattr(handcalc, "HERE", tmp_path)
    monkeypatch.setattr(handcalc, "ROOT", tmp_path)
    assert handcalc.main(["broken.sp"]) == 1
    assert "broken.sp:" in capsys.readouterr().out
