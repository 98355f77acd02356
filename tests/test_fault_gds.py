import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

FAULTS = Path(__file__).resolve().parent / "faults"
SCRIPTS = ("dummy_removed", "guard_ring_cut", "latch_short")
NOT_FOUND = {"dummy_removed": "no lvt NMOS gate", "guard_ring_cut": "no lvt NMOS diffusion",
             "latch_short": "no label outp, outn"}

sys.path.insert(0, str(FAULTS))
import layout_fault  # noqa: E402


def planted(script: str, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(FAULTS / f"{script}.py"), *args], capture_output=True, text=True)


def met1_only(path: Path) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("script", SCRIPTS)
def test_without_a_path_the_fault_prints_its_usage(script: str) -> None:
    run = planted(script)
    assert run.returncode == 2
    assert run.stderr.startswith("Deliberate test fault") and "Usage:" in run.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_a_drawing_without_the_target_is_left_alone(script: str, tmp_path: Path) -> None:
    gds = met1_only(tmp_path / "top.gds")
    before = gds.read_bytes()
    run = planted(script, str(gds))
    assert run.returncode == 1 and NOT_FOUND[script] in run.stderr
    assert gds.read_bytes() == before


@pytest.mark.parametrize("script", SCRIPTS)
def test_a_missing_or_garbled_gds_fails(script: str, tmp_path: Path) -> None:
    assert planted(script, str(tmp_path / "none.gds")).returncode != 0
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    assert planted(script, str(tmp_path / "garbled.gds")).returncode != 0


def test_a_missing_layer_reads_empty_and_erases_nothing(tmp_path: Path) -> None:
    layout, top = layout_fault.read(str(met1_only(tmp_path / "top.gds")))
    assert layout_fault.region(layout, top, (66, 20)).is_empty()
    layout_fault.erase(layout, top, (66, 20), lambda shape: True)
    assert layout_fault.region(layout, top, (68, 20)).area() == 1000 * 1000
    layout_fault.erase(layout, top, (68, 20), lambda shape: shape.bbox().width() > 1000)
    assert layout_fault.region(layout, top, (68, 20)).area() == 1000 * 1000
    layout_fault.erase(layout, top, (68, 20), lambda shape: shape.bbox().width() == 1000)
    assert layout_fault.region(layout, top, (68, 20)).is_empty()
