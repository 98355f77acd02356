"""Post-run tests: run by `make test` after `signoff run` (the Makefile's postrun target), never by the
plain pytest run, which comes before it. They hold the committed Monte Carlo reference
(designs/dtdc/offset_mc.csv) to the fresh Monte Carlo of the same CI run (build/signoff/dtdc): the
seeds are fixed, so the same design must give the same samples; a moved design shows here."""

from __future__ import annotations

import csv
from pathlib import Path

import pytest

from sitlatch import offset_mc

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "designs" / "dtdc" / "offset_mc.csv"


def reference() -> dict[float, dict[str, str]]:
    rows = csv.DictReader(line for line in REFERENCE.read_text().splitlines() if not line.startswith("#"))
    return {float(r["vcm_V"]): r for r in rows}


@pytest.mark.parametrize("vcm", [0.6, 1.2])
def test_fresh_monte_carlo_equals_the_reference(vcm: float) -> None:
    fresh = offset_mc.read_runs()
    ref = reference()[vcm]
    assert fresh[vcm]["valid"] == int(ref["valid"]) and fresh[vcm]["samples"] == int(ref["samples"])
    assert fresh[vcm]["sigma_mV"] == pytest.approx(float(ref["sigma_mV"]), rel=0.02, abs=0.01)
    assert fresh[vcm]["mean_mV"] == pytest.approx(float(ref["mean_mV"]), abs=0.05)
