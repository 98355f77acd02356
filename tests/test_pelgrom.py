from __future__ import annotations

import concurrent.futures
import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy.optimize import brentq

from sitlatch import SitlatchError, kit, pelgrom
from sitlatch.pelgrom import Law, Spread

CASES = Path(__file__).parent / "cases" / "pelgrom"
HAND = CASES / "samples_hand.csv"  # made-up VT values, the hand calculation in its header
RUN = CASES / "spreads_run.csv"  # a full run's spreads, made by make_spreads.py beside it
HEAD = {"format": pelgrom.FORMAT, "generator": "sitlatch.pelgrom", "kit": "sky130A", "kit_version": "test",
        "flavour": "nfet_01v8", "model": "sky130_fd_pr__nfet_01v8", "plan": pelgrom.PLAN.header()}
PURE = Law(7.0, 0.0, 0.0, 0.0)
NFET_LIKE = Law(4.5, 0.065, 0.25, 0.056)


def made_up(law: Law, dev: dict[tuple[float, float], float] | None = None, n: int = 100,
            plan: pelgrom.Plan = pelgrom.PLAN) -> list[Spread]:
    """Spreads of the plan's geometries that follow `law` exactly, times (1 + dev) where given."""
    dev = dev or {}
    out = []
    for w, l, role in plan.geometries:
        pair = float(law.sigma_pair(w, l)) * (1 + dev.get((w, l), 0.0))
        out.append(Spread(w, l, role, n, 0.5, pair / math.sqrt(2), 0.1 * pair / 10, -0.99))
    return out


def run_spreads(flavour: str) -> list[Spread]:
    df = pd.read_csv(RUN, comment="#")
    df = df[df["flavour"] == flavour]
    assert len(df) == len(pelgrom.PLAN.for_flavour(flavour).geometries), f"{RUN}: {flavour} rows"
    return [Spread(r.w_um, r.l_um, r.role, int(r.n), r.vt_mean_V, r.sigma_vt_single_mV, r.sigma_beta_single_pct,
                   r.corr_vt_beta) for r in df.itertuples()]


# hand calculation

def test_pair_coefficient_against_the_hand_calculation() -> None:
    sp = {(s.w_um, s.l_um): s for s in pelgrom.spreads(pelgrom.read_samples(HAND))}
    big = sp[(8.0, 0.5)]
    single = math.sqrt(((0.500 - 0.5) ** 2 + (0.502 - 0.5) ** 2 + (0.498 - 0.5) ** 2 + 0) / 3) * 1e3
    assert single == pytest.approx(1.63299, abs=1e-5)
    assert big.sigma_vt_single_mV == pytest.approx(single, rel=1e-9)
    assert big.sigma_vt_pair_mV == pytest.approx(2.30940, abs=1e-5)  # sqrt(2), not 2 and not 1
    assert big.a_vt_pair_mVum == pytest.approx(4.61880, abs=1e-5)  # times sqrt(8 * 0.5) = 2, not 4
    assert big.a_beta_pair_pctum == pytest.approx(4.61880, abs=1e-5)
    assert big.corr_vt_beta == pytest.approx(1.0)
    assert big.n == 4 and big.vt_mean_V == pytest.approx(0.5) and big.role == "fit"
    small = sp[(2.0, 0.5)]
    assert small.a_vt_pair_mVum == pytest.approx(10 * math.sqrt(2), rel=1e-9) and small.role == "check"


def test_identical_instances_are_refused() -> None:
    with pytest.raises(SitlatchError, match="same VT: no mismatch was drawn"):
        Spread.from_samples(1.0, 0.5, "fit", np.full(5, 0.45), np.full(5, 1e-5))


# samples file: missing and garbled

