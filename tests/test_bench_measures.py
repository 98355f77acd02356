"""Each deck keeps the real bench's source and node names and stands in for the block with current
sources (supply charge, kicks through the input resistors) or PWL outputs, so that every printed figure
has a worked value."""

from __future__ import annotations

from pathlib import Path

import pytest

from sitlatch import SitlatchError, conditions, ngspice, xschem

COND = conditions.load("dtdc")
PER, HALF = COND.period_ns, COND.half_ns
VDD = 1.8  # energy, kickback templates
VDD_LOW = 1.2  # the lowvdd row's vdd, as its template sets it
R_IN = 10e3  # kickback bench: Rinp, Rinn


def _run(tmp_path: Path, bench: str, lines: list[str], name: str, meas: str | None = None) -> ngspice.Named[float]:
    meas = xschem.measures(bench) if meas is None else meas
    deck = "\n".join([f"* {bench} measures on made-up waveforms", *lines, meas, ".end"])
    return ngspice.run(deck, tmp_path / name).measures


def _pwl(points: list[tuple[float, float]]) -> str:
    """pwl() of (time ns, value) points, sorted, starting from 0 at t = 0."""
    pts = ["0 0"] + [f"{t:.4f}n {v:g}" for t, v in sorted(points)]
    return "pwl(" + " ".join(pts) + ")"


def _trapezoid(t_ns: float, amp: float, flat_ns: float = 0.1, edge_ns: float = 0.01) -> list[tuple[float, float]]:
    """A pulse starting at t_ns; its area is amp * (flat + edge)."""
    return [(t_ns, 0), (t_ns + edge_ns, amp), (t_ns + edge_ns + flat_ns, amp), (t_ns + 2 * edge_ns + flat_ns, 0)]


# energy

T0, T1 = 2 * PER, (2 + COND.energy.decisions) * PER  # measured window, ns


def _energy(tmp_path: Path, idd: str, iclk: str, iref: str, name: str) -> ngspice.Named[float]:
    # the currents flow out of each supply into its load
    lines = ["Vdd vdd 0 {vdd}", "Vclk vclk 0 {vdd}", "Vref vref 0 {vdd}",
             f"Idd vdd 0 {idd}", f"Iclk vclk 0 {iclk}", f"Iref vref 0 {iref}"]
    return _run(tmp_path, "energy", lines, name)


def test_energy_constant_currents(tmp_path: Path) -> None:
    # a constant I over n periods, divided by n decisions: I * PER * vdd a decision
    # vdd: 10 uA * 5 ns * 1.8 V = 90 fJ; clk: (3 uA - 1 uA) * 5 ns * 1.8 V = 18 fJ; sum 108 fJ
    m = _energy(tmp_path, "10u", "3u", "1u", "const")
    assert m["e_vdd_fJ"] == pytest.approx(10e-6 * PER * 1e-9 * VDD * 1e15, rel=1e-3)
    assert m["e_clk_fJ"] == pytest.approx(2e-6 * PER * 1e-9 * VDD * 1e15, rel=1e-3)
    assert m["energy_fJ"] == pytest.approx(108, rel=1e-3)


# 1 mA for 100 ps + 10 ps of edges = 110 fC; * 1.8 V / 8 decisions = 24.75 fJ
Q_PULSE = 1e-3 * 110e-12


@pytest.mark.parametrize("start_ns, counted", [
    (T0 - 0.13, False),  # ends 10 ps before the window opens
    (T0 + 0.01, True),  # starts 10 ps after it opens
    (T1 - 0.13, True),  # ends 10 ps before it closes
], ids=["before_start", "after_start", "before_end"])
@pytest.mark.parametrize("supply", ["vdd", "clk"])
def test_energy_window_edges(tmp_path: Path, supply: str, start_ns: float, counted: bool) -> None:
    pulse = _pwl(_trapezoid(start_ns, 1e-3))
    idd, iclk = (pulse, "0") if supply == "vdd" else ("0", pulse)
    m = _energy(tmp_path, idd, iclk, "0", f"{supply}{start_ns:g}")
    hand = Q_PULSE * VDD / COND.energy.decisions * 1e15 if counted else 0.0
    assert m[f"e_{supply}_fJ"] == pytest.approx(hand, rel=1e-3, abs=1e-3)
    assert m["energy_fJ"] == pytest.approx(hand, rel=1e-3, abs=1e-3)


