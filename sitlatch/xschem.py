"""xschem writers and the one way to netlist an xschem schematic.

The block schematic and symbol are written from the design point with jinja2 templates
(sitlatch/templates); every device pin carries a net label, so the schematic reads as a
device list with names in circuit terms. `netlist()` runs xschem in batch with the kit's
xschemrc and fails loudly when xschem writes nothing.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from sitlatch import SitlatchError, kit
from sitlatch.design import Design

TEMPLATES = Path(__file__).parent / "templates"
PORT_DIRS = {"clk": "in", "inp": "in", "inn": "in", "outp": "out", "outn": "out"}

# Pin points of the kit's MOS symbols relative to the instance origin.
_N_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
_P_PINS = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}


@dataclass
class _Label:
    term: str
    net: str
    x: float
    y: float
    rot: int
    flip: int


def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def port_dir(net: str) -> str:
    return PORT_DIRS.get(net, "inout")


def schematic_text(design: Design) -> str:
    devices = []
    cols = 6
    for i, dev in enumerate(design.devices):
        x = 200 + (i % cols) * 260
        y = 100 + (i // cols) * 220
        pins = _P_PINS if dev.is_p else _N_PINS
        labels = []
        for term in ("d", "g", "s", "b"):
            px, py = pins[term]
            # labels to the left of the gate are mirrored so that their text stands clear
            rot, flip = (0, 0) if term == "g" else (2, 0)
            labels.append(_Label(term, getattr(dev, term), x + px, y + py, rot, flip))
        devices.append(dict(name=dev.name, flavour=dev.flavour, w=f"{dev.w:g}", l=f"{dev.l:g}", nf=dev.nf,
                            role=dev.role.replace("{", "(").replace("}", ")"), x=x, y=y, labels=labels))
    pins = []
    for j, port in enumerate(design.ports):
        sym = {"in": "ipin.sym", "out": "opin.sym"}.get(port_dir(port), "iopin.sym")
        pins.append(dict(sym=sym, x=-100, y=-100 + j * 30, net=port))
    return _env().get_template("block.sch.j2").render(design=design, devices=devices, pins=pins,
                                                      origin=design.origin)


def symbol_text(design: Design) -> str:
    left = [p for p in design.ports if port_dir(p) != "out"]
    right = [p for p in design.ports if port_dir(p) == "out"]
    rows = max(len(left), len(right))
    half = 10 * rows + 10
    pins = []
    for i, p in enumerate(left):
        pins.append(dict(net=p, dir=port_dir(p), x=-100, y=-half + 20 + 20 * i, stub=20, text_dx=25, text_flip=0))
    for i, p in enumerate(right):
        pins.append(dict(net=p, dir=port_dir(p), x=100, y=-half + 20 + 20 * i, stub=-20, text_dx=-25, text_flip=1))
    order = {p: i for i, p in enumerate(design.ports)}
    pins.sort(key=lambda p: order[p["net"]])
    return _env().get_template("block.sym.j2").render(name=design.name, pins=pins, half=half)


def write_views(design: Design, outdir: Path) -> list[Path]:
    """Write BLOCK.sch and BLOCK.sym into outdir (atomically); returns the paths."""
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in ((f"{design.name}.sch", schematic_text(design)), (f"{design.name}.sym", symbol_text(design))):
        written.append(_write_atomic(outdir / name, text))
    return written


def _write_atomic(path: Path, text: str) -> Path:
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)
    return path


def netlist(sch: Path, out: Path, subckt: bool = True) -> Path:
    """Netlist an xschem schematic into `out` with the kit's xschemrc; fail if nothing is written."""
    if shutil.which("xschem") is None:
        raise SitlatchError("xschem: not on PATH; the schematic cannot be netlisted")
    if not sch.is_file():
        raise SitlatchError(f"{sch}: schematic missing")
    out.parent.mkdir(parents=True, exist_ok=True)
    home = Path(os.environ.get("HOME", "/"))
    (home / ".xschem").mkdir(parents=True, exist_ok=True)  # xschem exits 1 without it
    if out.exists():
        out.unlink()
    tcl = "set undo_type memory" + ("; set top_is_subckt 1" if subckt else "")
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--tcl", tcl, "--rcfile", str(project_rc()),
           "-o", str(out.parent.resolve()), "-N", out.name, str(sch.resolve())]
    kit.xschem_rc()  # fails early, naming the kit's file, when it is missing
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=sch.parent, timeout=300)
    if proc.returncode != 0 or not out.is_file() or out.stat().st_size == 0:
        tail = (proc.stderr or proc.stdout).strip().splitlines()[-3:]
        raise SitlatchError(f"{sch}: xschem wrote no netlist (exit {proc.returncode}): {' | '.join(tail)}")
    text = out.read_text()
    if "IS MISSING" in text:
        missing = [ln for ln in text.splitlines() if "IS MISSING" in ln][0]
        raise SitlatchError(f"{sch}: xschem could not find a symbol: {missing.strip('* ')}")
    last = text.rstrip().splitlines()[-1].strip().lower() if text.strip() else ""
    if last not in (".end", ".ends"):
        raise SitlatchError(f"{out}: xschem output is not a whole netlist")
    return out