def test_missing_samples_file(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no such samples file"):
        pelgrom.read_samples(tmp_path / "samples.csv")


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("vt_V,", "vt,"), "no column 'vt_V'"),
    (lambda t: t.replace(",id_beta_A", ""), "no column 'id_beta_A'"),
    (lambda t: t.replace("0.502,", "nan,"), "row 3, column vt_V: 'nan' is not a finite number"),
    (lambda t: t.replace("0.502,", "0.5o2,"), "row 3, column vt_V: '0.5o2' is not a finite number"),
    (lambda t: t.replace("1.02e-4", ""), "row 3, column id_beta_A"),
    (lambda t: t.replace(",check,", ",chek,"), "role 'chek'"),
    (lambda t: "\n".join(t.splitlines()[:6]) + "\n", "no samples"),
    (lambda t: "\x00\x01garbage\n\x02", "no column|not a readable samples CSV"),
])
def test_garbled_samples_are_refused(tmp_path: Path, edit, match: str) -> None:
    path = tmp_path / "samples.csv"
    path.write_text(edit(HAND.read_text()))
    with pytest.raises(SitlatchError, match=match):
        pelgrom.read_samples(path)


# the fit and its residual

def test_fit_recovers_a_law_with_length_and_width_terms() -> None:
    f = pelgrom.fit("nfet_01v8", made_up(NFET_LIKE), HEAD)
    assert f.res.rms < 1e-6 and f.res.max < 1e-6
    for w, l, _ in pelgrom.PLAN.geometries:
        assert float(f.vt.sigma_pair(w, l)) == pytest.approx(float(NFET_LIKE.sigma_pair(w, l)), rel=1e-6)
    assert (f.vt.a, f.vt.l0_um, f.vt.w0_um, f.vt.s0_um2) == pytest.approx((4.5, 0.065, 0.25, 0.056), rel=1e-3)


