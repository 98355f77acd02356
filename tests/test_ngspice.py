"""The ngspice runner: results against hand calculations, and every failure loud.

Decks are in tests/cases/ngspice/. The two that load the sky130 models take about 5 s each;
the others run in milliseconds.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from sitlatch import SitlatchError, kit, ngspice

CASES = Path(__file__).parent / "cases" / "ngspice"


def deck(name: str, process: str | None = None, temp: float = 27) -> str:
    """A case deck; with a process corner, the kit header goes after its title line."""
    text = (CASES / f"{name}.sp").read_text()
    if process is None:
        return text
    title, body = text.split("\n", 1)
    return f"{title}\n{ngspice.header(process, temp)}{body}"


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory: pytest.TempPathFactory) -> ngspice.Result:
    return ngspice.run(deck("rc_step"), tmp_path_factory.mktemp("rc_step"), name="rc_step")


def test_rc_step_tau_is_rc(rc_step: ngspice.Result) -> None:
    tau_s = 1e3 * 1e-12  # R * C by hand
    assert rc_step.measures["tau_s"] == pytest.approx(tau_s, rel=0.01)


def test_rc_step_waveform_follows_exponential(rc_step: ngspice.Result) -> None:
    waves = rc_step.raw()
    t0_s, tau_s = 1.0005e-9, 1e-9  # middle of the input edge, R * C
    for k in (0.5, 1.0, 2.0, 4.0):
        v_out = np.interp(t0_s + k * tau_s, waves["time"], waves["v(out)"])
        assert v_out == pytest.approx(1 - math.exp(-k), rel=0.01), f"v(out) at {k} tau"


def test_run_leaves_deck_spiceinit_and_log(rc_step: ngspice.Result) -> None:
    spiceinit = (rc_step.workdir / ".spiceinit").read_text()
    assert "set ngbehavior=hsa" in spiceinit and "set num_threads=1" in spiceinit
    ran = rc_step.deck.read_text()
    assert "write rc_step.raw" in ran and ran.rstrip().endswith(".end")
    assert (rc_step.workdir / "rc_step.log").read_text() == rc_step.log


def test_unknown_measure_or_vector_raises(rc_step: ngspice.Result) -> None:
    with pytest.raises(SitlatchError, match="delay_ps"):
        rc_step.measures["delay_ps"]
    with pytest.raises(SitlatchError, match="v\\(outp\\)"):
        rc_step.raw()["v(outp)"]


def test_garbled_raw_raises(rc_step: ngspice.Result, tmp_path: Path) -> None:
    good = (rc_step.workdir / "rc_step.raw").read_bytes()
    truncated = tmp_path / "truncated.raw"
    truncated.write_bytes(good[: len(good) // 2])
    with pytest.raises(SitlatchError, match="unreadable"):
        ngspice.read_raw(truncated)
    garbage = tmp_path / "garbage.raw"
    garbage.write_bytes(b"\x00\x17not a raw file\xff" * 64)
    with pytest.raises(SitlatchError, match="unreadable"):
        ngspice.read_raw(garbage)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(SitlatchError, match="missing or empty"):
        ngspice.read_raw(empty)


def test_nfet_01v8_op_drain_current(tmp_path: Path) -> None:
    result = ngspice.run(deck("nfet_op", "tt"), tmp_path, name="nfet_op")
    id_uA = result.measures["id_uA"]
    # W = 1 um, L = 0.15 um, vgs = vds = 1.8 V: a few hundred uA for a 1.8 V nfet of 1 um.
    assert 200 < id_uA < 1000
    assert -result.raw()["i(vds)"][0] * 1e6 == pytest.approx(id_uA, rel=1e-5)


def test_nfet_01v8_lvt_too_narrow_has_no_model(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no model.*nfet_01v8_lvt.*w=0.3.*0.42 um"):
        ngspice.run(deck("nfet_lvt_narrow", "tt"), tmp_path, name="nfet_lvt_narrow")


def test_measure_that_cannot_trigger_raises(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="(?i)measure 't_over_2V' failed"):
        ngspice.run(deck("meas_never"), tmp_path, name="meas_never")


@pytest.mark.parametrize(
    "case, said",
    [
        ("syntax_no_value", "not a valid resistor"),
        ("syntax_dot_command", "unimplemented dot command"),
        ("syntax_expression", "Expression err"),
    ],
)
def test_syntax_error_raises(tmp_path: Path, case: str, said: str) -> None:
    with pytest.raises(SitlatchError, match=f"{case}.sp.*{said}"):
        ngspice.run(deck(case), tmp_path, name=case)


def test_timestep_too_small_raises(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="Timestep too small"):
        ngspice.run(deck("timestep"), tmp_path, name="timestep")


def test_timeout_is_a_failure(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="hang guard"):
        ngspice.run(deck("hang"), tmp_path, name="hang", timeout_s=1)


def test_deck_that_quits_is_refused(tmp_path: Path) -> None:
    text = deck("rc_step").replace(".end", ".control\nrun\nquit\n.endc\n.end")
    with pytest.raises(SitlatchError, match="quits"):
        ngspice.run(text, tmp_path, name="quits")


def test_name_printed_twice_needs_all(tmp_path: Path) -> None:
    result = ngspice.run(deck("twice"), tmp_path, name="twice")
    with pytest.raises(SitlatchError, match="different values"):
        result.measures["x"]
    assert result.all("x") == [1.5e-10, 2.5e-10]
    with pytest.raises(SitlatchError, match="not a number"):
        result.measures["corner"]


def test_printed_value_parsed() -> None:
    values, unparsed = ngspice.parse_values(
        "name = 1.5e-10\n"
        "t63                 =  1.500000e-10 at=  2.000000e-09\n"
        "tdel                =  6.931423e-10 targ=  1.693642e-09 trig=  1.000500e-09\n"
        "Total analysis time (seconds) = 0.0357\n"
    )
    assert values == {"name": [1.5e-10], "t63": [1.5e-10], "tdel": [6.931423e-10]}
    assert unparsed == {}


def test_header_names_corner() -> None:
    text = ngspice.header("ss", -40, mismatch=True)
    assert text.splitlines() == [kit.lib_line("ss", mismatch=True), ".temp -40"]
    assert text.splitlines()[0].endswith(" ss_mm")
    with pytest.raises(SitlatchError, match="xx"):
        ngspice.header("xx", 27)


def test_measure_named_errors_is_not_an_error_line(tmp_path: Path) -> None:
    # a measure whose name starts with "error" prints "errors = ..."; ngspice's own "Error: ..." still fails
    deck = "* errors measure\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.meas tran errors find v(a) at=5n\n.end\n"
    assert ngspice.run(deck, tmp_path / "ok").measures["errors"] == pytest.approx(1.0)
    with pytest.raises(SitlatchError, match="Error"):
        ngspice.check_log(tmp_path / "x.sp", "Error: unknown parameter (vcm)\n")


def test_save_with_too_many_vectors_fails(tmp_path: Path) -> None:
    # ngspice says "save: too many args." and runs on, saving nothing asked for: a failure, not a pass
    n = 3000
    lines = ["* many saves", "V1 a 0 1", *(f"R{i} a 0 1k" for i in range(n)), ".control",
             "save " + " ".join(f"@r{i}[i]" for i in range(n)), "op", ".endc", ".end"]
    with pytest.raises(SitlatchError, match="too many args"):
        ngspice.run("\n".join(lines) + "\n", tmp_path, name="many")


def test_print_of_a_missing_vector_fails(tmp_path: Path) -> None:
    # ngspice only warns "vector ... is not available" and runs on; the run must not pass
    deck = "* missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(SitlatchError, match=r"vector b is not available"):
        ngspice.run(deck, tmp_path, name="missing")


@pytest.mark.parametrize("source, odd", [
    ("V1 a 0 pwl(0 0 1n 1)", False),
    ("V1 a 0 pwl(0 0 1n)", True),
    ("V1 a 0 pwl(0 'vcm+0.0005' 3.75n 'vcm - 0.0005')", False),
    ("V1 a 0 pwl(0 0\n+ 1n 1 2n)", True),
    ("B1 a 0 V = pwl(time, 0, 0, 1n, 1)", False),
    ("B1 a 0 V = pwl(time, 0, 0,\n+ 1n)", True),
], ids=["pairs", "odd", "quoted", "continued_odd", "b_source", "b_source_odd"])
def test_pwl_values_come_in_pairs(tmp_path: Path, source: str, odd: bool) -> None:
    deck = f"* pwl\n{source}\nR1 a 0 1k\n.tran 0.1n 3n\n.end\n"
    if odd:
        with pytest.raises(SitlatchError, match="not time-value pairs"):
            ngspice.run(deck, tmp_path, name="pwl")
    else:
        ngspice.check_pwl(deck)
