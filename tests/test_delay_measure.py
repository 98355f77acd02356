"""The block is replaced by PWL sources on clk, outp and outn, so that each case sets the exact moment
the outputs part. Both outputs rising together past vdd/2 is not a decision."""

from __future__ import annotations

from pathlib import Path

import pytest

from sitlatch import SitlatchError, conditions, ngspice, xschem

COND = conditions.load("dtdc")
PER, HALF = COND.period_ns, COND.half_ns
VDD = 1.8


def _clk() -> str:
    pts = ["0 0"]
    for k in range(4):
        t0 = k * PER
        pts += [f"{t0 + 0.02:g}n 0", f"{t0 + 0.07:g}n {VDD}", f"{t0 + HALF:g}n {VDD}", f"{t0 + HALF + 0.05:g}n 0"]
    return "pwl(" + " ".join(pts) + ")"


def _outputs(cycles: dict[int, tuple[str, float, float, float]]) -> tuple[str, str]:
    """Each measured cycle k: (winner, common rise time, common level, time of parting), ns after clk."""
    wp, wn = ["0 0"], ["0 0"]
    for k in range(4):
        t0 = k * PER + 0.045  # clk crosses vdd/2 here
        if k not in cycles:
            continue
        winner, t_common, level, t_part, *lost = cycles[k]
        hi, lo = (wp, wn) if winner == "outp" else (wn, wp)
        for w in (hi, lo):
            w += [f"{t0:g}n 0", f"{t0 + t_common:g}n {level}", f"{t0 + t_part:g}n {level}"]
        if lost:  # the decision falls back to the common level before clk falls
            hi += [f"{t0 + t_part + 0.05:g}n {VDD}", f"{t0 + lost[0]:g}n {VDD}", f"{t0 + lost[0] + 0.05:g}n {level}"]
            lo += [f"{t0 + t_part + 0.05:g}n 0", f"{t0 + lost[0]:g}n 0", f"{t0 + lost[0] + 0.05:g}n {level}"]
            hi += [f"{t0 + HALF:g}n {level}", f"{t0 + HALF + 0.1:g}n 0"]
            lo += [f"{t0 + HALF:g}n {level}", f"{t0 + HALF + 0.1:g}n 0"]
            continue
        hi += [f"{t0 + t_part + 0.05:g}n {VDD}", f"{t0 + HALF:g}n {VDD}", f"{t0 + HALF + 0.1:g}n 0"]
        lo += [f"{t0 + t_part + 0.05:g}n 0", f"{t0 + HALF:g}n 0", f"{t0 + HALF + 0.1:g}n 0"]
    return "pwl(" + " ".join(wp) + ")", "pwl(" + " ".join(wn) + ")"


def _run(tmp_path: Path, cycles: dict, name: str = "d") -> float:
    measures = xschem.measures("delay")
    outp, outn = _outputs(cycles)
    deck = "\n".join([
        "* delay measurement on made-up waveforms",
        f"Vclk clk 0 {_clk()}",
        f"Voutp outp 0 {outp}",
        f"Voutn outn 0 {outn}",
        measures.replace(".tran 2p", ".tran 1p"),
        ".end",
    ])
    return ngspice.run(deck, tmp_path / name).measures["delay_ps"]


def test_plain_decision(tmp_path: Path) -> None:
    # outputs part at 0.4 V (below vdd/2) 300 ps after clk; the winner crosses vdd/2 ~25 ps later
    delay = _run(tmp_path, {2: ("outp", 0.1, 0.4, 0.3), 3: ("outn", 0.1, 0.4, 0.3)})
    assert 310 < delay < 340


def test_common_rise_above_half_supply_is_not_a_decision(tmp_path: Path) -> None:
    # case 1: both outputs at 1.0 V from 500 ps, parting at 1.1 ns: the loser falls through 0.9 V
    delay = _run(tmp_path, {2: ("outp", 0.5, 1.0, 1.1), 3: ("outn", 0.5, 1.0, 1.1)})
    assert 1100 < delay < 1160, delay  # never the 500 ps of the common rise


@pytest.mark.parametrize("slow", [2, 3])
def test_worse_decision_is_printed_in_either_order(tmp_path: Path, slow: int) -> None:
    cyc = {2: ("outp", 0.1, 0.4, 0.3), 3: ("outn", 0.1, 0.4, 0.3)}
    winner = cyc[slow][0]
    cyc[slow] = (winner, 0.1, 0.4, 0.6)
    delay = _run(tmp_path, cyc, name=f"slow{slow}")
    assert 610 < delay < 640


def test_no_decision_voids_the_run(tmp_path: Path) -> None:
    # both outputs hang at 1.0 V for the whole evaluation phase of cycle 3
    with pytest.raises(SitlatchError, match="tdec3"):
        _run(tmp_path, {2: ("outp", 0.5, 1.0, 2.6), 3: ("outn", 0.1, 0.4, 0.3)})


def test_wrong_decision_voids_the_run(tmp_path: Path) -> None:
    # cycle 3 carries +1 mV, so outp must win; here outn wins
    with pytest.raises(SitlatchError, match="tdec3"):
        _run(tmp_path, {2: ("outn", 0.1, 0.4, 0.3), 3: ("outn", 0.1, 0.4, 0.3)})


def test_missing_measure_input_fails(tmp_path: Path) -> None:
    # no clk edge at all: the clock measure cannot trigger
    measures = xschem.measures("delay")
    deck = "* no clock\nVclk clk 0 0\nVoutp outp 0 0\nVoutn outn 0 0\n" + measures + "\n.end\n"
    with pytest.raises(SitlatchError):
        ngspice.run(deck, tmp_path / "noclk")


def test_decision_lost_before_clock_falls_fails_the_row(tmp_path: Path) -> None:
    # outp wins at 300 ps, then both fall back to 1.0 V at 1.5 ns, before clk falls
    delay = _run(tmp_path, {2: ("outp", 0.1, 1.0, 0.3, 1.5), 3: ("outn", 0.1, 0.4, 0.3)})
    assert delay == pytest.approx(1e6)
