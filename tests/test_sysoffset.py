from __future__ import annotations

from pathlib import Path

import pytest

from sitlatch import SitlatchError
from sitlatch.benches import sysoffset

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "tests" / "cases" / "dtdc_complementary" / "dtdc.spice"


def comparator(trip_mV: float, sign: int = +1):
    calls = []

    def decide(vin_mV: float) -> int:
        calls.append(vin_mV)
        return sign if vin_mV >= trip_mV else -sign

    return decide, calls


@pytest.mark.parametrize("trip", [0.1234, -1.5, 1.999, -1.999, 0.0])
def test_the_crossing_is_found_to_the_resolution(trip: float) -> None:
    decide, calls = comparator(trip)
    found = sysoffset.bisect(decide)
    assert found.low_mV < trip <= found.high_mV or found.low_mV <= trip < found.high_mV
    assert found.high_mV - found.low_mV <= sysoffset.RESOLUTION_UV * 1e-3
    assert abs(found.vos_mV - trip) <= sysoffset.RESOLUTION_UV * 1e-3 / 2
    assert found.runs == len(calls) == 11


@pytest.mark.parametrize("trip", [2.01, -2.01])
def test_a_crossing_just_outside_the_span_fails(trip: float) -> None:
    with pytest.raises(SitlatchError, match="outside the span"):
        sysoffset.bisect(comparator(trip)[0])


def test_outputs_that_do_not_follow_the_input_fail() -> None:
    with pytest.raises(SitlatchError, match="do not follow"):
        sysoffset.bisect(comparator(0.3, sign=-1)[0])


@pytest.mark.parametrize("vp, vn, want", [(1.8, 0.0, +1), (0.0, 1.8, -1), (0.91, 0.89, +1), (0.89, 0.91, -1)])
def test_the_winner_is_read_either_way(vp: float, vn: float, want: int) -> None:
    assert sysoffset.decision(vp, vn, 1.8) == want


@pytest.mark.parametrize("vp, vn, want", [(0.865, 0.776, +1), (0.776, 0.865, -1), (0.811, 0.8, +1), (0.8, 0.811, -1),
                                          (0.9, 0.0, +1)])
def test_a_latch_still_regenerating_is_read_by_its_sign(vp: float, vn: float, want: int) -> None:
    assert sysoffset.decision(vp, vn, 1.8) == want


@pytest.mark.parametrize("vp, vn", [(0.2, 0.3), (1.0, 1.7), (1.7, 1.0), (0.809, 0.8), (0.8, 0.809), (0.44, 0.2), (0.2, 0.44)])
def test_an_undecided_pair_fails(vp: float, vn: float) -> None:
    with pytest.raises(SitlatchError, match="no decision"):
        sysoffset.decision(vp, vn, 1.8)


def test_a_missing_or_doubled_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no netlist"):
        sysoffset.subckt_text(tmp_path / "none.spice")
    doubled = tmp_path / "two.spice"
    text = SCHEMATIC.read_text()
    doubled.write_text(text + text)
    with pytest.raises(SitlatchError, match="found 2"):
        sysoffset.subckt_text(doubled)


def test_a_half_millivolt_shift_inside_the_block_moves_the_crossing_by_as_much(tmp_path: Path) -> None:
    """The schematic's own crossing at tt, vcm 0.9 V is -3.9 uV; a 0.5 mV source in series with the block's
    inp moves it to -0.5 mV, within 20 uV."""
    text = SCHEMATIC.read_text().replace(".subckt dtdc clk inp inn", ".subckt dtdc clk inp_pin inn", 1)
    text = text.replace("\n.ends", "\nVshift inp inp_pin 0.5m\n.ends", 1)
    shifted = tmp_path / "shifted.spice"
    shifted.write_text(text)
    found = sysoffset.run(shifted, "tt", 0.9, tmp_path / "run")
    assert found.vos_mV == pytest.approx(-0.5, abs=0.02)
