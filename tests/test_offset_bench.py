"""The made-up comparator is two B-sources: while clk is high, outp is at vdd and outn at 0 when
v(inp) - v(inn) exceeds a threshold, the other way round otherwise, and while clk is low both are at 0.
Its threshold may differ between the bisection (dvd = 0), the up ramp (dvd > 0) and the down ramp
(dvd < 0), which stands in for a comparator whose crossing depends on the direction of approach. Each
case places the thresholds relative to c, the bisection's result, which `bisect()` below computes by
the same rule. A void run prints no vos_mV, so sitlatch.ngspice raises on the missing measure."""

from __future__ import annotations

import re
from pathlib import Path
from typing import Any

import pytest

from sitlatch import SitlatchError, conditions, ngspice, xschem

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "dtdc" / "benches" / "offset.spice"
FIRST_CUT = ROOT / "tests" / "cases" / "dtdc_first_cut" / "dtdc.spice"  # the NMOS-input first cut
COND = conditions.load("dtdc")
PER, HALF = COND.period_ns, COND.half_ns
VDD = 1.8
N = COND.offset.ramp_decisions
STEP_MV, RAMP_MV = COND.offset.step_v * 1e3, COND.offset.ramp_v * 1e3
BISECT_MV = COND.offset.bisect_v * 1e3
SLIDES = COND.offset.slides
REACH_MV = RAMP_MV + SLIDES * (N - 1) * STEP_MV  # 27 mV
N_BISECT = 12  # 2.4 V (or 3.6 V at vcm 0.9) halved to under 1 mV
TOL = 1e-3  # mV: ngspice prints six digits


def vd_max(vcm: float) -> float:
    """The largest |inp - inn| the bench applies with both inputs inside the rails."""
    return 2 * min(vcm, VDD - vcm)


def bisect(vcm: float, thr_v: float) -> float:
    """c of the bench's bisection against a comparator that decides outp when vd > thr_v (V)."""
    lo, hi = -vd_max(vcm), vd_max(vcm)
    while hi - lo >= BISECT_MV * 1e-3:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if mid > thr_v else (mid, hi)
    return (lo + hi) / 2


def cell_mV(rel_mV: float) -> float:
    """Where a ramp over c +- RAMP_MV in STEP_MV steps reads a threshold rel_mV from c: the middle of
    the step that holds it. A slide moves the ramp by a whole number of steps, so the same grid holds
    past the ramp's ends."""
    k = int((rel_mV + RAMP_MV) // STEP_MV)
    return -RAMP_MV + (k + 0.5) * STEP_MV


def standin(thr_b: float, thr_up: float, thr_dn: float, vcm: float = 0.9, out: str = "normal",
            drop: tuple[str, ...] = (), alt_mV: float = 0.0) -> str:
    """The bench's sources and measures around a made-up comparator; thresholds in volts."""
    # on the ramps only (dvd not 0): the threshold alt_mV below it in even cycles, above in odd ones
    alt = f"{{thr}} + {{alt_on}}*{alt_mV:g}m*(2*floor(time/{PER:g}n) - 4*floor(time/{2 * PER:g}n) - 1)"
    rule = {"normal": "v(inp)-v(inn) > {thr}", "inverted": "v(inp)-v(inn) < {thr}",
            "high": "1 > 0", "low": "1 < 0", "alternating": f"v(inp)-v(inn) > {alt}"}.get(out)
    high = f"v(clk) > {VDD / 2}"
    if out == "undecided":  # both outputs at vdd/2 through every evaluation phase
        outs = [f"Boutp outp 0 V = {high} ? {VDD / 2} : 0", f"Boutn outn 0 V = {high} ? {VDD / 2} : 0"]
    else:
        outs = [f"Boutp outp 0 V = ({high} && {rule}) ? {VDD} : 0",
                f"Boutn outn 0 V = ({high} && !({rule})) ? {VDD} : 0"]
    lines = [
        "* offset measures on a made-up comparator",
        f"Vck clk 0 pulse(0 {VDD} 0 50p 50p {HALF - 0.05:g}n {PER:g}n)",
        f"Vinp inp 0 {xschem.ramp_pwl(+1, N, PER)}",
        f"Vinn inn 0 {xschem.ramp_pwl(-1, N, PER)}",
        f".param thr_b={thr_b!r} thr_up={thr_up!r} thr_dn={thr_dn!r}",
        ".param thr='dvd > 0 ? thr_up : (dvd < 0 ? thr_dn : thr_b)' alt_on='abs(dvd) > 0 ? 1 : 0'",
        *outs,
        "Rp outp 0 1meg",
        "Rn outn 0 1meg",
        xschem.measures("offset"),
        f".param vcm={vcm}",  # as signoff's, after the deck's own
        ".end",
    ]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop)))


