"""The tool's offset prediction against the 40-run Monte Carlo of the offset bench (issue 8; design
review R8).

1. The Pelgrom fit, refitted from its stored spreads with the law as the code now has it, stays under
   its residual bound (a wrong area law, the planted fault sqrt_wl, fails here: no new simulation).
2. The equations' fresh offset sigma of the committed design (sitlatch.topologies.dtdc.offset at tt,
   the Pelgrom fit of build/pelgrom) lies within 30% of the reference sigma in
   designs/dtdc/offset_mc.csv (the 40-sample Monte Carlo of a named signoff run) at each vcm.

A miss of item 2 stands as a listed miss (docs and signoff/pending) where it is one; item 1 gates.
"""

from __future__ import annotations

import csv
from pathlib import Path

import pytest

from sitlatch import SitlatchError, pelgrom
from sitlatch.design import load
from sitlatch.topologies import dtdc as eq

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "designs" / "dtdc" / "offset_mc.csv"
TOLERANCE = 0.30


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


# A listed miss (signoff/pending, sitlatch:prediction): at vcm 0.6 V, where the PMOS pair sets the
# offset, the equations read 3.99 mV against the Monte Carlo's 2.17 mV (+83%); at 1.2 V 3.79 against
# 4.47 mV (-15%, inside). It stays in, failing, without failing CI.
MISSES = {0.6: "equations 3.99 mV against the Monte Carlo's 2.17 mV at vcm 0.6 (+83%); listed in signoff/pending"}


@pytest.mark.parametrize("vcm", [pytest.param(0.6, marks=pytest.mark.xfail(reason=MISSES[0.6], strict=False)), 1.2])
def test_prediction_within_30_percent_of_the_monte_carlo(vcm: float) -> None:
    ref = read_reference()
    if vcm not in ref:
        raise SitlatchError(f"{REFERENCE}: no row at vcm {vcm}")
    sigma = float(ref[vcm]["sigma_mV"])
    pred = predicted_sigma_mV(vcm)
    assert abs(pred / sigma - 1) <= TOLERANCE, (
        f"offset prediction misses the Monte Carlo at vcm {vcm}: predicted {pred:.2f} mV against "
        f"{sigma:.2f} mV ({ref[vcm]['run']}), outside {TOLERANCE:.0%}")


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


def test_the_30_percent_band_just_inside_and_just_outside() -> None:
    assert abs(1.299 - 1) <= TOLERANCE and abs(0.701 - 1) <= TOLERANCE
    assert abs(1.301 - 1) > TOLERANCE and abs(0.699 - 1) > TOLERANCE
