"""`sitlatch energy`: the energy bench's figure by device, on made-up cases and on the schematic."""

from __future__ import annotations

import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sitlatch import SitlatchError, conditions, design, energy

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "energy"
SCHEMATIC = ROOT / "build" / "dtdc" / "dtdc.spice"
BENCH = ROOT / "build" / "dtdc" / "benches" / "energy.spice"
LOAD_F = 20e-15
TT = energy.Corner("tt", "tt", 27.0, 1.8)


def made_up_block() -> design.Design:
    def pmos(name: str, d: str, g: str, l: float) -> design.Device:
        return design.Device(name, "pfet_01v8", d, g, "vdd", "vdd", 1.0, l, 1)

    devices = (pmos("MP", "out", "clk", 0.25), pmos("MC", "out", "fb", 0.25), pmos("MQ", "fb", "out", 0.5),
               design.Device("MN", "nfet_01v8", "out", "clk", "vss", "vss", 1.0, 0.15, 1))
    return design.Design("blk", ("clk", "out", "fb", "vdd", "vss"), devices, "made up", CASES / "blk.toml")


# sum and tolerance

def test_rows_add_up_to_the_total() -> None:
    b = energy.breakdown({"MP1": 300.0, "MT2": 200.0}, 100.0, 600.0)
    assert b.total_fJ == pytest.approx(600.0)
    assert dict(b.rows) == {"MP1": 300.0, "MT2": 200.0, energy.CLOCK: 100.0}