def test_energy_ref_above_clock_gives_negative_clock_term(tmp_path: Path) -> None:
    # clk: (1 uA - 3 uA) * 5 ns * 1.8 V = -18 fJ, not clipped to 0; vdd 90 fJ; sum 72 fJ
    m = _energy(tmp_path, "10u", "1u", "3u", "negclk")
    assert m["e_clk_fJ"] == pytest.approx(-18, rel=1e-3)
    assert m["energy_fJ"] == pytest.approx(72, rel=1e-3)


@pytest.mark.parametrize("supply", ["Vdd", "Vclk", "Vref"])
def test_energy_missing_supply_fails(tmp_path: Path, supply: str) -> None:
    lines = ["Vdd vdd 0 {vdd}", "Vclk vclk 0 {vdd}", "Vref vref 0 {vdd}", "Idd vdd 0 10u", "Iclk vclk 0 3u",
             "Iref vref 0 1u"]
    kept = [line for line in lines if line.split()[1] != supply.lower()]
    with pytest.raises(SitlatchError, match=rf"i\({supply.lower()}\)"):
        _run(tmp_path, "energy", kept, f"no{supply}")


@pytest.mark.parametrize("idd", ["ten", "pwl(0 0 1n)"], ids=["word", "pwl_odd"])
def test_energy_garbled_supply_current_fails(tmp_path: Path, idd: str) -> None:
    with pytest.raises(SitlatchError, match="unknown parameter|pwl"):
        _energy(tmp_path, idd, "3u", "1u", "garbled")


# kickback

def _kickback(tmp_path: Path, kicks: list[tuple[str, float, float]], name: str) -> float:
    """kicks: (pin, time ns, deviation mV); each a 100 ps triangle of current into the pin, peak mV / 10 kohm."""
    lines = ["Vinp inps 0 {vcm+0.0005}", "Vinn inns 0 {vcm-0.0005}", "Rinp inps inp 10k", "Rinn inns inn 10k"]
    for pin in ("inp", "inn"):
        pts = [p for q, t, mv in kicks if q == pin for p in ((t - 0.05, 0), (t, mv * 1e-3 / R_IN), (t + 0.05, 0))]
        lines.append(f"Ik{pin} 0 {pin} {_pwl(pts)}")  # into the pin
    return _run(tmp_path, "kickback", lines, name)["kick_mV"]


@pytest.mark.parametrize("first", [True, False], ids=["big_first", "big_last"])
@pytest.mark.parametrize("where", ["same", "other"])
@pytest.mark.parametrize("sign", [1, -1], ids=["pos", "neg"])
@pytest.mark.parametrize("pin", ["inp", "inn"])
def test_kickback_largest_either_way(tmp_path: Path, pin: str, sign: int, where: str, first: bool) -> None:
    # 50 mV one way on pin, 30 mV the other way on the same or the other pin: 50 mV
    other = pin if where == "same" else {"inp": "inn", "inn": "inp"}[pin]
    t_big, t_small = (T0 + 1, T0 + 6) if first else (T0 + 6, T0 + 1)
    kick = _kickback(tmp_path, [(pin, t_big, 50 * sign), (other, t_small, -30 * sign)],
                     f"{pin}{sign:+d}{where}{int(first)}")
    assert kick == pytest.approx(50, rel=1e-3)


def test_kickback_before_the_window_does_not_count(tmp_path: Path) -> None:
    # 200 mV on inp ending 10 ps before 2 periods; 20 mV on inn inside: 20 mV
    assert _kickback(tmp_path, [("inp", T0 - 0.06, 200), ("inn", T0 + 1, -20)], "early") == pytest.approx(20, rel=1e-3)


def test_kickback_missing_input_side_fails(tmp_path: Path) -> None:
    # nothing drives inn or inns, and the transient stops on the floating nodes
    lines = ["Vinp inps 0 {vcm+0.0005}", "Rinp inps inp 10k"]
    with pytest.raises(SitlatchError, match="did not converge"):
        _run(tmp_path, "kickback", lines, "noinn")


