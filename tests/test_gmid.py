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
    params = ".param vgs_v=0.8 vds_v=0.9 vsb_v=0.3\n" + kit.mos_line("m1", "d", "g", "0", "b", "nfet_01v8", 2.0, 0.5) + "\n"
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


# noise densities

K_T = 1.380649e-23 * 300.15


def test_thermal_density_against_8kt_gamma_over_gm_by_hand(table: gmid.Table) -> None:
    """W 2 L 0.5 um, VGS 1.0 V (a .noise point), VDS 0.9 V, VSB 0.3 V: the table holds gm 275.4 uS and a
    white density of 8.156e-24 A^2/Hz, so a pair of these reads 2 sid / gm^2 = 2.151e-16 V^2/Hz at its
    input, where 8kT gamma / gm with the fixed gamma 1.7 of before read 2.046e-16 (the density's own gamma
    is 8.156e-24 / (4kT gm) = 1.79)."""
    p = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.3, vgs=1.0, w=2.0)
    assert p["gm"] == pytest.approx(275.4e-6, rel=1e-3)
    assert p["sid_th"] == pytest.approx(8.156e-24, rel=1e-3)
    assert 2 * p["sid_th"] / p["gm"] ** 2 == pytest.approx(2.151e-16, rel=1e-3)
    assert 8 * K_T * 1.7 / p["gm"] == pytest.approx(2.046e-16, rel=1e-3)
    assert p["sid_th"] / (4 * K_T * p["gm"]) == pytest.approx(1.79, abs=0.005)


def test_flicker_falls_with_frequency_and_exceeds_white_at_1khz(table: gmid.Table) -> None:
    p = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.3, vgs=1.0, w=2.0)
    assert p["sid_fl_1mhz"] < p["sid_fl_1khz"] / 300  # 1/f^ef, ef about 0.9 for nfet_01v8
    assert p["sid_fl_1khz"] > p["sid_th"]


def test_densities_scale_with_width(table: gmid.Table) -> None:
    one = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.3, vgs=1.0, w=1.0)
    two = gmid.at_vgs(table, l=0.5, vds=0.9, vsb=0.3, vgs=1.0, w=2.0)
    for q in gmid.NOISE:
        assert 1.7 < two[q] / one[q] < 2.3, q


def test_table_with_a_zero_or_negative_density_is_an_error(tmp_path: Path, table: gmid.Table) -> None:
    for bad in (0.0, -1e-24):
        values = table.data["sid_th"].copy()
        values[0, 0, 0, 0, 5] = bad
        with pytest.raises(SitlatchError, match="sid_th is not positive"):
            gmid.load(copy_with(tmp_path, sid_th=values))


def raw_plot(names: list[str], values: np.ndarray, plotname: str = "Noise Spectral Density Curves",
             flags: str = "real") -> bytes:
    """One plot of an ngspice binary raw file (values: points x variables, frequency first)."""
    head = ["Title: t", "Date: d", f"Plotname: {plotname}", f"Flags: {flags}", f"No. Variables: {len(names)}",
            f"No. Points: {values.shape[0]}", "Variables:"]
    head += [f"\t{j}\t{n}\tvoltage-density" for j, n in enumerate(names)]
    return ("\n".join(head) + "\nBinary:\n").encode() + np.asarray(values, dtype="<f8").tobytes()


NAMES = ["frequency", "onoise.m.x0.a", "onoise.m.x0.a.1overf"]


def plot(total: float, flicker: float, hz: tuple[float, float] = gmid.NOISE_HZ) -> bytes:
    return raw_plot(NAMES, np.array([[hz[0], total, flicker], [hz[1], total / 2, flicker / 4]]))


def test_noise_output_gives_each_run_and_frequency(tmp_path: Path) -> None:
    (tmp_path / "n.raw").write_bytes(plot(4e-12, 3e-12) + plot(8e-12, 6e-12))
    out = gmid.read_noise(tmp_path / "n.raw", NAMES[1:], 2)
    assert out["onoise.m.x0.a"].tolist() == [[4e-12, 2e-12], [8e-12, 4e-12]]
    assert out["onoise.m.x0.a.1overf"].tolist() == [[3e-12, 0.75e-12], [6e-12, 1.5e-12]]


@pytest.mark.parametrize("blob, what", [
    (b"", "missing or cut short"),
    (plot(4e-12, 3e-12), "plot 2 of 2: missing"),
    (plot(4e-12, 3e-12) + plot(4e-12, 3e-12)[:-8], "cut short"),
    (plot(4e-12, 3e-12) * 3, "bytes after the 2 plots"),
    (plot(4e-12, 3e-12) + plot(4e-12, 3e-12, hz=(1e3, 1e7)), "Hz"),
    (plot(4e-12, 3e-12) + plot(-4e-12, 3e-12), "negative"),
    (plot(4e-12, 3e-12) + plot(float("nan"), 3e-12), "not finite"),
    (plot(4e-12, 3e-12) + raw_plot(NAMES[:2], np.array([[1e3, 1.0], [1e6, 1.0]])), "no vector"),
    (plot(4e-12, 3e-12) + raw_plot(NAMES, np.ones((2, 3)), plotname="Integrated Noise"), "not a real noise"),
    (plot(4e-12, 3e-12) + raw_plot(NAMES, np.ones((2, 3)), flags="complex"), "not a real noise"),
    (plot(4e-12, 3e-12) + b"Plotname: x\nBinary:\n", "not a raw file header"),
])
def test_garbled_noise_output_is_an_error(tmp_path: Path, blob: bytes, what: str) -> None:
    (tmp_path / "n.raw").write_bytes(blob)
    with pytest.raises(SitlatchError, match=what):
        gmid.read_noise(tmp_path / "n.raw", NAMES[1:], 2)


