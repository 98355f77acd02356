"""SKY130 facts of sitlatch.kit against the kit's own files under $PDK_ROOT."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError, kit


def test_wrong_kit_named() -> None:
    assert kit.check_kit("sky130") == "sky130"
    with pytest.raises(SitlatchError, match="'nokit'"):
        kit.check_kit("nokit")


def test_layers_from_kit() -> None:
    assert kit.layer("met1.pin") == (68, 16)
    assert kit.layer("met1.drawing") == (68, 20)
    with pytest.raises(SitlatchError, match="met9.drawing"):
        kit.layer("met9.drawing")


def test_unknown_flavour_raises() -> None:
    assert kit.flavour("nfet_01v8_lvt").model == "sky130_fd_pr__nfet_01v8_lvt"
    with pytest.raises(SitlatchError, match="nfet_09v9"):
        kit.flavour("nfet_09v9")


def test_lib_line() -> None:
    line = kit.lib_line("tt")
    path, section = line.split()[1:]
    assert line.startswith(".lib ") and section == "tt" and Path(path).is_file()
    assert f".lib {section}" in Path(path).read_text()
    assert kit.lib_line("ff", mismatch=True).endswith(" ff_mm")
    with pytest.raises(SitlatchError, match="'xx'"):
        kit.lib_line("xx")


def test_snap_to_5nm_grid() -> None:
    assert kit.snap(0.1234) == 0.125
    assert kit.snap(0.122) == 0.12
    assert kit.snap(-0.0026) == -0.005


def test_kit_version() -> None:
    assert re.fullmatch(r"sky130A/sky130_fd_pr@[0-9a-f]{40}", kit.kit_version())


def test_flavour_min_sizes_match_model_bins() -> None:
    """Each flavour's smallest W and L are the smallest bin of its continuous model."""
    models = kit.model_lib().parent / "continuous" / "models_fet.spice"
    text = models.read_text()
    for f in kit.FLAVOURS.values():
        body = re.split(rf"\.subckt\s+{f.model}\s", text)[1].split(".ends")[0]
        w_m = min(float(v) for v in re.findall(r"wmin\s*=\s*(\S+)", body) if float(v) > 0)
        l_m = min(float(v) for v in re.findall(r"lmin\s*=\s*(\S+)", body) if float(v) > 0)
        assert (f.min_w, f.min_l) == (pytest.approx(w_m * 1e6), pytest.approx(l_m * 1e6)), f.name


def test_pdk_root_unset_raises(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SitlatchError, match="PDK_ROOT"):
        kit.pdk_root()
    with pytest.raises(SitlatchError, match="PDK_ROOT"):
        kit.lib_line("tt")


def test_pdk_root_without_kit_raises(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SitlatchError, match="sky130A"):
        kit.model_lib()


def test_snap_half_step_goes_away_from_zero() -> None:
    assert kit.snap(0.0125) == 0.015
    assert kit.snap(0.3025) == 0.305
    assert kit.snap(-0.0125) == -0.015
