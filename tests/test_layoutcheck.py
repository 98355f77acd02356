from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sitlatch import design as designs
from sitlatch import kit, layoutcheck
from sitlatch.layout import blocks, place

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "dtdc" / "design.toml"
FIRST_CUT = ROOT / "tests" / "cases" / "dtdc_first_cut" / "design.toml"
GRID = 5  # nm
L, W, PITCH = 350, 1000, 700  # made-up fingers, nm: a gate pitch of 0.7 um within a diffusion
BREAK = 1190  # gate pitch across a diffusion break, nm
SOURCE = "tail"


class Made:
    """A made-up drawing in nm, built here and written to tmp_path: fingers on diffusions, nets by li labels."""

    def __init__(self) -> None:
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("made")

    def box(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> None:
        self.top.shapes(self.layout.layer(*kit.layer(f"{layer}.drawing"))).insert(db.Box(x1, y1, x2, y2))

    def label(self, net: str, x: int, y: int) -> None:
        self.box("licon1", x - 85, y - 85, x + 85, y + 85)
        self.box("li1", x - 85, y - 165, x + 85, y + 165)
        self.top.shapes(self.layout.layer(*kit.layer("li1.label"))).insert(db.Text(net, x, y))

    def segment(self, x0: int, gates: list[str], strips: list[str], w: int = W, y0: int = 0) -> None:
        """One diffusion from x0 (its first gate's left edge): gate nets and strip nets (one more)."""
        diff_x1, diff_x2 = x0 - PITCH + L, x0 + (len(gates) - 1) * PITCH + PITCH
        self.box("diff", diff_x1, y0, diff_x2, y0 + w)
        for i, net in enumerate(gates):
            x = x0 + i * PITCH
            self.box("poly", x, y0 - 600, x + L, y0 + w + 130)
            self.label(net, x + L // 2, y0 - 400)
        for j, net in enumerate(strips):
            self.label(net, x0 - (PITCH - L) // 2 + j * PITCH, y0 + w // 2)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def strips_for(roles: list[str], first: str) -> tuple[list[str], list[str]]:
    nets = {"A": "inn", "B": "inp", "D": SOURCE}
    drain = {"inn": "xn", "inp": "xp"}
    gates = [nets[r] for r in roles]
    from sitlatch.layout import devices

    return gates, devices.strip_nets(gates, {"S": SOURCE, "dA": "xn", "dB": "xp"}[first], SOURCE, drain)


def made(segments: list[tuple[list[str], str]], shift: dict[int, int] | None = None, ring_gap: int | None = None,
         latch_w: tuple[int, int] = (W, W), ring: bool = True, kind: str = "n",
         corner: tuple[str, int] | None = None) -> Made:
    """A pair row from (roles, first strip) segments laid out centred on x = 0, one segment optionally shifted
    (index -> nm), a tap ring 1 um around it, and the latch gates at x = -20 and +20 um.

    The ring's left side is cut in two pieces ring_gap nm apart when ring_gap is given. A corner of
    ("bottom_left" or "bottom_right", overlap) takes that corner square out of the bottom side and runs the
    two sides overlap nm into it, so that they overlap in an overlap x overlap square (at 0 they meet at a
    point). A kind "p" row is a PMOS pair, drawn with nwell over the row and its ring."""
    m = Made()
    spans = []
    x = 0
    for roles, _ in segments:
        spans.append(x)
        x += (len(roles) - 1) * PITCH + BREAK
    total = x - BREAK + L
    x0 = -total // 2 // GRID * GRID
    for i, ((roles, first), start) in enumerate(zip(segments, spans)):
        gates, strips = strips_for(roles, first)
        m.segment(x0 + start + (shift or {}).get(i, 0), gates, strips)
    x1, x2, y1, y2, t = x0 - 2000, x0 + total + 2000, -1500, W + 1000, 290
    if ring:
        where, overlap = corner or ("", 0)
        left = x1 - overlap if where == "bottom_left" else x1 - t
        right = x2 + overlap if where == "bottom_right" else x2 + t
        m.box("tap", left, y1 - t, right, y1)
        m.box("tap", x1 - t, y2, x2 + t, y2 + t)
        m.box("tap", x2, y1 - overlap if where == "bottom_right" else y1, x2 + t, y2)
        left_bottom = y1 - overlap if where == "bottom_left" else y1
        if ring_gap is None:
            m.box("tap", x1 - t, left_bottom, x1, y2)
        else:
            mid = (y1 + y2) // 2
            m.box("tap", x1 - t, left_bottom, x1, mid)
            m.box("tap", x1 - t, mid + ring_gap, x1, y2)
    if kind == "p":
        enclosure = round(kit.rule("nwell.tap_enc") * 1000)
        m.box("nwell", x1 - t - enclosure, y1 - t - enclosure, x2 + t + enclosure, y2 + t + enclosure)

    # latch: MLN1 at the left (g outp, sides outn | vss), MLN2 its image at the right
    m.segment(-20000, ["outp"], ["outn", "vss"], w=latch_w[0], y0=4000)
    m.segment(20000 - L, ["outn"], ["vss", "outp"], w=latch_w[1], y0=4000)
    return m


EVEN = [(["D", "A", "A"], "S"), (["B", "B", "B", "B"], "S"), (["A", "A", "D"], "S")]  # 2+2 and 4 fingers
ODD = [(["D", "A"], "S"), (["B"], "S"), (["A", "B"], "dA"), (["B"], "dB"), (["A", "D"], "dA")]  # 3 and 3 (place.plan(3))


def run(path: Path) -> tuple[int, str]:
    done = subprocess.run([sys.executable, "-m", "sitlatch.layoutcheck", str(path)], capture_output=True, text=True,
                          cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def test_plan_of_the_odd_case_is_what_the_generator_draws() -> None:
    assert [(r, f) for r, f in place.plan(3)] == ODD


@pytest.mark.parametrize("segments", [EVEN, ODD], ids=["even", "odd"])
def test_a_made_up_abba_row_is_clean(segments, tmp_path: Path) -> None:
    rc, out = run(made(segments).write(tmp_path / "clean.gds"))
    assert rc == 0, out
    assert "clean" in out and "p+ tap ring closed" in out and "latch: 2 gates" in out


def centroid_gap_nm(path: Path) -> float:
    d = layoutcheck.Drawing(path)
    pair = [g for g in d.gates if g.g.name in ("inn", "inp")]
    cen = {}
    for net in ("inn", "inp"):
        mine = [g for g in pair if g.g.name == net]
        cen[net] = sum(g.box.area() * g.cx for g in mine) / sum(g.box.area() for g in mine)
    return abs(cen["inn"] - cen["inp"])


@pytest.mark.parametrize("segments, shift, inside", [
    (EVEN, 10, True),   # one A half 10 nm out: centroids 5 nm apart, the grid step allowed
    (EVEN, 15, False),  # 15 nm: 7.5 nm apart, just past it
    (ODD, -15, True),   # an odd count: pitch/3 apart; the right [A D] 15 nm inward adds 5 nm: at the limit
    (ODD, -30, False),  # 30 nm: 10 nm more, past it
], ids=["even_inside", "even_off", "odd_inside", "odd_off"])
def test_centroid_just_inside_and_just_off(segments, shift, inside, tmp_path: Path) -> None:
    """The right-hand A segment moved: A's centroid moves by the shift times its share of A's fingers."""
    path = made(segments, shift={len(segments) - 1: shift}).write(tmp_path / "shifted.gds")
    gap = centroid_gap_nm(path)
    limit = layoutcheck.centroid_limit_nm((2, 2) if segments is EVEN else (3, 3), PITCH)
    assert (gap <= limit + 1e-6) == inside, (gap, limit)
    rc, out = run(path)
    if inside:
        assert rc == 0, out
    else:
        assert rc == 1 and "centroid off: NMOS input pair inn/inp" in out, out


@pytest.mark.parametrize("gap, closed", [(0, True), (GRID, False)], ids=["touching", "gap_one_grid_step"])
def test_ring_with_a_gap_just_inside_and_just_past_the_tolerance(gap: int, closed: bool, tmp_path: Path) -> None:
    """The tolerance is no gap: two pieces that touch close the ring; one grid step (5 nm) between them opens it."""
    rc, out = run(made(EVEN, ring_gap=gap).write(tmp_path / "ring.gds"))
    if closed:
        assert rc == 0, out
    else:
        assert rc == 1 and "guard ring open: NMOS input pair inn/inp" in out, out


def test_no_ring_is_an_open_ring(tmp_path: Path) -> None:
    rc, out = run(made(EVEN, ring=False).write(tmp_path / "noring.gds"))
    assert rc == 1 and "guard ring open:" in out


PAIRS = {"n": ("NMOS", "p+"), "p": ("PMOS", "n+")}


@pytest.mark.parametrize("segments", [EVEN, ODD], ids=["even", "odd"])
def test_a_made_up_pmos_row_in_its_n_ring_is_clean(segments, tmp_path: Path) -> None:
    rc, out = run(made(segments, kind="p").write(tmp_path / "clean.gds"))
    assert rc == 0, out
    assert "PMOS input pair inn/inp (pfet_01v8" in out and "n+ tap ring closed" in out


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("where", ["bottom_left", "bottom_right"])
@pytest.mark.parametrize("overlap, closed", [(0, False), (GRID, True)], ids=["corner_point", "overlap_one_grid_step"])
def test_ring_sides_meeting_at_a_corner_point_leave_it_open(kind: str, where: str, overlap: int, closed: bool,
                                                            tmp_path: Path) -> None:
    """Two sides that touch only at a corner point are two pieces, as signoff's DRC sees them (difftap.3).
    The two corners give the two diagonal orientations of the touching point."""
    pair, ring = PAIRS[kind]
    rc, out = run(made(EVEN, kind=kind, corner=(where, overlap)).write(tmp_path / "corner.gds"))
    if closed:
        assert rc == 0 and f"{ring} tap ring closed" in out, out
    else:
        assert rc == 1 and f"guard ring open: {pair} input pair inn/inp: no closed {ring} tap ring" in out, out
        assert out.count("guard ring open:") == 1


@pytest.mark.parametrize("gap, closed", [(0, True), (GRID, False)], ids=["touching", "gap_one_grid_step"])
def test_pmos_ring_with_a_gap_just_inside_and_just_past_the_tolerance(gap: int, closed: bool, tmp_path: Path) -> None:
    rc, out = run(made(EVEN, ring_gap=gap, kind="p").write(tmp_path / "ring.gds"))
    if closed:
        assert rc == 0, out
    else:
        assert rc == 1 and "guard ring open: PMOS input pair inn/inp" in out, out


def test_a_pmos_pair_without_a_ring_is_open(tmp_path: Path) -> None:
    rc, out = run(made(EVEN, ring=False, kind="p").write(tmp_path / "noring.gds"))
    assert rc == 1 and "guard ring open: PMOS input pair inn/inp: no closed n+ tap ring" in out, out


def test_a_pmos_pair_in_a_p_ring_outside_its_nwell_is_open(tmp_path: Path) -> None:
    """The ring is tap of the wrong kind: nwell covers the row's diffusion only, so the ring's tap is p+."""
    m = made(EVEN)
    m.box("nwell", -4400, -800, 4400, W + 400)
    rc, out = run(m.write(tmp_path / "pring.gds"))
    assert rc == 1 and "guard ring open: PMOS input pair inn/inp: no closed n+ tap ring" in out, out


@pytest.mark.parametrize("end", ["left", "right"])
def test_a_missing_dummy_is_named_by_its_end(end: str, tmp_path: Path) -> None:
    segments = [(roles[:], first) for roles, first in EVEN]
    if end == "left":
        segments[0] = (["A", "A"], "S")
    else:
        segments[-1] = (["A", "A"], "S")
    rc, out = run(made(segments).write(tmp_path / "nodummy.gds"))
    assert rc == 1 and f"dummy missing: NMOS input pair inn/inp: {end} end" in out, out
    assert out.count("dummy missing") == 1


def test_side_by_side_pair_is_not_abba(tmp_path: Path) -> None:
    rc, out = run(made([(["D", "A", "A", "A", "A"], "S"), (["B", "B", "B", "B", "D"], "S")]).write(tmp_path / "ab.gds"))
    assert rc == 1
    assert "not ABBA: NMOS input pair inn/inp: gates read 4 inn, 4 inp" in out and "centroid off:" in out


@pytest.mark.parametrize("latch_w", [(1200, 1000), (1000, 1200)], ids=["left_wider", "right_wider"])
def test_unequal_latch_devices_are_not_mirrored(latch_w: tuple[int, int], tmp_path: Path) -> None:
    rc, out = run(made(EVEN, latch_w=latch_w).write(tmp_path / "latch.gds"))
    assert rc == 1
    assert out.count("not mirrored:") == 2, out  # each of the two gates misses its image


def test_latch_nets_swapped_wrongly_are_not_mirrored(tmp_path: Path) -> None:
    m = made(EVEN)
    m.segment(-15000, ["outp"], ["outn", "vss"], y0=4000)
    m.segment(15000 - L, ["outp"], ["vss", "outn"], y0=4000)  # the image should have gate outn, side outp
    rc, out = run(m.write(tmp_path / "swap.gds"))
    assert rc == 1 and out.count("not mirrored:") == 2, out


def test_a_missing_gds_cannot_be_checked(tmp_path: Path) -> None:
    rc, out = run(tmp_path / "nothing.gds")
    assert rc == 2 and "cannot run" in out and "no such GDS" in out


def test_a_garbled_gds_cannot_be_checked(tmp_path: Path) -> None:
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 40)
    rc, out = run(path)
    assert rc == 2 and "not a readable GDS" in out


def test_a_gds_cut_short_cannot_be_checked(tmp_path: Path) -> None:
    good = made(EVEN).write(tmp_path / "good.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[: good.stat().st_size // 2])
    rc, out = run(cut)
    assert rc == 2 and "cannot run" in out


def test_a_drawing_without_input_labels_cannot_be_checked(tmp_path: Path) -> None:
    m = Made()
    m.segment(0, ["g1"], ["a", "b"])
    rc, out = run(m.write(tmp_path / "nolabels.gds"))
    assert rc == 2 and "no gate on the input nets" in out


def test_main_takes_a_block_name(monkeypatch: pytest.MonkeyPatch, tmp_path: Path, capsys) -> None:
    build = tmp_path / "build" / "dtdc"
    build.mkdir(parents=True)
    made(EVEN).write(build / "dtdc.gds")
    monkeypatch.setattr(layoutcheck, "ROOT", tmp_path)
    assert layoutcheck.main(["dtdc"]) == 0
    assert "clean" in capsys.readouterr().out


@pytest.fixture(scope="module", params=["design", "first cut"])
def drawn(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory) -> Path:
    d = designs.load(DESIGN if request.param == "design" else FIRST_CUT)
    return blocks.draw(d, tmp_path_factory.mktemp("drawn"), quiet=True)


def test_the_drawn_block_is_clean(drawn: Path) -> None:
    rc, out = run(drawn)
    assert rc == 0, out
    assert "NMOS input pair inn/inp" in out and "dummies at both ends" in out and "latch:" in out


@pytest.mark.parametrize("fault, says", [("dummy_removed", "dummy missing: NMOS input pair inn/inp"),
                                         ("guard_ring_cut", "guard ring open: NMOS input pair inn/inp")])
def test_each_planted_fault_is_caught(fault: str, says: str, drawn: Path, tmp_path: Path) -> None:
    copy = tmp_path / "dtdc.gds"
    shutil.copy(drawn, copy)
    planted = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / f"{fault}.py"), str(copy)],
                             capture_output=True, text=True)
    assert planted.returncode == 0, planted.stderr
    head = (ROOT / "tests" / "faults" / f"{fault}.py").read_text().splitlines()[0]
    assert "Deliberate test fault" in head
    rc, out = run(copy)
    assert rc == 1 and says in out, out


def test_latch_short_is_left_to_lvs(drawn: Path, tmp_path: Path) -> None:
    """A metal short of outp and outn changes no gate: the structure check stays clean (LVS catches it)."""
    copy = tmp_path / "dtdc.gds"
    shutil.copy(drawn, copy)
    subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "latch_short.py"), str(copy)], check=True,
                   capture_output=True)
    rc, out = run(copy)
    assert rc == 0, out