def test_missing_noise_output_is_an_error(tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="ngspice wrote no noise data"):
        gmid.read_noise(tmp_path / "n.raw", NAMES[1:], 2)


def test_white_density_is_the_whole_less_the_flicker_at_the_highest_frequency() -> None:
    total = np.array([[5e-12, 5e-13], [5e-12, 2e-13]])
    flicker = np.array([[4e-12, 4e-13], [4e-12, 1e-13]])
    out = gmid.densities(total, flicker, "x")
    assert out["sid_th"] == pytest.approx([9e-26, 3e-26])
    assert out["sid_fl_1khz"] == pytest.approx([16e-24, 16e-24])
    assert out["sid_fl_1mhz"] == pytest.approx([16e-26, 1e-26])


@pytest.mark.parametrize("ratio, fails", [(1.0 + 1e-9, False), (1.0, True), (0.999, True)])
def test_no_white_density_left_is_an_error(ratio: float, fails: bool) -> None:
    flicker = np.array([[4e-12, 4e-13], [4e-12, 4e-13]])
    total = flicker * np.array([[1.0, 2.0], [1.0, ratio]])
    if fails:
        with pytest.raises(SitlatchError, match="no white noise left at 1e\\+06 Hz in run 2"):
            gmid.densities(total, flicker, "x")
    else:
        assert gmid.densities(total, flicker, "x")["sid_th"][1] > 0


def test_spread_keeps_the_noise_points_and_follows_gm_between() -> None:
    grid = gmid.Grid(w=(1.0,), l=(0.5,), vds=(0.9,), vsb=(0.0,), vgs_step=0.1, noise_every=4)
    index = grid.noise_index
    assert grid.vgs[index].tolist() == [0.0, 0.4, 0.8, 1.2, 1.6, 1.8]
    gm = np.linspace(1e-6, 1e-3, len(grid.vgs)).reshape(1, 1, 1, 1, -1)
    coarse = {q: 2e-20 * gm[..., index] * (k + 1) for k, q in enumerate(gmid.NOISE)}
    out = gmid.spread_noise(grid, coarse, gm)
    for k, q in enumerate(gmid.NOISE):
        assert out[q][..., index] == pytest.approx(coarse[q])
        assert out[q] == pytest.approx(2e-20 * gm * (k + 1))  # a density proportional to gm is kept exactly


@pytest.mark.parametrize("what", ["gm", "density"])
def test_spread_refuses_a_gm_or_density_that_is_not_positive(what: str) -> None:
    grid = gmid.Grid(w=(1.0,), l=(0.5,), vds=(0.9,), vsb=(0.0,), vgs_step=0.1, noise_every=4)
    gm = np.full((1, 1, 1, 1, len(grid.vgs)), 1e-4)
    coarse = {q: np.full((1, 1, 1, 1, len(grid.noise_index)), 1e-24) for q in gmid.NOISE}
    if what == "gm":
        gm[..., 3] = 0.0
    else:
        coarse["sid_fl_1mhz"][..., 2] = 0.0
    with pytest.raises(SitlatchError, match="gm is not positive" if what == "gm" else "sid_fl_1mhz"):
        gmid.spread_noise(grid, coarse, gm)


def test_noise_every_below_one_is_an_error() -> None:
    with pytest.raises(SitlatchError, match="noise_every"):
        gmid.Grid(noise_every=0).noise_index


# a tiny build (ngspice)

TINY = gmid.Grid(w=(1.0,), l=(0.15, 0.5), vds=(0.9,), vsb=(0.0,), vgs_step=0.1)


def test_pfet_build_stores_magnitudes_and_ensure_rebuilds_a_stale_table(tmp_path: Path) -> None:
    path = gmid.build("pfet_01v8", "tt", 27, TINY, where=tmp_path, work=tmp_path / "work")
    t = gmid.load(path, expect=gmid.header("pfet_01v8", "tt", 27, TINY))
    assert np.all(t.data["id"][..., -1] > 1e-5) and np.all(t.data["vth"] > 0.3)
    p = gmid.point(t, l=0.5, vds=0.9, vsb=0.0, gm_id=10.0)
    assert 0.3 < p["vgs"] < 1.2 and p["gm"] > 0 and p["gds"] > 0 and p["cgg"] > 0
    # ngspice's own .noise output read: the white density's gamma in strong inversion, flicker over white at 1 kHz
    strong = gmid.at_vgs(t, l=0.5, vds=0.9, vsb=0.0, vgs=1.2)
    assert 0.8 < strong["sid_th"] / (4 * K_T * strong["gm"]) < 3
    assert strong["sid_fl_1khz"] > strong["sid_th"] > strong["sid_fl_1mhz"] > 0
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