def project_rc() -> Path:
    """The project's xschemrc: the kit's, plus designs/ as a symbol library."""
    rc = Path(__file__).resolve().parent.parent / "xschemrc"
    if not rc.is_file():
        raise SitlatchError(f"{rc}: the project's xschemrc is missing")
    return rc


# ---------------------------------------------------------------- benches

PERIOD_NS = 5.0  # 200 MS/s
HALF_NS = PERIOD_NS / 2
_TWO_PIN = {"p": (0, -30), "m": (0, 30)}
_DUT_PIN_X = 100  # symbol pins stand at x = -100 (inputs, supplies) and +100 (outputs)


@dataclass
class _Element:
    idx: int
    sym: str
    x: float
    y: float
    attrs: str
    labels: list[_Label]


def _two_pin(idx: int, sym: str, x: float, y: float, attrs: str, p: str, m: str) -> _Element:
    labels = [_Label("p", p, x, y - 30, 3, 0), _Label("m", m, x, y + 30, 1, 0)]
    return _Element(idx, sym, x, y, attrs, labels)


def _mos(idx: int, flavour: str, name: str, x: float, y: float, w: float, l: float,
         d: str, g: str, s: str, b: str) -> _Element:
    pins = _P_PINS if flavour.startswith("pfet") else _N_PINS
    labels = [_Label(t, n, x + pins[t][0], y + pins[t][1], 0 if t == "g" else 2, 0)
              for t, n in (("d", d), ("g", g), ("s", s), ("b", b))]
    attrs = f"name={name} L={l:g} W={w:g} nf=1 mult=1 model={flavour} spiceprefix=X"
    return _Element(idx, f"sky130_fd_pr/{flavour}.sym", x, y, attrs, labels)


def _pwl_alternating(sign0: int, step_v: float, changes_ns: list[float], node_sign: int) -> str:
    """PWL of vcm +- step/2, flipping sign at each change time (changed while clk is low)."""
    pts = []
    sign = sign0
    pts.append(f"0 'vcm{'+' if sign * node_sign > 0 else '-'}{step_v / 2:g}'")
    for t in changes_ns:
        pts.append(f"{t:g}n 'vcm{'+' if sign * node_sign > 0 else '-'}{step_v / 2:g}'")
        sign = -sign
        pts.append(f"{t + 0.1:g}n 'vcm{'+' if sign * node_sign > 0 else '-'}{step_v / 2:g}'")
    return "pwl(" + " ".join(pts) + ")"