def _rms_case(target: float) -> tuple[list[Spread], float]:
    """Pure-law spreads times exp(-d) at the ten smallest fitted areas and exp(+d) at the ten largest:
    the fit keeps A (the log mean is unchanged) and L0 = W0 = S0 = 0 (the pattern is shallower than the
    law, which those terms cannot follow), so the rms is sqrt(((e^d - 1)^2 + (e^-d - 1)^2) / 2)."""
    def rms(d: float) -> float:
        return math.sqrt(((math.exp(d) - 1) ** 2 + (math.exp(-d) - 1) ** 2) / 2)

    d = brentq(lambda x: rms(x) - target, 1e-6, 1.0)
    fitted = [(w, l) for w, l, role in pelgrom.PLAN.geometries if role == "fit"]
    order = np.argsort([w * l for w, l in fitted], kind="stable")
    dev = {fitted[k]: math.exp(-d if i < len(order) // 2 else d) - 1 for i, k in enumerate(order)}
    return made_up(PURE, dev), rms(d)


def test_rms_just_inside_the_bound_passes() -> None:
    sp, want = _rms_case(pelgrom.RMS_MAX - 0.0005)
    f = pelgrom.fit("nfet_01v8_lvt", sp, HEAD)
    assert f.res.rms == pytest.approx(want, abs=1e-6)
    assert f.vt.a == pytest.approx(7.0, rel=1e-6) and max(f.vt.l0_um, f.vt.w0_um, f.vt.s0_um2) < 1e-6


def test_rms_just_past_the_bound_fails() -> None:
    sp, want = _rms_case(pelgrom.RMS_MAX + 0.0005)
    assert want > pelgrom.RMS_MAX
    with pytest.raises(SitlatchError, match=r"nfet_01v8_lvt: the VT law misses the measured spreads by an rms "
                                            r"of 15\.1% \(bound 15%\)"):
        pelgrom.fit("nfet_01v8_lvt", sp, HEAD)


@pytest.mark.parametrize("dev", [0.345, -0.345])
def test_one_geometry_just_inside_the_bound_passes(dev: float) -> None:
    f = pelgrom.fit("pfet_01v8", made_up(PURE, {(4.0, 0.75): dev}), HEAD)
    assert f.res.max == pytest.approx(abs(dev), rel=1e-6)
    assert (f.res.worst.w_um, f.res.worst.l_um) == (4.0, 0.75)


@pytest.mark.parametrize("dev", [0.355, -0.355])
def test_one_geometry_just_past_the_bound_fails(dev: float) -> None:
    with pytest.raises(SitlatchError, match=r"misses the measured spread at W=4 L=0\.75 um \(check\) by 35\.5% "
                                            r"\(bound 35%"):
        pelgrom.fit("pfet_01v8", made_up(PURE, {(4.0, 0.75): dev}), HEAD)


@pytest.mark.parametrize("first, second, worst", [(0.36, 0.20, "W=1 L=0.35"), (0.20, 0.36, "W=4 L=0.75")])
def test_the_worse_of_two_checks_is_named_in_both_orders(first: float, second: float, worst: str) -> None:
    with pytest.raises(SitlatchError, match=f"at {worst} um \\(check\\) by 36.0%"):
        pelgrom.fit("pfet_01v8", made_up(PURE, {(1.0, 0.35): first, (4.0, 0.75): second}), HEAD)


def test_the_measured_run_passes_and_the_sqrt_wl_to_wl_fault_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    """Design review R8: with W*L in place of sqrt(W*L), the refit of the same spreads must fail."""
    for fl in pelgrom.FLAVOURS:
        f = pelgrom.fit(fl, run_spreads(fl), HEAD)
        assert f.res.rms < pelgrom.RMS_MAX and f.res.max < pelgrom.DEV_MAX
    monkeypatch.setattr(pelgrom, "area_term", lambda w, l: np.multiply(w, l))
    for fl in pelgrom.FLAVOURS:
        with pytest.raises(SitlatchError, match="the VT law misses the measured spreads by an rms of"):
            pelgrom.fit(fl, run_spreads(fl), HEAD)


def test_the_input_pair_sigma_from_the_run() -> None:
    f = pelgrom.fit("nfet_01v8_lvt", run_spreads("nfet_01v8_lvt"), HEAD)
    pair_mV = pelgrom.sigma_vt_pair_mV({"nfet_01v8_lvt": f}, "nfet_01v8_lvt", 8.0, 0.5)
    assert pair_mV == pytest.approx(f.vt.a / 2.0, rel=1e-9)  # sqrt(8 * 0.5) = 2; L0 = W0 = S0 = 0 for lvt
    assert 3.0 < pair_mV < 4.5  # the kit's 5.456 mV*um single device: 7.72 / 2 = 3.86 mV


def test_too_few_instances_or_geometries_or_no_16x_areas_are_refused() -> None:
    with pytest.raises(SitlatchError, match="99 instances; 100 or more"):
        pelgrom.fit("nfet_01v8", made_up(PURE, n=99), HEAD)
    sp = [s for s in made_up(PURE) if not (s.l_um == 0.5 and s.w_um in (6.72, 26.88))]
    with pytest.raises(SitlatchError, match="L=0.5 um: fitted areas 0.21 to 0.84 um2; two 16x apart"):
        pelgrom.fit("nfet_01v8", sp, HEAD)
    with pytest.raises(SitlatchError, match="2 fitted geometries; three or more"):
        pelgrom.fit("nfet_01v8", made_up(PURE)[:2], HEAD)


@pytest.mark.parametrize("big_first", [True, False])
def test_beta_bound_is_the_largest_in_either_order(big_first: bool) -> None:
    sp = made_up(PURE)
    a, b = sp[0], sp[5]
    big = Spread(a.w_um, a.l_um, a.role, a.n, a.vt_mean_V, a.sigma_vt_single_mV, 0.9, -1.0)
    less = Spread(b.w_um, b.l_um, b.role, b.n, b.vt_mean_V, b.sigma_vt_single_mV, 0.9, -1.0)
    sp[0], sp[5] = (big, less) if big_first else (less, big)
    f = pelgrom.fit("nfet_01v8", sp, HEAD)
    want = max(sp[0].a_beta_pair_pctum, sp[5].a_beta_pair_pctum)
    assert f.beta_bound_pctum == pytest.approx(want)
    assert f.beta_worst in (sp[0], sp[5]) and f.beta_worst.a_beta_pair_pctum == want
    assert pelgrom.sigma_beta_pair_pct({"nfet_01v8": f}, "nfet_01v8", 2.0, 0.5) == pytest.approx(want)


# lookup and its range

@pytest.fixture(scope="module")
def fits() -> dict[str, pelgrom.Fit]:
    return {"nfet_01v8": pelgrom.fit("nfet_01v8", made_up(NFET_LIKE), HEAD)}


def test_lookup_inside_the_range_and_on_its_edges(fits: dict[str, pelgrom.Fit]) -> None:
    for w, l in ((8.0, 0.5), (0.42, 0.15), (26.88, 2.0), (0.42, 2.0), (26.88, 0.15)):
        assert pelgrom.sigma_vt_pair_mV(fits, "nfet_01v8", w, l) == pytest.approx(float(NFET_LIKE.sigma_pair(w, l)),
                                                                                  rel=1e-6)


@pytest.mark.parametrize("w, l, what", [(0.419, 0.5, "W = 0.419"), (26.89, 0.5, "W = 26.89"),
                                        (2.0, 0.149, "L = 0.149"), (2.0, 2.001, "L = 2.001")])
def test_lookup_just_outside_the_range_is_refused(fits: dict[str, pelgrom.Fit], w: float, l: float, what: str) -> None:
    with pytest.raises(SitlatchError, match=f"{what} um is outside the fitted range .*no extrapolation"):
        pelgrom.sigma_vt_pair_mV(fits, "nfet_01v8", w, l)
    with pytest.raises(SitlatchError, match=f"{what} um is outside the fitted range"):
        pelgrom.sigma_beta_pair_pct(fits, "nfet_01v8", w, l)


def test_lookup_of_a_flavour_not_fitted_or_unknown(fits: dict[str, pelgrom.Fit]) -> None:
    with pytest.raises(SitlatchError, match="pfet_01v8: no Pelgrom fit loaded"):
        pelgrom.sigma_vt_pair_mV(fits, "pfet_01v8", 1.0, 0.5)
    with pytest.raises(SitlatchError, match="device flavour 'nfet_99v9'"):
        pelgrom.sigma_vt_pair_mV(fits, "nfet_99v9", 1.0, 0.5)


# the stored file

@pytest.fixture
def stored(tmp_path: Path) -> Path:
    f = pelgrom.fit("nfet_01v8", made_up(NFET_LIKE), {**HEAD, "kit_version": kit.kit_version()}, {"date": "test"})
    return pelgrom.write_json(tmp_path / "nfet_01v8.json", f.to_json())


def test_stored_fit_reads_back(stored: Path) -> None:
    f = pelgrom.load(stored, expect=pelgrom.header("nfet_01v8"))
    assert f.vt.a == pytest.approx(4.5, rel=1e-3) and len(f.spreads) == len(pelgrom.PLAN.geometries)
    data = json.loads(stored.read_text())
    assert data["plan"]["seed"] == pelgrom.SEED and data["plan"]["instances"] == 100
    assert data["kit_version"] == kit.kit_version() and data["vt"]["rms"] < 1e-6


@pytest.mark.parametrize("key, value", [("kit_version", "sky130A/sky130_fd_pr@0000"),
                                        ("plan", {**pelgrom.PLAN.header(), "seed": pelgrom.SEED + 1}),
                                        ("plan", {**pelgrom.PLAN.header(), "instances": 200}),
                                        ("kit", "nokit")])
def test_stale_fit_is_refused(stored: Path, key: str, value: object) -> None:
    with pytest.raises(SitlatchError, match=f"{key} is .* expected; rebuild it"):
        pelgrom.load(stored, expect={**pelgrom.header("nfet_01v8"), key: value})


def _edit(path: Path, change) -> Path:
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, match", [
    (lambda d: d["vt"].pop("a_pair_mVum"), "KeyError: 'a_pair_mVum'"),
    (lambda d: d["geometries"][3].pop("sigma_vt_single_mV"), "KeyError: 'sigma_vt_single_mV'"),
    (lambda d: d["geometries"][3].update(sigma_vt_pair_mV=2 * d["geometries"][3]["sigma_vt_single_mV"]),
     "is not sqrt\\(2\\)"),
    (lambda d: d["vt"].update(a_pair_mVum=d["vt"]["a_pair_mVum"] * 1.2), "misses the measured spreads by an rms"),
    (lambda d: d["vt"].update(w0_um=-0.1), "L0, W0, S0 >= 0"),
    (lambda d: d["beta"].update(bound_pair_pctum=0.001), "beta bound 0.001 .*is not the largest"),
    (lambda d: d.update(format=99), "fit format 99"),
])
def test_garbled_or_tampered_fit_is_refused(stored: Path, change, match: str) -> None:
    with pytest.raises(SitlatchError, match=match):
        pelgrom.load(_edit(stored, change))


