"""The offset prediction of the equations, with the Pelgrom fit of build/pelgrom, held to the
40-sample Monte Carlo reference of the offset bench (designs/dtdc/offset_mc.csv). A miss of the
prediction stands as a listed miss. The refit of the Pelgrom fit from its stored spreads gates, and
the planted fault sqrt_wl fails it with no new simulation."""

from __future__ import annotations

import csv
import math
from pathlib import Path

import pytest

from sitlatch import SitlatchError, pelgrom, prediction
from sitlatch.design import load
from sitlatch.topologies import dtdc as eq

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "designs" / "dtdc" / "offset_mc.csv"


def read_reference(path: Path = REFERENCE) -> dict[float, dict[str, str]]:
    """{vcm: row} of the reference CSV (comment lines start with '#')."""
    if not path.is_file():
        raise SitlatchError(f"{path}: no Monte Carlo reference")
    rows = [r for r in csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#"))]
    out = {}
    for r in rows:
        try:
            vcm = float(r["vcm_V"])
            float(r["sigma_mV"]), int(r["samples"])
        except (KeyError, TypeError, ValueError) as exc:
            raise SitlatchError(f"{path}: unreadable row {r} ({exc})") from None
        out[vcm] = r
    if not out:
        raise SitlatchError(f"{path}: no rows")
    return out


def fits() -> dict[str, pelgrom.Fit]:
    return {fl: pelgrom.load(pelgrom.fit_path(fl), expect=pelgrom.header(fl)) for fl in pelgrom.FLAVOURS}


@pytest.mark.parametrize("flavour", pelgrom.FLAVOURS)
def test_pelgrom_refit_stays_under_its_residual_bound(flavour: str) -> None:
    stored = fits()[flavour]
    again = pelgrom.fit(flavour, stored.spreads, stored.head, stored.made)  # raises above the bound
    assert again.res.rms <= pelgrom.RMS_MAX and again.res.max <= pelgrom.DEV_MAX


def predicted_sigma_mV(vcm: float) -> float:
    f = fits()

    def mismatch(flavour: str, w: float, l: float) -> tuple[float, float]:
        return (pelgrom.sigma_vt_pair_mV(f, flavour, w, l) * 1e-3, pelgrom.sigma_beta_pair_pct(f, flavour, w, l) * 1e-2)

    design = load(ROOT / "designs" / "dtdc" / "design.toml")
    return eq.offset(eq.Devices(design, eq.Condition("tt", 27, vcm=vcm)), mismatch).sigma_mV


MISSES = {0.6: "listed miss sitlatch:prediction: the equations read 3.99 mV against the Monte Carlo's 2.24 mV "
               "at vcm 0.6 (+78%)"}


@pytest.mark.parametrize("vcm", [pytest.param(0.6, marks=pytest.mark.xfail(
    strict=True, raises=AssertionError, reason=MISSES[0.6])), 1.2])
def test_prediction_within_30_percent_of_the_monte_carlo(vcm: float) -> None:
    ref = read_reference()
    if vcm not in ref:
        raise SitlatchError(f"{REFERENCE}: no row at vcm {vcm}")
    sigma = float(ref[vcm]["sigma_mV"])
    pred = predicted_sigma_mV(vcm)
    assert prediction.within(pred, sigma), (
        f"offset prediction misses the Monte Carlo at vcm {vcm}: predicted {pred:.2f} mV against "
        f"{sigma:.2f} mV ({ref[vcm]['run']}), {prediction.deviation(pred, sigma):+.0%}, "
        f"outside {prediction.TOLERANCE:.0%}")


def test_reference_reader_fails_on_missing_or_garbled(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no Monte Carlo reference"):
        read_reference(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("vcm_V,sigma_mV,samples,run\n0.6,x,40,r\n")
    with pytest.raises(SitlatchError, match="unreadable row"):
        read_reference(bad)
    bad.write_text("# only a comment\nvcm_V,sigma_mV,samples,run\n")
    with pytest.raises(SitlatchError, match="no rows"):
        read_reference(bad)


@pytest.mark.parametrize("ratio, inside", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)],
                         ids=["high_inside", "high_outside", "low_inside", "low_outside"])
def test_the_30_percent_band_just_inside_and_just_outside(ratio: float, inside: bool) -> None:
    assert prediction.TOLERANCE == 0.30
    assert prediction.within(2.17 * ratio, 2.17) is inside
    assert prediction.deviation(2.17 * ratio, 2.17) == pytest.approx(ratio - 1)


@pytest.mark.parametrize("predicted, reference", [(math.nan, 2.17), (-1.0, 2.17), (3.99, 0.0), (3.99, -2.17),
                                                  (3.99, math.inf)])
def test_comparison_refuses_a_figure_that_is_not_one(predicted: float, reference: float) -> None:
    with pytest.raises(SitlatchError, match="not a figure"):
        prediction.within(predicted, reference)
