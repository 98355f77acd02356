"""The energy, standby, kickback and lowvdd benches' measures (sitlatch.xschem.measures), run on made-up waveforms.

No comparator runs here (signoff runs the benches on the real block). Each deck keeps the real
bench's source and node names and stands in for the block with current sources (supply charge,
kicks through the 10 kohm input resistors) or PWL outputs, so that every printed figure has a
hand value. Each template sets its own .param vdd/vcm and .tran. These tests found that lowvdd's
measure line `errors = ...` tripped sitlatch.ngspice's log check (any line starting with "error");
the check now skips a name followed by '=' (test_lowvdd_errors_measure_as_written).

| bench    | figure                            | cases                                                       |
|----------|-----------------------------------|-------------------------------------------------------------|
| energy   | energy_fJ, e_vdd_fJ, e_clk_fJ     | constant currents; pulse just outside / inside the window;  |
|          |                                   | Vref above Vclk gives a negative clock term                 |
| standby  | idd_nA                            | largest of four in each place; 100.5 nA; burst before the   |
|          |                                   | averaged cycle; Vdd3 missing                                |
| kickback | kick_mV                           | largest on either pin, either sign, first or last; a kick   |
|          |                                   | just before the window                                      |
| lowvdd   | errors                            | all right; one wrong (first, last); undecided; two wrong;   |
|          |                                   | warm-up cycles wrong; outn missing                          |
"""

from __future__ import annotations

from pathlib import Path

import pytest

from sitlatch import SitlatchError, ngspice, xschem

PER, HALF = xschem.PERIOD_NS, xschem.HALF_NS
VDD = 1.8  # energy, standby, kickback templates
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


# ---------------------------------------------------------------- energy

T0, T1 = 2 * PER, (2 + xschem.ENERGY_DECISIONS) * PER  # measured window, ns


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
    hand = Q_PULSE * VDD / xschem.ENERGY_DECISIONS * 1e15 if counted else 0.0
    assert m[f"e_{supply}_fJ"] == pytest.approx(hand, rel=1e-3, abs=1e-3)
    assert m["energy_fJ"] == pytest.approx(hand, rel=1e-3, abs=1e-3)


def test_energy_ref_above_clock_gives_negative_clock_term(tmp_path: Path) -> None:
    # clk: (1 uA - 3 uA) * 5 ns * 1.8 V = -18 fJ, not clipped to 0; vdd 90 fJ; sum 72 fJ
    m = _energy(tmp_path, "10u", "1u", "3u", "negclk")
    assert m["e_clk_fJ"] == pytest.approx(-18, rel=1e-3)
    assert m["energy_fJ"] == pytest.approx(72, rel=1e-3)


# ---------------------------------------------------------------- standby

def _standby(tmp_path: Path, loads: dict[int, str], name: str) -> ngspice.Named[float]:
    lines = []
    for k, load in loads.items():
        lines += [f"Vdd{k} vdd{k} 0 {{vdd}}", f"I{k} vdd{k} 0 {load}"]
    return _run(tmp_path, "standby", lines, name)


@pytest.mark.parametrize("big", [1, 2, 3, 4])
def test_standby_picks_the_largest_in_any_place(tmp_path: Path, big: int) -> None:
    # 80 nA on one supply, 20, 30, 40 nA on the others: 80 nA wherever it stands
    small = iter([20, 30, 40])
    loads = {k: f"{80 if k == big else next(small)}n" for k in range(1, 5)}
    m = _standby(tmp_path, loads, f"big{big}")
    assert m["idd_nA"] == pytest.approx(80, rel=1e-3)
    assert m[f"idd{big}_nA"] == pytest.approx(80, rel=1e-3)


def test_standby_just_past_the_limit(tmp_path: Path) -> None:
    # the specification's limit is 100 nA; 100.5 nA on Vdd4 must read 100.5 (not rounded to the limit)
    m = _standby(tmp_path, {1: "10n", 2: "10n", 3: "10n", 4: "100.5n"}, "limit")
    assert m["idd_nA"] == pytest.approx(100.5, rel=1e-3)


def test_standby_averages_the_last_cycle_only(tmp_path: Path) -> None:
    # 10 uA on Vdd2 in the cycle before the averaged one, 50 nA in it: 50 nA (burst not counted)
    t_avg = (xschem.STANDBY_DECISIONS + 1) * PER + (xschem.STANDBY_SETTLE - 1) * PER
    burst = _pwl([(t_avg - PER + 1, 50e-9), (t_avg - PER + 1.01, 10e-6), (t_avg - 1.01, 10e-6), (t_avg - 1, 50e-9)])
    burst = burst.replace("pwl(0 0", "pwl(0 50e-9")
    m = _standby(tmp_path, {1: "10n", 2: burst, 3: "10n", 4: "10n"}, "burst")
    assert m["idd_nA"] == pytest.approx(50, rel=1e-3)


def test_standby_missing_supply_fails(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match=r"i\(vdd3\)"):
        _standby(tmp_path, {1: "10n", 2: "10n", 4: "10n"}, "novdd3")


# ---------------------------------------------------------------- kickback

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


# ---------------------------------------------------------------- lowvdd
# The template's measure is named `errors`; ngspice.check_log once took its printed line for an ngspice
# error. The count is checked with the name as written.

N_LOW = xschem.LOWVDD_DECISIONS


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


def test_lowvdd_all_right(tmp_path: Path) -> None:
    assert _lowvdd(tmp_path, {}, "right") == 0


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
