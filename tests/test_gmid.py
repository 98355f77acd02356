from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from sitlatch import SitlatchError, gmid, kit, ngspice

CASES = Path(__file__).parent / "cases" / "gmid"
SMALL = CASES / "nfet_01v8_tt_27C.npz"  # made by make_table.py beside it


@pytest.fixture(scope="module")
def table() -> gmid.Table:
    return gmid.load(SMALL)


def copy_with(tmp_path: Path, head: dict | None = None, **arrays: np.ndarray) -> Path:
    """The small table rewritten with a changed header or changed arrays."""
    t = gmid.load(SMALL)
    data = {**t.data, **arrays}
    return gmid.write_table(tmp_path / SMALL.name, head or t.head, data)


# the committed case

def test_small_table_is_of_this_kit_version(table: gmid.Table) -> None:
    assert table.head["kit_version"] == kit.kit_version(), "rerun tests/cases/gmid/make_table.py"
    assert table.head["flavour"] == "nfet_01v8" and table.head["process"] == "tt" and table.head["temp"] == 27


@pytest.fixture(scope="module")
def op_values(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    """A plain .op of one nfet_01v8, W 2 L 0.5, VGS 0.8, VDS 0.9, VSB 0.3: a grid point of the table."""
    title, body = (CASES / "nfet_01v8_op.sp").read_text().split("\n", 1)
    params = ".param w_um=2 l_um=0.5 vgs_v=0.8 vds_v=0.9 vsb_v=0.3\n"
    res = ngspice.run(f"{title}\n{ngspice.header('tt', 27)}{params}{body}",
                      tmp_path_factory.mktemp("op"), name="op")
    return {q: res.measures[q] for q in ("id_a", "gm_s", "gds_s", "cgg_f")}


def test_table_point_matches_plain_op(table: gmid.Table, op_values: dict[str, float]) -> None:
    g = table.grid
    iw, il, ia, ib = g.w.index(2.0), g.l.index(0.5), g.vsb.index(0.3), g.vds.index(0.9)
    k = int(np.argmin(np.abs(g.vgs - 0.8)))
    assert g.vgs[k] == pytest.approx(0.8)
    for q, name in (("id", "id_a"), ("gm", "gm_s"), ("gds", "gds_s"), ("cgg", "cgg_f")):
        assert table.data[q][iw, il, ia, ib, k] == pytest.approx(op_values[name], rel=0.01), q


def test_lookup_at_the_op_gm_id_returns_the_op(table: gmid.Table, op_values: dict[str, float]) -> None:
    target = op_values["gm_s"] / op_values["id_a"]
    p = gmid.point(table, l=0.5, vds=0.9, vsb=0.3, gm_id=target, w=2.0)
    assert p["vgs"] == pytest.approx(0.8, abs=0.002)
    assert p["id"] == pytest.approx(op_values["id_a"], rel=0.01)
    assert p["id_w"] == pytest.approx(op_values["id_a"] / 2.0, rel=0.01)
    assert p["gm_gds"] == pytest.approx(op_values["gm_s"] / op_values["gds_s"], rel=0.02)
    assert p["ft_hz"] == pytest.approx(op_values["gm_s"] / (2 * math.pi * op_values["cgg_f"]), rel=0.02)


# shape of gm/ID

def test_gm_id_falls_as_vgs_rises_above_the_peak(table: gmid.Table) -> None:
    g = table.grid
    idv, gmv = table.data["id"][1, 1, 0, 1], table.data["gm"][1, 1, 0, 1]
    ratio = gmv / idv
    hi = g.vgs > 0.6  # above threshold: strong inversion
    assert np.all(np.diff(ratio[hi]) < 0)
    assert 15 < ratio[int(np.argmin(np.abs(g.vgs - 0.3)))] < 40  # weak inversion: near 1/(n Ut)
    assert ratio[-1] < 5


def test_higher_gm_id_gives_lower_vgs_and_current_density(table: gmid.Table) -> None:
    lo = gmid.point(table, l=0.15, vds=0.9, vsb=0.0, gm_id=8.0)
    hi = gmid.point(table, l=0.15, vds=0.9, vsb=0.0, gm_id=16.0)
    assert hi["vgs"] < lo["vgs"] and hi["id_w"] < lo["id_w"] and hi["ft_hz"] < lo["ft_hz"]


def test_reversed_vgs_axis_is_refused(tmp_path: Path, table: gmid.Table) -> None:
    path = copy_with(tmp_path, **{q: v[..., ::-1] for q, v in table.data.items()})
    with pytest.raises(SitlatchError, match="id does not rise"):
        gmid.load(path)


def test_one_reversed_curve_is_refused(tmp_path: Path, table: gmid.Table) -> None:
    idv = table.data["id"].copy()
    idv[0, 1, 1, 0] = idv[0, 1, 1, 0, ::-1]
    with pytest.raises(SitlatchError, match="on 1 curves"):
        gmid.load(copy_with(tmp_path, id=idv))


# interpolation

def test_vds_between_neighbours_is_their_mean(table: gmid.Table) -> None:
    a = gmid.point(table, l=0.5, vds=0.45, vsb=0.0, gm_id=10.0)
    b = gmid.point(table, l=0.5, vds=0.9, vsb=0.0, gm_id=10.0)
    m = gmid.point(table, l=0.5, vds=0.675, vsb=0.0, gm_id=10.0)
    for q in ("vgs", "id", "gm", "gds", "cgg"):
        assert m[q] == pytest.approx(0.5 * (a[q] + b[q]), rel=1e-9), q
    assert a["gds"] != pytest.approx(b["gds"], rel=0.05)  # the two neighbours differ


def test_length_between_neighbours_is_weighted_in_log(table: gmid.Table) -> None:
    a = gmid.point(table, l=0.15, vds=0.9, vsb=0.0, gm_id=10.0)
    b = gmid.point(table, l=0.5, vds=0.9, vsb=0.0, gm_id=10.0)
    l = math.sqrt(0.15 * 0.5)  # halfway in log L
    m = gmid.point(table, l=l, vds=0.9, vsb=0.0, gm_id=10.0)
    assert m["id_w"] == pytest.approx(0.5 * (a["id_w"] + b["id_w"]), rel=1e-9)
    assert min(a["id_w"], b["id_w"]) < m["id_w"] < max(a["id_w"], b["id_w"])


def test_width_scales_current_and_capacitance(table: gmid.Table) -> None:
    one = gmid.point(table, l=0.5, vds=0.9, vsb=0.0, gm_id=10.0, w=1.0)
    two = gmid.point(table, l=0.5, vds=0.9, vsb=0.0, gm_id=10.0, w=2.0)
    # per-um values from the W = 2 um sweep stand within 10% of the W = 1 um sweep's (narrow-width effect)
    assert two["id"] / 2 == pytest.approx(one["id"], rel=0.10)
    assert two["cgg"] / 2 == pytest.approx(one["cgg"], rel=0.10)
    assert two["vgs"] == pytest.approx(one["vgs"], abs=0.03)


# out of grid and out of range

@pytest.mark.parametrize("kw, what", [
    ({"l": 0.149}, "L = 0.149"), ({"l": 0.501}, "L = 0.501"),
    ({"vds": 0.449}, "VDS = 0.449"), ({"vds": 0.901}, "VDS = 0.901"),
    ({"vsb": -0.001}, "VSB = -0.001"), ({"vsb": 0.301}, "VSB = 0.301"),
    ({"w": 0.999}, "W = 0.999"), ({"w": 2.001}, "W = 2.001"),
])
def test_point_just_outside_the_grid_is_an_error(table: gmid.Table, kw: dict, what: str) -> None:
    args = {"l": 0.5, "vds": 0.9, "vsb": 0.0, "gm_id": 10.0, "w": 1.0, **kw}
    with pytest.raises(SitlatchError, match=f"{what}: outside the table's grid"):
        gmid.point(table, **args)


def test_point_on_the_grid_edges_is_served(table: gmid.Table) -> None:
    for kw in ({"l": 0.15, "vds": 0.45, "vsb": 0.0, "w": 1.0}, {"l": 0.5, "vds": 0.9, "vsb": 0.3, "w": 2.0}):
        assert gmid.point(table, gm_id=10.0, **kw)["id"] > 0


def test_gm_id_above_the_peak_is_an_error(table: gmid.Table) -> None:
    with pytest.raises(SitlatchError, match="gm/ID = 60 /V .*outside the table's range"):
        gmid.point(table, l=0.5, vds=0.9, vsb=0.0, gm_id=60.0)


def test_gm_id_below_the_strongest_inversion_is_an_error(table: gmid.Table) -> None:
    with pytest.raises(SitlatchError, match="gm/ID = 0.5 /V .*outside the table's range"):
        gmid.point(table, l=0.15, vds=0.9, vsb=0.0, gm_id=0.5)


# missing, garbled, stale

def test_missing_table_is_an_error(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="no such table; build it with `sitlatch gmid`"):
        gmid.load(tmp_path / "nfet_01v8_tt_27C.npz")


def test_garbled_table_is_an_error(tmp_path: Path) -> None:
    path = tmp_path / "t.npz"
    path.write_bytes(SMALL.read_bytes()[:5000])
    with pytest.raises(SitlatchError, match="not a readable gm/ID table"):
        gmid.load(path)


def test_table_without_header_is_an_error(tmp_path: Path, table: gmid.Table) -> None:
    path = tmp_path / "t.npz"
    np.savez(path, **table.data)
    with pytest.raises(SitlatchError, match="not a readable gm/ID table"):
        gmid.load(path)


def test_table_missing_a_quantity_is_an_error(tmp_path: Path, table: gmid.Table) -> None:
    data = {q: v for q, v in table.data.items() if q != "gds"}
    path = tmp_path / "t.npz"
    np.savez(path, header=np.array(json.dumps(table.head)), **data)
    with pytest.raises(SitlatchError, match="not a readable gm/ID table"):
        gmid.load(path)


def test_table_of_wrong_shape_is_an_error(tmp_path: Path, table: gmid.Table) -> None:
    with pytest.raises(SitlatchError, match="quantity gm missing or not of shape"):
        gmid.load(copy_with(tmp_path, gm=table.data["gm"][:, :, :, :1, :]))


def test_table_with_nan_is_an_error(tmp_path: Path, table: gmid.Table) -> None:
    cgg = table.data["cgg"].copy()
    cgg[0, 0, 0, 0, 3] = np.nan
    with pytest.raises(SitlatchError, match="cgg holds values that are not finite"):
        gmid.load(copy_with(tmp_path, cgg=cgg))


@pytest.mark.parametrize("key, value", [("kit_version", "sky130A/sky130_fd_pr@0000"),
                                        ("grid", {**gmid.GRID.header(), "vgs_step": 0.02}),
                                        ("kit", "nokit")])
def test_table_of_another_kit_version_or_grid_is_refused(tmp_path: Path, table: gmid.Table, key: str,
                                                         value: object) -> None:
    path = copy_with(tmp_path)
    with pytest.raises(SitlatchError, match=f"{key} is .* expected; rebuild it"):
        gmid.load(path, expect={**table.head, key: value})


def test_other_format_is_refused(tmp_path: Path, table: gmid.Table) -> None:
    path = copy_with(tmp_path, head={**table.head, "format": 99})
    with pytest.raises(SitlatchError, match="table format 99"):
        gmid.load(path)


def test_failed_write_leaves_the_old_table_and_no_temporary(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                                            table: gmid.Table) -> None:
    path = copy_with(tmp_path)
    before = path.read_bytes()

    def broken(*_a: object, **_k: object) -> None:
        raise OSError("disk full")

    monkeypatch.setattr(np, "savez_compressed", broken)
    with pytest.raises(OSError, match="disk full"):
        gmid.write_table(path, table.head, table.data)
    assert path.read_bytes() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == [path.name]


# kit, flavour, process

def test_cli_refuses_nokit(capsys: pytest.CaptureFixture[str]) -> None:
    assert gmid.main(["--kit", "nokit"]) == 1
    assert "kit 'nokit': unknown kit" in capsys.readouterr().err


def test_cli_refuses_an_unknown_flavour(capsys: pytest.CaptureFixture[str]) -> None:
    assert gmid.main(["nfet_99v9"]) == 1
    assert "device flavour 'nfet_99v9'" in capsys.readouterr().err


def test_deck_refuses_an_unknown_process() -> None:
    with pytest.raises(SitlatchError, match="process 'zz'"):
        gmid.deck("nfet_01v8", "zz", 27, gmid.GRID)


def test_grid_below_a_flavours_least_length_is_cut() -> None:
    g = gmid.GRID.for_flavour("pfet_01v8_lvt")
    assert g.l[0] == 0.35 and 0.25 not in g.l
    with pytest.raises(SitlatchError, match="no grid point"):
        gmid.Grid(l=(0.15, 0.25)).for_flavour("pfet_01v8_lvt")


def test_unreadable_sweep_output_is_an_error(tmp_path: Path) -> None:
    names = ["a", "b"]
    (tmp_path / "s.txt").write_text("a b\n1 2\n3 x\n")
    with pytest.raises(SitlatchError, match="unreadable"):
        gmid.read_wrdata(tmp_path / "s.txt", names, 2)
    (tmp_path / "s.txt").write_text("a b\n1 2\n")
    with pytest.raises(SitlatchError, match="2 x 2 expected"):
        gmid.read_wrdata(tmp_path / "s.txt", names, 2)
    (tmp_path / "s.txt").write_text("a\n1\n")
    with pytest.raises(SitlatchError, match="no column b"):
        gmid.read_wrdata(tmp_path / "s.txt", names, 1)


def test_sweep_output_missing_is_an_error(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="ngspice wrote no sweep data"):
        gmid.read_wrdata(tmp_path / "s.txt", ["a"], 2)


def test_sweep_output_gives_the_sweep_and_the_named_columns(tmp_path: Path) -> None:
    (tmp_path / "s.txt").write_text(" v-sweep a b\n0.1 1 2\n0.2 3 4\n")
    sweep, columns = gmid.read_wrdata(tmp_path / "s.txt", ["b", "a"], 2)
    assert list(sweep) == [0.1, 0.2]
    assert list(columns) == ["b", "a"]
    assert list(columns["a"]) == [1, 3] and list(columns["b"]) == [2, 4]


# a tiny build (ngspice)

TINY = gmid.Grid(w=(1.0,), l=(0.15, 0.5), vds=(0.9,), vsb=(0.0,), vgs_step=0.1)


def test_pfet_build_stores_magnitudes_and_ensure_rebuilds_a_stale_table(tmp_path: Path) -> None:
    path = gmid.build("pfet_01v8", "tt", 27, TINY, where=tmp_path, work=tmp_path / "work")
    t = gmid.load(path, expect=gmid.header("pfet_01v8", "tt", 27, TINY))
    assert np.all(t.data["id"][..., -1] > 1e-5) and np.all(t.data["vth"] > 0.3)
    p = gmid.point(t, l=0.5, vds=0.9, vsb=0.0, gm_id=10.0)
    assert 0.3 < p["vgs"] < 1.2 and p["gm"] > 0 and p["gds"] > 0 and p["cgg"] > 0
    # a table of another kit version is rebuilt by ensure(), never read
    stale = {**t.head, "kit_version": "sky130A/sky130_fd_pr@0000"}
    gmid.write_table(path, stale, {q: v * 0 + 1 for q, v in t.data.items()} | {"id": t.data["id"]})
    again = gmid.ensure("pfet_01v8", "tt", 27, TINY, where=tmp_path, work=tmp_path / "work2")
    assert again.head["kit_version"] == kit.kit_version()
    assert np.allclose(again.data["gm"], t.data["gm"])


# lookup by VGS

def test_at_vgs_on_a_grid_point_is_the_stored_value(table: gmid.Table) -> None:
    g = table.grid
    k = int(np.argmin(np.abs(g.vgs - 0.8)))
    p = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.3, vgs=0.8, w=2.0)
    for q in ("id", "gm", "gds", "cgg", "vth"):
        assert p[q] == pytest.approx(float(table.data[q][1, 1, 1, 1, k]), rel=1e-9), q


def test_at_vgs_between_points_and_widths(table: gmid.Table) -> None:
    a = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.0, vgs=0.80)
    b = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.0, vgs=0.85)
    m = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.0, vgs=0.825)
    assert m["id"] == pytest.approx(0.5 * (a["id"] + b["id"]), rel=1e-9) and a["id"] < m["id"] < b["id"]
    assert gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.0, vgs=0.8, w=1.5)["id"] == pytest.approx(1.5 * a["id"], rel=0.1)


@pytest.mark.parametrize("vgs", [-0.001, 1.801])
def test_at_vgs_outside_the_sweep_is_an_error(table: gmid.Table, vgs: float) -> None:
    with pytest.raises(SitlatchError, match="VGS = .*outside the table's grid"):
        gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.0, vgs=vgs)
