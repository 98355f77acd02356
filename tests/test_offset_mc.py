"""The reader of a signoff run's offset Monte Carlo (sitlatch.offset_mc) on made-up run folders."""

from __future__ import annotations

import math
from pathlib import Path

import pytest

from sitlatch import SitlatchError, offset_mc


def folders(tmp_path: Path, values: dict[str, str | None]) -> Path:
    for name, v in values.items():
        d = tmp_path / name
        d.mkdir(parents=True)
        (d / "run.log").write_text("ngspice says things\n" + (f"vos_mv              =  {v}\n" if v is not None else "void\n"))
    return tmp_path


def test_mean_and_sample_sigma_per_vcm_with_a_void_sample(tmp_path: Path) -> None:
    spec = folders(tmp_path, {"tt_vcm_0.6_sample_1": "1.0", "tt_vcm_0.6_sample_2": "3.0", "tt_vcm_0.6_sample_3": None,
                              "tt_vcm_1.2_sample_1": "-2", "tt_vcm_1.2_sample_2": "2", "tt_vcm_1.2_sample_3": "0"})
    st = offset_mc.read_runs(spec)
    assert st[0.6] == {"samples": 3, "valid": 2, "mean_mV": 2.0, "sigma_mV": pytest.approx(math.sqrt(2))}
    assert st[1.2]["sigma_mV"] == pytest.approx(2.0) and st[1.2]["mean_mV"] == 0.0


@pytest.mark.parametrize("values, match", [
    ({"tt_vcm_0.6_sample_1": "x1", "tt_vcm_0.6_sample_2": "1"}, "no number"),
    ({"tt_vcm_0.6_sample_1": "nan", "tt_vcm_0.6_sample_2": "1"}, "not finite"),
    ({"tt_vcm_0.6_sample_1": None, "tt_vcm_0.6_sample_2": "1"}, "1 valid samples"),
    ({"other": "1"}, "no sample folders"),
])
def test_garbled_or_too_few_samples_fail(tmp_path: Path, values: dict, match: str) -> None:
    with pytest.raises(SitlatchError, match=match):
        offset_mc.read_runs(folders(tmp_path, values))


def test_missing_run_folder_or_log_fails(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no offset runs"):
        offset_mc.read_runs(tmp_path / "none")
    (tmp_path / "tt_vcm_0.6_sample_1").mkdir()
    with pytest.raises(SitlatchError, match="missing"):
        offset_mc.read_runs(tmp_path)