class _Bench:
    """Places a testbench's elements on a grid (every pin at its own point, so that only the net labels
    connect them) and collects them for bench.sch.j2."""

    COLS, DX, DY = 8, 200, 200

    def __init__(self, design: Design) -> None:
        self.design = design
        self.els: list[_Element] = []
        self.slot = 0
        self.dut_row = 0

    def _at(self) -> tuple[float, float]:
        x, y = (self.slot % self.COLS) * self.DX, (self.slot // self.COLS) * self.DY
        self.slot += 1
        return x, y

    def source(self, name: str, value: str, p: str, m: str = "0") -> None:
        x, y = self._at()
        self.els.append(_two_pin(len(self.els), "vsource.sym", x, y, f'name={name} value="{value}"', p, m))

    def res(self, name: str, value: str, p: str, m: str) -> None:
        x, y = self._at()
        self.els.append(_two_pin(len(self.els), "res.sym", x, y, f"name={name} value={value} m=1", p, m))

    def cap(self, name: str, value: str, p: str, m: str) -> None:
        x, y = self._at()
        self.els.append(_two_pin(len(self.els), "capa.sym", x, y, f"name={name} value={value}", p, m))

    def inverter(self, suffix: str, inp: str, out: str, supply: str, wp: float, wn: float) -> None:
        """A kit-device inverter (L = 0.15 um) between supply and vss."""
        x, y = self._at()
        self.els.append(_mos(len(self.els), "pfet_01v8", f"MPD{suffix}", x, y, wp, 0.15, out, inp, supply, supply))
        x, y = self._at()
        self.els.append(_mos(len(self.els), "nfet_01v8", f"MND{suffix}", x, y, wn, 0.15, out, inp, "vss", "vss"))

    def driver(self, suffix: str, ideal: str, clk: str, supply: str = "vdd", first: str = "vdd") -> None:
        """The clock pin's driver: an ideal pulse into two kit-device inverters, as a clock tree's last stages."""
        self.inverter(f"{suffix}1", ideal, f"ck1{suffix}", first, 2, 1)
        self.inverter(f"{suffix}2", f"ck1{suffix}", clk, supply, 4, 2)

    def dut(self, name: str, nets: dict[str, str] | None = None, load_f: str = "20f") -> None:
        """The block, its ports on the nets given (default: the port's own name), 20 fF on each output."""
        nets = nets or {}
        d = self.design
        left = [p for p in d.ports if port_dir(p) != "out"]
        right = [p for p in d.ports if port_dir(p) == "out"]
        half = 10 * max(len(left), len(right)) + 10
        x0, y0 = 2 * self.DX * (self.dut_row % 4) + 100, -400 - 300 * (self.dut_row // 4)
        self.dut_row += 1
        labels = [_Label(p, nets.get(p, p), x0 - _DUT_PIN_X, y0 - half + 20 + 20 * i, 0, 0) for i, p in enumerate(left)]
        labels += [_Label(p, nets.get(p, p), x0 + _DUT_PIN_X, y0 - half + 20 + 20 * i, 2, 0) for i, p in enumerate(right)]
        self.els.append(_Element(len(self.els), f"{d.name}/xschem/{d.name}.sym", x0, y0, f"name={name}", labels))
        for port in right:
            self.cap(f"C{port[3:]}{name[4:]}", load_f, nets.get(port, port), nets.get("vss", "vss"))


def _pulse_alternating(node_sign: int, step_v: float) -> str:
    """vcm +- step/2, the sign flipping every cycle, changed while clk is low (0.75 of a period)."""
    hi, lo = ("+", "-") if node_sign > 0 else ("-", "+")
    return (f"pulse('vcm{hi}{step_v / 2:g}' 'vcm{lo}{step_v / 2:g}' {0.75 * PERIOD_NS:g}n 100p 100p "
            f"{PERIOD_NS - 0.1:g}n {2 * PERIOD_NS:g}n)")


def _ramp_pwl(node_sign: int, decisions: int) -> str:
    """vcm +- vd/2 with vd = vd0 in cycles 0 (warm-up) and 1, then vd0 + k dvd in cycle k + 1: one step a
    cycle, changed while clk is low (0.75 of a period). With dvd = 0 the input is flat at vd0."""
    op = "+" if node_sign > 0 else "-"

    def level(k: int) -> str:
        vd = "vd0" if k == 0 else f"vd0+{k}*dvd"
        return f"'vcm{op}({vd})/2'"

    pts = [f"0 {level(0)}"]
    for k in range(1, decisions):  # the step into cycle k + 1, in the clk-low half of cycle k
        t = k * PERIOD_NS + 0.75 * PERIOD_NS
        pts += [f"{t:g}n {level(k - 1)}", f"{t + 0.1:g}n {level(k)}"]
    return "pwl(" + " ".join(pts) + ")"


def _clock(stop: str | None = None, cycles: int = 0) -> str:
    """The ideal clock: a pulse, or a PWL that runs `cycles` evaluation phases and then stays low, or
    one more rising edge and stays high."""
    if stop is None:
        return f"pulse(0 'vdd' 0 50p 50p {HALF_NS - 0.05:g}n {PERIOD_NS:g}n)"
    pts = ["0 0"]
    for k in range(cycles):
        t0 = k * PERIOD_NS
        pts += [f"{t0 + 0.05:g}n 'vdd'", f"{t0 + HALF_NS:g}n 'vdd'", f"{t0 + HALF_NS + 0.05:g}n 0"]
    if stop == "high":
        t0 = cycles * PERIOD_NS
        pts += [f"{t0:g}n 0", f"{t0 + 0.05:g}n 'vdd'"]
    return "pwl(" + " ".join(pts) + ")"


# Counts of each bench (cycles, not seconds)
DELAY_TSTEP = "5p"  # also the largest step: 1 ps steps read the same delay within 0.1 ps on the extraction
ENERGY_DECISIONS = 8
STANDBY_DECISIONS = 2  # evaluation phases before a stop
STANDBY_STATES = ((1, "low", False), (2, "high", False), (3, "low", True), (4, "high", True))  # copy, stop, -1 mV
STANDBY_TSTEP = "20p"
KICKBACK_CYCLES = 2
LOWVDD_DECISIONS = 16
# offset (architecture section 2; design review R6, R9): a bisection over the whole differential
# range down to OFFSET_BISECT_MV, one transient of OFFSET_BISECT_CYCLES a step, then an up and a down
# ramp of OFFSET_STEP_MV a decision over +-OFFSET_RAMP_MV around the bisection's result, each slid by
# its length (n - 1 steps) up to OFFSET_SLIDES times while it reads all one way
OFFSET_BISECT_MV = 1.0
# one cycle from the DC reset state: a decision without memory, so the bisection ends where that
# decision changes (with a warm-up cycle at the same input, a comparator that alternates reads
# inverted inside its alternating stretch, and the bisection ended at an edge of it)
OFFSET_BISECT_CYCLES = 1
OFFSET_RAMP_MV = 3.0
OFFSET_STEP_MV = 0.25
OFFSET_RAMP_DECISIONS = round(2 * OFFSET_RAMP_MV / OFFSET_STEP_MV) + 1  # -3 to +3 mV: 25
OFFSET_SLIDES = 4  # a ramp's reach: +-27 mV around the bisection's result
# time step: at most 50 ps, with ngspice's error control tightened (trtol 1 for its default 7, in the
# template). Hand runs of issue 8 (2026-12-24, the first cut of commit b191dc1, extracted by signoff's
# pex, tt, seeds 3 and 11 at vcm 0.6 and 1.2): a bisection to 2 uV read the crossing within 0.04 mV of
# one with 2 ps steps; the default control read up to 0.09 mV off with 20 ps steps, 1.8 mV with 50 ps
OFFSET_TSTEP, OFFSET_TMAX = "2p", "50p"
BENCHES = ("delay", "energy", "standby", "kickback", "lowvdd", "offset")


def bench_elements(design: Design, bench: str) -> list[_Element]:
    b = _Bench(design)
    if bench == "delay":
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", _clock(), "ck0")
        changes = [PERIOD_NS * k + 0.75 * PERIOD_NS for k in range(3)]  # mid clk-low of cycles 1-3
        b.source("Vinp", _pwl_alternating(+1, 1e-3, changes, +1), "inp")
        b.source("Vinn", _pwl_alternating(+1, 1e-3, changes, -1), "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    elif bench == "energy":
        b.source("Vdd", "vdd", "vdd")  # the block's supply, metered
        b.source("Vss", "0", "vss")
        b.source("Vaux", "vdd", "vaux")  # the driver's first stage, not counted
        b.source("Vclk", "vdd", "vclk")  # the clock pin's driver, metered
        b.source("Vref", "vdd", "vref")  # its unloaded twin, metered
        b.source("Vck", _clock(), "ck0")
        b.source("Vinp", _pulse_alternating(+1, 1e-3), "inp")
        b.source("Vinn", _pulse_alternating(-1, 1e-3), "inn")
        b.driver("", "ck0", "clk", supply="vclk", first="vaux")
        b.inverter("3", "ck1", "ckref", "vref", 4, 2)
        b.dut("xdut")
    elif bench == "standby":
        b.source("Vss", "0", "vss")
        b.source("Vaux", "vdd", "vaux")
        b.source("Vinp", "'vcm+0.0005'", "inp")
        b.source("Vinn", "'vcm-0.0005'", "inn")
        for k, stop, negative in STANDBY_STATES:
            b.source(f"Vdd{k}", "vdd", f"vdd{k}")
            clock = _clock(stop, STANDBY_DECISIONS)
            # the .op that reads a clk-high state holds the clock high through its dc value
            b.source(f"Vck{k}", f"dc 'ckop*vdd' {clock}" if stop == "high" else clock, f"ck0_{k}")
            b.driver(f"_{k}_", f"ck0_{k}", f"clk{k}", supply="vaux", first="vaux")
            nets = {"clk": f"clk{k}", "vdd": f"vdd{k}", "outp": f"outp{k}", "outn": f"outn{k}",
                    "inp": "inn" if negative else "inp", "inn": "inp" if negative else "inn"}
            b.dut(f"xdut{k}", nets)
    elif bench == "kickback":
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", _clock(), "ck0")
        b.source("Vinp", "'vcm+0.0005'", "inps")
        b.source("Vinn", "'vcm-0.0005'", "inns")
        b.res("Rinp", "10k", "inps", "inp")
        b.res("Rinn", "10k", "inns", "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    elif bench == "lowvdd":
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", _clock(), "ck0")
        b.source("Vinp", _pulse_alternating(+1, 10e-3), "inp")
        b.source("Vinn", _pulse_alternating(-1, 10e-3), "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    elif bench == "offset":
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", _clock(), "ck0")
        b.source("Vinp", _ramp_pwl(+1, OFFSET_RAMP_DECISIONS), "inp")
        b.source("Vinn", _ramp_pwl(-1, OFFSET_RAMP_DECISIONS), "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    else:
        raise SitlatchError(f"bench '{bench}': no writer (benches: {', '.join(BENCHES)})")
    return b.els


def measures(bench: str, design: Design | None = None, nodes: list[str] | None = None) -> str:
    """The bench's control code: its measures, from sitlatch/templates/BENCH.spice.j2. The standby bench
    holds every node of its copies by .nodeset: those of `design`, or the `nodes` given."""
    counts = {"delay": {"tstep": DELAY_TSTEP}, "energy": {"n": ENERGY_DECISIONS}, "kickback": {"n": KICKBACK_CYCLES}, "lowvdd": {"n": LOWVDD_DECISIONS},
              "offset": _offset_counts()}
    if bench == "standby":
        if nodes is None:
            if design is None:
                raise SitlatchError("standby bench: its measures need the design's nets or a list of nodes")
            nodes = standby_nodes(design)
        counts["standby"] = {"nodes": nodes, "decisions": STANDBY_DECISIONS, "tstep": STANDBY_TSTEP,
                             "stop_ns": (STANDBY_DECISIONS + 1) * PERIOD_NS,
                             "copies": [dict(k=k, stop=stop) for k, stop, _ in STANDBY_STATES]}
    return _env().get_template(f"{bench}.spice.j2").render(period_ns=PERIOD_NS, half_ns=HALF_NS, **counts.get(bench, {}))


def standby_nodes(design: Design) -> list[str]:
    """Every node of the standby bench's copies that a source does not drive: the block's inner nets, its
    outputs and clock, and the clock driver's middle node."""
    inner = [n for n in design.nets() if n not in design.ports]
    nodes = []
    for k, _, _ in STANDBY_STATES:
        nodes += [f"xdut{k}.{n}" for n in inner] + [f"clk{k}", f"ck1_{k}_", f"outp{k}", f"outn{k}"]
    return nodes


def _offset_counts() -> dict[str, object]:
    """The offset template's counts and times (ns): decisions are read 50 ps before clk falls."""
    read = HALF_NS - 0.05
    n = OFFSET_RAMP_DECISIONS
    return {"n": n, "step_mV": OFFSET_STEP_MV, "ramp_mV": OFFSET_RAMP_MV, "bisect_mV": OFFSET_BISECT_MV,
            "bisect_cycles": OFFSET_BISECT_CYCLES, "slides": OFFSET_SLIDES, "read_ns": round(read, 6),
            "bisect_read_ns": round((OFFSET_BISECT_CYCLES - 1) * PERIOD_NS + read, 6),
            "bisect_stop_ns": round((OFFSET_BISECT_CYCLES - 1) * PERIOD_NS + HALF_NS, 6),
            "ramp_stop_ns": round(n * PERIOD_NS + HALF_NS, 6), "tstep": OFFSET_TSTEP, "tmax": OFFSET_TMAX}


def bench_text(design: Design, bench: str) -> str:
    elements = bench_elements(design, bench)
    code = measures(bench, design)
    return _env().get_template("bench.sch.j2").render(
        title=f"{design.name}: {bench} bench", block=design.name, bench=bench,
        elements=elements, code=_xschem_quoted(code), code_y=400)


def _xschem_quoted(text: str) -> str:
    """Text for an xschem attribute value in double quotes, braces and quotes escaped."""
    for char in ("\\", '"', "{", "}"):
        text = text.replace(char, "\\" + char)
    return text


def write_bench(design: Design, bench: str, outdir: Path) -> Path:
    outdir.mkdir(parents=True, exist_ok=True)
    return _write_atomic(outdir / f"{bench}.sch", bench_text(design, bench))