@pytest.mark.parametrize("sign", [+1, -1])
def test_rows_just_past_one_percent_fail(sign: int) -> None:
    with pytest.raises(SitlatchError, match="more than 1 %"):
        energy.breakdown({"MP1": 500.0 + sign * 10.1}, 500.0, 1000.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_rows_just_inside_one_percent_pass(sign: int) -> None:
    b = energy.breakdown({"MP1": 500.0 + sign * 9.9}, 500.0, 1000.0)
    assert b.total_fJ == pytest.approx(1000.0 + sign * 9.9)


@pytest.mark.parametrize("first, second", [(30.0, 20.0), (20.0, 30.0)])
def test_largest_row_comes_first(first: float, second: float) -> None:
    b = energy.breakdown({"MA": first, "MB": second}, 5.0, first + second + 5.0)
    assert [fj for _, fj in b.rows] == [30.0, 20.0, 5.0]
    assert b.rows[0][0] == ("MA" if first > second else "MB")


# grouping of an extracted netlist

def test_extracted_pieces_and_fingers_group_to_devices() -> None:
    path = CASES / "extracted.spice"
    m = energy.meter(path.read_text(), path, made_up_block())
    assert Counter(m.meters.values()) == {"MP": 4, "MC": 2, "MQ": 2, "X5": 1, "X6": 2, energy.WIRING: 1}
    assert m.quiet == ("MN",)
    assert m.unmatched == ("X5", "X6")

    lines = m.text.splitlines()
    for line in lines:
        if re.match(r"R\d", line):
            assert "energy_meter" not in line
    sources = {ln.split()[0].lower(): ln.split()[1:] for ln in lines if ln.startswith("Venergy_meter")}
    assert set(sources) == set(m.meters)
    for name, (piece, node, value) in sources.items():
        assert re.fullmatch(r"vdd(__\d+)?", piece) and node == name[1:] and value == "0"
    # no element but a meter and the resistors of vdd keeps a vdd piece
    for line in lines:
        words = line.split()
        if words and words[0][0] in "XC":
            assert not any(re.fullmatch(r"vdd(__\d+)?", w) for w in words[1:]), line
    x1 = next(ln for ln in lines if ln.startswith("X1 "))
    assert x1.split()[2:4] == ["clk__2", "out__2"]


def test_missing_device_fails_naming_it() -> None:
    path = CASES / "missing_mc.spice"
    with pytest.raises(SitlatchError, match=r"no instance of MC \(sky130_fd_pr__pfet_01v8, L 0.25, gate fb"):
        energy.meter(path.read_text(), path, made_up_block())


def test_schematic_without_a_device_fails_naming_it() -> None:
    text = re.sub(r"^XMC2 .*\n(\+.*\n)*", "", SCHEMATIC.read_text(), flags=re.M)
    assert "XMC2" not in text
    block = design.load(ROOT / "designs" / "dtdc" / "design.toml")
    with pytest.raises(SitlatchError, match=r"no instance of MC2 "):
        energy.meter(text, SCHEMATIC, block)


# reading a run

def made_up_run(tmp_path: Path) -> tuple[energy.Prepared, Path]:
    deck = (CASES / "resistive.spice").read_text()
    metering = energy.Metering("", {"venergy_meter1": "MP"}, (), (), ())
    prepared = energy.Prepared(deck, metering, CASES / "resistive.spice", TT, 0.9, "xdut", 10e-9, 50e-9,
                               conditions.load("dtdc").energy.decisions)
    workdir = tmp_path / "run"
    energy.simulate(prepared, workdir)
    return prepared, workdir


def test_made_up_run_against_hand_figures(tmp_path: Path) -> None:
    prepared, workdir = made_up_run(tmp_path)
    b = energy.collect(prepared, workdir).breakdown
    # 1.8 mA for 40 ns at 1.8 V over 8 decisions, and the 0.09 mA the loaded clock supply gives over its twin
    assert dict(b.rows) == pytest.approx({"MP": 16200.0, energy.CLOCK: 810.0}, rel=1e-3)
    assert b.energy_fJ == pytest.approx(17010.0, rel=1e-3)


@pytest.mark.parametrize("spoil", ["raw missing", "raw garbled", "log missing", "log garbled"])
def test_missing_or_garbled_output_fails(tmp_path: Path, spoil: str) -> None:
    prepared, workdir = made_up_run(tmp_path)
    raw, log = workdir / "energy.raw", workdir / "energy.log"
    if spoil == "raw missing":
        raw.unlink()
    elif spoil == "raw garbled":
        raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    elif spoil == "log missing":
        log.unlink()
    else:
        log.write_text(re.sub(r"(?m)^energy_fj\s*=.*$", "energy_fj = garbage", log.read_text()))
    target = raw if spoil.startswith("raw") else log
    with pytest.raises(SitlatchError, match=re.escape(str(target))):
        energy.collect(prepared, workdir)


# hand calculation of the loads on the schematic

def test_loads_cost_their_swing(tmp_path: Path) -> None:
    block = design.load(ROOT / "designs" / "dtdc" / "design.toml")
    prepared = energy.prepare(SCHEMATIC, energy.corner("tt"), 0.9, block, BENCH)
    loaded = energy.simulate(prepared, tmp_path / "loaded")

    bare, count = re.subn(r"(?m)^C[pn] out[pn] vss 20f.*\n", "", prepared.deck)
    assert count == 2
    unloaded = energy.simulate(replace(prepared, deck=bare), tmp_path / "unloaded")

    raw = loaded.raw
    time, outp, outn = raw["time"], raw["v(outp)"], raw["v(outn)"]
    period = conditions.load("dtdc").period_ns * 1e-9
    peaks = []
    for k in range(prepared.decisions):
        cycle = (time >= prepared.start_s + k * period) & (time < prepared.start_s + (k + 1) * period)
        peaks.append(min(outp[cycle].max(), outn[cycle].max()))
    vdd = prepared.corner.vdd
    expected = (LOAD_F * vdd**2 + LOAD_F * vdd * float(np.mean(peaks))) * 1e15
    saved = loaded.breakdown.energy_fJ - unloaded.breakdown.energy_fJ
    assert saved == pytest.approx(expected, rel=0.2), f"loads cost {saved:.1f} fJ, hand figure {expected:.1f} fJ"