def run(tmp: Path, name: str, vcm: float = 0.9, thr_mV: float = 0.37, up_mV: float | None = 0.1,
        down_mV: float | None = 0.1, **kw: Any) -> tuple[ngspice.Result, float]:
    """Run the made-up comparator with its bisection threshold at thr_mV and its ramps' thresholds
    up_mV and down_mV from c (None: the same as the bisection's). Returns the result and c in mV."""
    c = bisect(vcm, thr_mV * 1e-3)
    up = thr_mV * 1e-3 if up_mV is None else c + up_mV * 1e-3
    dn = thr_mV * 1e-3 if down_mV is None else c + down_mV * 1e-3
    return ngspice.run(standin(thr_mV * 1e-3, up, dn, vcm, **kw), tmp / name), c * 1e3


def void(res: ngspice.Result) -> bool:
    if "vos_mv" in res.measures:
        return False
    return "this run is void" in res.log


# sources

def test_inputs_change_only_while_clk_is_low_one_step_a_cycle() -> None:
    """Vinp's corners: flat through every evaluation phase (clk high from k PER to k PER + HALF), one
    step into each cycle from 2 on, the decision of cycle k + 1 at vd0 + k dvd."""
    pwl = xschem.ramp_pwl(+1, N, PER)
    assert pwl.startswith("pwl(") and pwl.endswith(")")
    pts = re.findall(r"(\S+) '([^']*)'", pwl[4:-1])
    times = [float(t.removesuffix("n")) for t, _ in pts]
    assert times[0] == 0 and times == sorted(times)
    for t0, t1 in zip(times[1::2], times[2::2]):  # each step: its start and its end, ns
        k = int(t0 // PER)
        assert HALF < t0 - k * PER and t1 < (k + 1) * PER, (t0, t1)
    levels = [lvl for _, lvl in pts]
    assert levels[0] == "vcm+(vd0)/2"
    assert levels[-1] == f"vcm+(vd0+{N - 1}*dvd)/2"
    assert len(times) == 1 + 2 * (N - 1)
    assert xschem.ramp_pwl(-1, N, PER).count("vcm-(") == len(levels)


# bisection

@pytest.mark.parametrize("vcm", [0.6, 0.9, 1.2])
def test_bisection_ends_within_1_mV_where_the_hand_rule_does(tmp_path: Path, vcm: float) -> None:
    res, c = run(tmp_path, f"b{vcm}", vcm=vcm, thr_mV=-12.34)
    assert res.measures["bisect_mV"] == pytest.approx(c, abs=TOL)
    assert abs(c + 12.34) < BISECT_MV / 2
    assert res.measures["decisions"] - 2 * N == N_BISECT
    assert res.measures["vos_mV"] == pytest.approx(cell_mV(0.1) + c, abs=TOL)


@pytest.mark.parametrize("vcm, thr_mV, found", [
    (0.6, 1150.0, True), (0.6, -1150.0, True), (1.2, 1150.0, True), (1.2, -1150.0, True),
    (0.6, 1250.0, False), (1.2, -1250.0, False),
], ids=["0.6+1.15", "0.6-1.15", "1.2+1.15", "1.2-1.15", "0.6+1.25", "1.2-1.25"])
def test_the_whole_differential_range_is_searched(tmp_path: Path, vcm: float, thr_mV: float, found: bool) -> None:
    """An offset of hundreds of mV (w_halved at vcm 1.2 needs 328 mV) is found, up
    to the rails (vd_max = 1.2 V at vcm 0.6 and 1.2). The slides reach REACH_MV past the bisection's
    end, and beyond that the run is void."""
    res, _ = run(tmp_path, "r", vcm=vcm, thr_mV=thr_mV, up_mV=None, down_mV=None)
    if found:
        assert res.measures["vos_mV"] == pytest.approx(thr_mV, abs=STEP_MV / 2 + TOL)
    else:
        assert void(res)


@pytest.mark.parametrize("thr_mV", [7.3, -7.3])
def test_sign_positive_when_inp_must_exceed_inn(tmp_path: Path, thr_mV: float) -> None:
    res, _ = run(tmp_path, "s", thr_mV=thr_mV, up_mV=None, down_mV=None)
    assert res.measures["vos_mV"] == pytest.approx(thr_mV, abs=STEP_MV / 2 + TOL)
    assert res.measures["flips_up"] == 1 and res.measures["flips_down"] == 1


# ramps

@pytest.mark.parametrize("ramp", ["up", "down"])
@pytest.mark.parametrize("rel_mV", [2.9, -2.9])
def test_crossing_just_inside_a_ramp(tmp_path: Path, ramp: str, rel_mV: float) -> None:
    other = 0.1
    kw = {"up_mV": rel_mV, "down_mV": other} if ramp == "up" else {"up_mV": other, "down_mV": rel_mV}
    res, c = run(tmp_path, "in", **kw)
    assert res.measures[f"{ramp}_mV"] - c == pytest.approx(cell_mV(rel_mV), abs=TOL)
    assert abs(cell_mV(rel_mV)) == pytest.approx(RAMP_MV - STEP_MV / 2)
    want = (cell_mV(kw["up_mV"]) + cell_mV(kw["down_mV"])) / 2 + c
    assert res.measures["vos_mV"] == pytest.approx(want, abs=TOL)
    assert res.measures["slides_up"] == 0 and res.measures["slides_down"] == 0
    assert res.measures["decisions"] == N_BISECT + 2 * N


def one_ramp(ramp: str, rel_mV: float) -> dict[str, float]:
    """Thresholds for run(): rel_mV on the named ramp, 0.1 mV on the other."""
    return {"up_mV": rel_mV, "down_mV": 0.1} if ramp == "up" else {"up_mV": 0.1, "down_mV": rel_mV}


@pytest.mark.parametrize("ramp", ["up", "down"])
@pytest.mark.parametrize("rel_mV", [3.1, -3.1])
def test_crossing_just_outside_a_ramp_is_found_after_one_slide(tmp_path: Path, ramp: str, rel_mV: float) -> None:
    """Every decision of that ramp reads one way, so it is run once more a ramp's length further on
    and crosses there, in the middle of the step that holds the threshold."""
    kw = one_ramp(ramp, rel_mV)
    res, c = run(tmp_path, "out", **kw)
    assert res.measures[f"{ramp}_mV"] - c == pytest.approx(cell_mV(rel_mV), abs=TOL)
    assert abs(cell_mV(rel_mV)) == pytest.approx(RAMP_MV + STEP_MV / 2)
    want = (cell_mV(kw["up_mV"]) + cell_mV(kw["down_mV"])) / 2 + c
    assert res.measures["vos_mV"] == pytest.approx(want, abs=TOL)
    other = "down" if ramp == "up" else "up"
    assert res.measures[f"slides_{ramp}"] == 1 and res.measures[f"slides_{other}"] == 0
    assert res.measures["decisions"] == N_BISECT + 3 * N


@pytest.mark.parametrize("ramp", ["up", "down"])
@pytest.mark.parametrize("rel_mV", [REACH_MV - 0.1, -(REACH_MV - 0.1), REACH_MV + 0.1, -(REACH_MV + 0.1)],
                         ids=["+inside", "-inside", "+outside", "-outside"])
def test_crossing_at_the_reach_of_the_last_slide(tmp_path: Path, ramp: str, rel_mV: float) -> None:
    """0.1 mV inside the last slide's end the crossing is found after SLIDES slides. 0.1 mV past it
    the last run still reads all one way, and the run is void."""
    kw = one_ramp(ramp, rel_mV)
    res, c = run(tmp_path, "reach", **kw)
    other = "down" if ramp == "up" else "up"
    assert res.measures[f"slides_{ramp}"] == SLIDES and res.measures[f"slides_{other}"] == 0
    assert res.measures["decisions"] == N_BISECT + (2 + SLIDES) * N
    if abs(rel_mV) < REACH_MV:
        assert res.measures[f"{ramp}_mV"] - c == pytest.approx(cell_mV(rel_mV), abs=TOL)
        assert abs(cell_mV(rel_mV)) == pytest.approx(REACH_MV - STEP_MV / 2)
        assert res.measures[f"flips_{ramp}"] == 1
        want = (cell_mV(kw["up_mV"]) + cell_mV(kw["down_mV"])) / 2 + c
        assert res.measures["vos_mV"] == pytest.approx(want, abs=TOL)
    else:
        assert res.measures[f"flips_{ramp}"] == 0
        assert void(res)
        with pytest.raises(SitlatchError, match="vos_mv"):
            res.measures["vos_mV"]


@pytest.mark.parametrize("up_mV, down_mV", [(1.1, -0.9), (-0.9, 1.1)], ids=["up_above", "up_below"])
def test_unequal_up_and_down_crossings_average(tmp_path: Path, up_mV: float, down_mV: float) -> None:
    res, c = run(tmp_path, "h", up_mV=up_mV, down_mV=down_mV)
    assert res.measures["up_mV"] - c == pytest.approx(cell_mV(up_mV), abs=TOL)
    assert res.measures["down_mV"] - c == pytest.approx(cell_mV(down_mV), abs=TOL)
    assert res.measures["vos_mV"] - c == pytest.approx((1.125 - 0.875) / 2, abs=TOL)


def alternating_decisions(c_mV: float, thr_mV: float, sign: int, alt_mV: float) -> list[int]:
    """The alternating comparator on a ramp: cycle k + 1 (k = 0 .. N - 1) at vd = c -+ RAMP_MV +- k
    STEP_MV against thr - alt_mV in even cycles and thr + alt_mV in odd ones."""
    out = []
    for k in range(N):
        vd = c_mV + sign * (-RAMP_MV + k * STEP_MV)
        out.append(int(vd > thr_mV + (alt_mV if (k + 1) % 2 else -alt_mV)))
    return out


def test_alternating_stretch_inside_the_ramps_reads_its_middle(tmp_path: Path) -> None:
    """A comparator that alternates cycle by cycle within 1 mV of its threshold (a memory of its last
    decision): each ramp reads the middle of the alternating stretch, by count."""
    thr_mV, alt_mV = 0.37, 1.0
    res, c = run(tmp_path, "alt", thr_mV=thr_mV, up_mV=None, down_mV=None, out="alternating", alt_mV=alt_mV)
    up = alternating_decisions(c, thr_mV, +1, alt_mV)
    down = alternating_decisions(c, thr_mV, -1, alt_mV)
    assert res.measures["flips_up"] == sum(a != b for a, b in zip(up, up[1:])) > 4
    assert res.measures["flips_down"] == sum(a != b for a, b in zip(down, down[1:])) > 4
    want_up = c - RAMP_MV + (up.count(0) - 0.5) * STEP_MV
    want_down = c + RAMP_MV - (down.count(1) - 0.5) * STEP_MV
    assert res.measures["up_mV"] == pytest.approx(want_up, abs=TOL)
    assert res.measures["down_mV"] == pytest.approx(want_down, abs=TOL)
    assert res.measures["vos_mV"] == pytest.approx((want_up + want_down) / 2, abs=TOL)
    assert abs(res.measures["vos_mV"] - thr_mV) <= STEP_MV
    assert res.measures["slides_up"] == 0 and res.measures["slides_down"] == 0


@pytest.mark.parametrize("rel_mV", [8.6, 9.0, 9.4])
def test_an_alternating_stretch_across_a_slid_ramps_end_is_recentred(tmp_path: Path, rel_mV: float) -> None:
    """A comparator alternating within 1 mV of a threshold 8.6 to 9.4 mV from c (the same on both ramps):
    each ramp slides once, ends inside the stretch with mixed decisions, and is run again centred on its
    first change of decision, which holds the stretch whole. Read within a step of the threshold."""
    res, c = run(tmp_path, "recentre", thr_mV=0.37, up_mV=rel_mV, down_mV=rel_mV, out="alternating", alt_mV=1.0)
    assert res.measures["slides_up"] == 2 and res.measures["slides_down"] == 2
    assert res.measures["vos_mV"] == pytest.approx(c + rel_mV, abs=STEP_MV)


def test_alternating_stretch_wider_than_the_ramps_voids_the_run(tmp_path: Path) -> None:
    """Alternating within 4 mV of the threshold: the ramps (+-3 mV) start and end inside the stretch, so
    neither runs from its own side to the other. Both ramps read 0 at their first and last decisions,
    and alternate between. The bench slides only a ramp whose decisions all read one way, so neither
    slides and the run is void. Had the up ramp been slid on its last decision (on its starting side)
    and the down ramp on its first (on its far side), both would have moved 6 mV up onto the upper
    edge of the stretch and read it, about 3.4 mV above the middle (3.8 mV against 0.37 mV)."""
    res, c = run(tmp_path, "alt4", thr_mV=0.37, up_mV=None, down_mV=None, out="alternating", alt_mV=4.0)
    up = alternating_decisions(c, 0.37, +1, 4.0)
    down = alternating_decisions(c, 0.37, -1, 4.0)
    assert up[0] == up[-1] == down[0] == down[-1] == 0 and 0 < sum(up) < N and 0 < sum(down) < N
    assert res.measures["flips_up"] == N - 1 and res.measures["flips_down"] == N - 1
    assert res.measures["slides_up"] == 0 and res.measures["slides_down"] == 0
    assert void(res)


@pytest.mark.parametrize("out", ["high", "low", "inverted", "undecided"])
def test_a_comparator_that_never_flips_voids_the_run(tmp_path: Path, out: str) -> None:
    """Each ramp reads all one way (inverted: the bisection ends at a rail, past the threshold), so it
    takes every slide and still does not cross."""
    res, _ = run(tmp_path, out, thr_mV=0.37, up_mV=None, down_mV=None, out=out)
    assert res.measures["slides_up"] == SLIDES and res.measures["slides_down"] == SLIDES
    assert res.measures["flips_up"] == 0 and res.measures["flips_down"] == 0
    assert res.measures["decisions"] == N_BISECT + 2 * (1 + SLIDES) * N
    assert void(res)


def test_missing_output_fails(tmp_path: Path) -> None:
    """No node outn at all (its source and load left out): ngspice cannot solve, and the run fails."""
    deck = standin(0.0, 0.0, 0.0, drop=("Boutn", "Rn "))
    assert " outn 0" not in deck
    with pytest.raises(SitlatchError, match="did not converge"):
        ngspice.run(deck, tmp_path / "no_outn")


def test_garbled_common_mode_fails(tmp_path: Path) -> None:
    deck = standin(0.0, 0.0, 0.0).replace(".param vcm=0.9\n.end", ".param vcm=abc\n.end")
    assert ".param vcm=abc" in deck
    with pytest.raises(SitlatchError, match="abc"):
        ngspice.run(deck, tmp_path / "garbled")


# on the schematic

def bench_deck(header: str, patch: tuple[str, str] | None = None, vcm: float = 0.9) -> str:
    """The committed bench's deck with the first cut's subcircuit for its own copy of the block's,
    optionally patched (one instance line's start replaced)."""
    for path, how in ((DECK, "run `make netlists`"), (FIRST_CUT, "the first cut's netlist is a committed case")):
        if not path.is_file():
            raise SitlatchError(f"{path}: missing; {how}")
    title, body = DECK.read_text().split("\n", 1)
    block = re.findall(r"(?ms)^\.subckt dtdc .*?^\.ends$", FIRST_CUT.read_text())
    if len(block) != 1 or len(re.findall(r"(?ms)^\.subckt dtdc .*?^\.ends$", body)) != 1:
        raise SitlatchError(f"{DECK}, {FIRST_CUT}: not one .subckt dtdc each")
    body = re.sub(r"(?ms)^\.subckt dtdc .*?^\.ends$", lambda _: block[0], body)
    if patch:
        old, new = patch
        if body.count(old) != 1:
            raise SitlatchError(f"{FIRST_CUT}: '{old}' is not one line of the subcircuit")
        body = body.replace(old, new)
    body = body.rstrip()
    assert body.endswith(".end")
    return f"{title}\n{header}{body[:-4]}.param vcm={vcm}\n.end\n"


def test_the_sample_holds_across_alterparam_and_reset(tmp_path: Path) -> None:
    """The method rests on it: at a fixed seed (tt_mm), fn - fp 400 ps into an evaluation phase at
    vd = 0 reads the same after alterparam to 5 mV, reset, a transient, and back; another seed reads
    otherwise (the mismatch acts)."""
    control = "\n".join([
        ".control", "save v(fn_fp)",
        "alterparam vd0 = 0", "reset", "tran 2p 0.45n", "meas tran a find v(fn_fp) at=0.4n",
        "alterparam vd0 = 5m", "reset", "tran 2p 0.45n", "meas tran b find v(fn_fp) at=0.4n",
        "alterparam vd0 = 0", "reset", "tran 2p 0.45n", "meas tran c find v(fn_fp) at=0.4n",
        ".endc"])
    found = {}
    for seed in (7, 8):
        hdr = ngspice.header("tt", 27, mismatch=True) + f".option seed={seed}\n"
        deck = re.sub(r"(?ms)^\.control$.*?^\.endc$", "Bfnfp fn_fp 0 V = v(xdut.fn)-v(xdut.fp)\n" + control,
                      bench_deck(hdr))
        assert "meas tran c " in deck and "alterparam vd0 = $&mid" not in deck
        m = ngspice.run(deck, tmp_path / f"seed{seed}").measures
        assert m["a"] == m["c"], (seed, m["a"], m["c"])
        assert m["a"] != m["b"]
        found[seed] = m["a"]
    assert abs(found[7] - found[8]) > 1e-4, found


def test_a_known_vt_shift_reads_with_its_sign(tmp_path: Path) -> None:
    """The first cut's schematic (one NMOS input pair, M1 on inn and M2 on inp), tt, vcm 0.9 V, no
    mismatch: a 3 mV source in series with M1's gate needs inp 3 mV higher, so vos_mV rises by 3 mV; in
    series with M2's gate it falls by 3 mV. Each within 0.5 mV of its shift, on top of the reading with
    no shift. (The sized design's complementary input would share a shift between its two pairs.)"""
    hdr = ngspice.header("tt", 27)
    base = ngspice.run(bench_deck(hdr), tmp_path / "base").measures["vos_mV"]
    m1 = ngspice.run(bench_deck(hdr, ("XM1 xn inn tail", "Vsh1 inn_sh inn 3m\nXM1 xn inn_sh tail")),
                     tmp_path / "m1").measures["vos_mV"]
    m2 = ngspice.run(bench_deck(hdr, ("XM2 xp inp tail", "Vsh2 inp_sh inp 3m\nXM2 xp inp_sh tail")),
                     tmp_path / "m2").measures["vos_mV"]
    assert m1 - base == pytest.approx(3.0, abs=0.5), (base, m1)
    assert m2 - base == pytest.approx(-3.0, abs=0.5), (base, m2)