def test_kickback_missing_source_fails(tmp_path: Path) -> None:
    # with Vinn missing, inn floats behind Rinn and reads no kick: the source's own measure must fail
    lines = ["Vinp inps 0 {vcm+0.0005}", "Rinp inps inp 10k", "Rinn inns inn 10k"]
    with pytest.raises(SitlatchError, match="i_inn|vinn"):
        _run(tmp_path, "kickback", lines, "novinn")


def test_kickback_garbled_kick_fails(tmp_path: Path) -> None:
    lines = ["Vinp inps 0 {vcm+0.0005}", "Vinn inns 0 {vcm-0.0005}", "Rinp inps inp 10k", "Rinn inns inn 10k",
             "Ikinp 0 inp five"]
    with pytest.raises(SitlatchError, match="unknown parameter"):
        _run(tmp_path, "kickback", lines, "garbled")


# lowvdd
# ngspice.check_log once took the printed line of the measure `errors` for an ngspice error, so the
# count is read under the name as written.

N_LOW = COND.lowvdd.decisions


def _lowvdd(tmp_path: Path, levels: dict[int, tuple[float, float]], name: str,
            outn: bool = True) -> float:
    """Each cycle k: outp and outn over the evaluation phase, right unless levels says otherwise; reset low."""
    wp, wn = [], []
    for k in range(2 + N_LOW):
        right = (VDD_LOW, 0.0) if k % 2 == 0 else (0.0, VDD_LOW)  # k even: inp above inn, outp wins
        vp, vn = levels.get(k, right)
        t0 = k * PER
        for w, v in ((wp, vp), (wn, vn)):
            w += [(t0 + 0.1, 0), (t0 + 0.3, v), (t0 + HALF + 0.05, v), (t0 + HALF + 0.15, 0)]
    lines = [f"Voutp outp 0 {_pwl(wp)}"] + ([f"Voutn outn 0 {_pwl(wn)}"] if outn else [])
    meas = xschem.measures("lowvdd")
    assert meas.count(".meas tran errors ") == 1
    return _run(tmp_path, "lowvdd", lines, name, meas)["errors"]


def _wrong(k: int) -> tuple[float, float]:
    return (0.0, VDD_LOW) if k % 2 == 0 else (VDD_LOW, 0.0)


def test_lowvdd_errors_measure_as_written(tmp_path: Path) -> None:
    assert _lowvdd(tmp_path, {}, "asis") == 0


def test_lowvdd_all_right_just_past_half_supply(tmp_path: Path) -> None:
    # every winner 20 mV above vdd/2 and every loser 20 mV below it
    high, low = VDD_LOW / 2 + 0.02, VDD_LOW / 2 - 0.02
    levels = {k: (high, low) if k % 2 == 0 else (low, high) for k in range(2 + N_LOW)}
    assert _lowvdd(tmp_path, levels, "near") == 0


def test_lowvdd_warmup_errors_do_not_count(tmp_path: Path) -> None:
    assert _lowvdd(tmp_path, {0: _wrong(0), 1: _wrong(1)}, "warmup") == 0


@pytest.mark.parametrize("k", [2, 1 + N_LOW], ids=["first", "last"])
def test_lowvdd_one_wrong(tmp_path: Path, k: int) -> None:
    assert _lowvdd(tmp_path, {k: _wrong(k)}, f"wrong{k}") == 1


@pytest.mark.parametrize("dv", [0.1, -0.1], ids=["above", "below"])
def test_lowvdd_undecided_is_an_error(tmp_path: Path, dv: float) -> None:
    # both outputs at vdd/2 +- 0.1 V at the end of cycle 5's evaluation phase
    level = VDD_LOW / 2 + dv
    assert _lowvdd(tmp_path, {5: (level, level)}, f"undecided{dv:+g}") == 1


def test_lowvdd_two_wrong(tmp_path: Path) -> None:
    assert _lowvdd(tmp_path, {4: _wrong(4), 9: _wrong(9)}, "two") == 2


def test_lowvdd_missing_output_fails(tmp_path: Path) -> None:
    # no source on outn: a floating node under the B-sources, singular matrix, the transient stops
    with pytest.raises(SitlatchError, match="did not converge"):
        _lowvdd(tmp_path, {}, "noout", outn=False)