def test_nan_missing_and_garbled_json_are_refused(stored: Path, tmp_path: Path) -> None:
    text = stored.read_text()
    k = text.index('"sigma_vt_single_mV": ') + len('"sigma_vt_single_mV": ')
    nan = tmp_path / "nan.json"
    nan.write_text(text[:k] + "NaN" + text[text.index(",", k):])
    with pytest.raises(SitlatchError, match="NaN stands where a number must"):
        pelgrom.load(nan)
    cut = tmp_path / "cut.json"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(SitlatchError, match="not a readable Pelgrom fit"):
        pelgrom.load(cut)
    with pytest.raises(SitlatchError, match="no such Pelgrom fit; build it with `sitlatch pelgrom`"):
        pelgrom.load(tmp_path / "none.json")


def test_failed_write_leaves_the_old_fit_and_no_temporary(stored: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    before = stored.read_bytes()

    def broken(*_a: object, **_k: object) -> None:
        raise OSError("disk full")

    monkeypatch.setattr(json, "dump", broken)
    with pytest.raises(OSError, match="disk full"):
        pelgrom.write_json(stored, {"x": 1})
    assert stored.read_bytes() == before
    assert sorted(p.name for p in stored.parent.iterdir()) == [stored.name]


# build: stale rebuilt, never read

SMALL = pelgrom.Plan(fit_w_um=(0.5, 2.0, 8.0), fit_l_um=(0.5,), check_wl_um=(), instances=100)


def test_stale_fit_is_rebuilt_not_read(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """build_all with the ngspice step replaced by exact made-up samples (standardised normal draws)."""
    z = np.random.default_rng(1).standard_normal(SMALL.instances)
    z = (z - z.mean()) / z.std(ddof=1)
    calls: list[str] = []

    def fake_measure(flavour, name, seed, geoms, instances, workdir, timeout_s=900):
        calls.append(name)
        rows = [pd.DataFrame({"w_um": w, "l_um": l, "role": role, "instance": np.arange(instances),
                              "vt_V": 0.5 + z * float(PURE.sigma_pair(w, l)) / math.sqrt(2) / 1e3,
                              "id_beta_A": 1e-5 * (1 - 0.001 * z)}) for w, l, role in geoms]
        return pd.concat(rows, ignore_index=True)

    monkeypatch.setattr(pelgrom, "measure", fake_measure)
    fits = pelgrom.build_all(("nfet_01v8_lvt",), SMALL, where=tmp_path, jobs=1)
    assert calls == ["deck0"]
    for w in SMALL.fit_w_um:  # one L: A and L0 are one product here, so the law is compared, not A
        assert float(fits["nfet_01v8_lvt"].vt.sigma_pair(w, 0.5)) == pytest.approx(float(PURE.sigma_pair(w, 0.5)),
                                                                                  rel=1e-6)
    path = pelgrom.fit_path("nfet_01v8_lvt", tmp_path)
    assert (tmp_path / "work" / "nfet_01v8_lvt" / "samples.csv").is_file()
    pelgrom.build_all(("nfet_01v8_lvt",), SMALL, where=tmp_path, jobs=1)
    assert calls == ["deck0"]  # up to date: read, not rebuilt
    _edit(path, lambda d: d.update(kit_version="sky130A/sky130_fd_pr@0000"))
    again = pelgrom.build_all(("nfet_01v8_lvt",), SMALL, where=tmp_path, jobs=1)
    assert calls == ["deck0", "deck0"] and again["nfet_01v8_lvt"].head["kit_version"] == kit.kit_version()
    _edit(path, lambda d: d["plan"].update(seed=1))
    pelgrom.build_all(("nfet_01v8_lvt",), SMALL, where=tmp_path, jobs=1)
    assert len(calls) == 3 and json.loads(path.read_text())["plan"]["seed"] == pelgrom.SEED


def test_a_failed_fit_writes_no_file(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    def flat(flavour, name, seed, geoms, instances, workdir, timeout_s=900):
        z = np.tile([-1.0, 1.0], instances // 2)  # the same spread at every area: no area law
        return pd.concat([pd.DataFrame({"w_um": w, "l_um": l, "role": role, "instance": np.arange(instances),
                                        "vt_V": 0.5 + 0.01 * z, "id_beta_A": 1e-5})
                          for w, l, role in geoms], ignore_index=True)

    monkeypatch.setattr(pelgrom, "measure", flat)
    with pytest.raises(SitlatchError, match="the VT law misses"):
        pelgrom.build_all(("nfet_01v8",), SMALL, where=tmp_path, jobs=1)
    assert not pelgrom.fit_path("nfet_01v8", tmp_path).exists()


# decks and their output

def test_decks_hold_at_most_the_limit_and_each_its_own_seed() -> None:
    for fl in pelgrom.FLAVOURS:
        decks = pelgrom.PLAN.decks(fl)
        geoms = [g for _, _, gs in decks for g in gs]
        assert geoms == pelgrom.PLAN.for_flavour(fl).geometries
        assert all(len(gs) * pelgrom.PLAN.instances <= pelgrom.MAX_INSTANCES_PER_DECK for _, _, gs in decks)
    seeds = [s for fl in pelgrom.FLAVOURS for _, s, _ in pelgrom.PLAN.decks(fl)]
    assert len(set(seeds)) == len(seeds)
    for fl, length in pelgrom.DESIGN_L_UM.items():  # two areas 16x apart at each L the designs use
        areas = [w * l for w, l, role in pelgrom.PLAN.for_flavour(fl).geometries if role == "fit" and l == length]
        assert max(areas) / min(areas) >= 16


def test_plan_is_cut_to_a_flavours_least_length() -> None:
    cut = pelgrom.PLAN.for_flavour("pfet_01v8_lvt")  # no model under L 0.35 um
    assert cut.fit_l_um == (0.35, 0.5, 1.0, 2.0)
    assert all(l >= 0.35 for _, l, _ in cut.geometries)
    assert pelgrom.PLAN.for_flavour("nfet_01v8") == pelgrom.PLAN  # nothing cut where the plan fits


def test_deck_text() -> None:
    text = pelgrom.deck("pfet_01v8", [(0.42, 0.15, "fit"), (6.72, 0.15, "fit")], 3, 77)
    assert "tt_mm\n.temp 27\n.option seed=77\n" in text
    assert "Vd d 0 -0.1\n" in text and "dc vg -0.2 -1.7 -0.01\n" in text
    assert "X5 d g 0 0 sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=1\n" in text and "X6 " not in text
    saves = [line for line in text.splitlines() if line.startswith("save ")]
    assert len(saves) == 2 and all(len(s.split()) == 4 for s in saves)
    with pytest.raises(SitlatchError, match="under the flavour's least W 0.42"):
        pelgrom.deck("nfet_01v8_lvt", [(0.4, 0.5, "fit")], 3, 77)


def _curves(vt: np.ndarray, w: float = 1.0, l: float = 0.5) -> tuple[np.ndarray, np.ndarray]:
    """|ID| = I0 W/L exp((VGS - VT)/(1.5 Ut)) below VT, continued linearly (in log) above: made-up."""
    vgs = pelgrom.vgs_grid()
    ids = np.array([pelgrom.I0_A * w / l * np.exp((vgs - v) / 0.039) for v in vt]).T
    return vgs, ids


def test_vt_from_made_up_curves() -> None:
    vgs, ids = _curves(np.array([0.4537, 0.4611]))
    vt, ib = pelgrom.vt_and_beta_current(vgs, ids, 1.0, 0.5, "made-up")
    assert vt == pytest.approx([0.4537, 0.4611], abs=1e-9)  # exact for a log-linear curve
    assert ib == pytest.approx(pelgrom.I0_A * 2 * math.exp(0.5 / 0.039), rel=0.01)


@pytest.mark.parametrize("curve, match", [
    (lambda ids: np.ones_like(ids) * 1e-6, "does not rise at every step"),  # what an unsaved vector gives
    (lambda ids: ids * 1e-20, "is not reached"),  # VT 1.8 V higher: past the sweep
    (lambda ids: ids * 1e20, "is not reached"),  # VT 1.8 V lower: before the sweep
    (lambda ids: ids * 1e-9, "VT \\+ 0.5 V = 1.758 V is past the sweep's end 1.7 V"),  # VT 1.258 V
])
def test_curves_that_give_no_vt_are_refused(curve, match: str) -> None:
    vgs, ids = _curves(np.array([0.45]))
    with pytest.raises(SitlatchError, match=match):
        pelgrom.vt_and_beta_current(vgs, curve(ids), 1.0, 0.5, "made-up")


def test_sweep_file_missing_short_or_garbled(tmp_path: Path) -> None:
    vgs = np.array([0.2, 0.21])
    with pytest.raises(SitlatchError, match="ngspice wrote no sweep data"):
        pelgrom.read_sweep(tmp_path / "g0.txt", ["a"], vgs)
    (tmp_path / "g0.txt").write_text(" v-sweep a\n0.2 1e-9\n0.21 x\n")
    with pytest.raises(SitlatchError, match="unreadable"):
        pelgrom.read_sweep(tmp_path / "g0.txt", ["a"], vgs)
    (tmp_path / "g0.txt").write_text(" v-sweep a\n0.2 1e-9\n")
    with pytest.raises(SitlatchError, match="2 x 2 expected"):
        pelgrom.read_sweep(tmp_path / "g0.txt", ["a"], vgs)
    (tmp_path / "g0.txt").write_text(" v-sweep a\n0.2 1e-9\n0.22 2e-9\n")
    with pytest.raises(SitlatchError, match="the sweep column is not"):
        pelgrom.read_sweep(tmp_path / "g0.txt", ["a"], vgs)
    with pytest.raises(SitlatchError, match="no column b"):
        pelgrom.read_sweep(tmp_path / "g0.txt", ["b"], vgs)


# kit and flavour

def test_cli_refuses_nokit(capsys: pytest.CaptureFixture[str]) -> None:
    assert pelgrom.main(["--kit", "nokit"]) == 1
    assert "sitlatch pelgrom: kit 'nokit': unknown kit" in capsys.readouterr().err


def test_cli_refuses_an_unknown_flavour(capsys: pytest.CaptureFixture[str]) -> None:
    assert pelgrom.main(["nfet_99v9"]) == 1
    assert "device flavour 'nfet_99v9'" in capsys.readouterr().err


# a small deck in ngspice

def test_each_instance_draws_its_own_mismatch_in_ngspice(tmp_path: Path) -> None:
    """nfet_01v8_lvt at tt_mm: 12 instances of two geometries 16x apart in area, run twice with one seed
    and once with another."""
    geoms = [(0.42, 0.5, "fit"), (6.72, 0.5, "fit")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:  # three runs, three folders
        runs = [pool.submit(pelgrom.measure, "nfet_01v8_lvt", "small", seed, geoms, 12, tmp_path / d)
                for d, seed in (("a", 4242), ("b", 4242), ("c", 4243))]
        a, b, c = (r.result() for r in runs)
    assert np.array_equal(a["vt_V"].to_numpy(), b["vt_V"].to_numpy())  # the seed fixes every draw
    assert not np.any(np.isclose(a["vt_V"].to_numpy(), c["vt_V"].to_numpy(), rtol=0, atol=1e-6))  # and is used
    sp = pelgrom.spreads(a, "small")
    for s, (w, l, _) in zip(sp, geoms):
        vt = a[(a.w_um == w) & (a.l_um == l)]["vt_V"].to_numpy()
        assert len(np.unique(vt)) == len(vt)  # every instance differs from every other
        # single device: the kit's 5.456 mV*um (its sw_mm_vth0 of nfet_01v8_lvt); 12 samples, so loosely
        assert 0.6 < s.sigma_vt_single_mV * math.sqrt(w * l) / 5.456 < 1.5, s
        assert abs(s.sigma_beta_single_pct) < 1.0
    assert 2.0 < sp[0].sigma_vt_single_mV / sp[1].sigma_vt_single_mV < 8.0  # sqrt(16) = 4
