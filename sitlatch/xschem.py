from __future__ import annotations

import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from sitlatch import SitlatchError, conditions, kit
from sitlatch.conditions import Conditions
from sitlatch.design import Design

TEMPLATES = Path(__file__).parent / "templates"
PORT_DIRS = {"clk": "in", "inp": "in", "inn": "in", "outp": "out", "outn": "out"}

# pin points of the kit's MOS symbols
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
                                                      origin=design.origin, geometry=kit.mos_attributes())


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


def spice_number(value: float) -> str:
    """A value in SI units with the SPICE scale suffix that leaves 1 to 999 before it (20e-15: 20f)."""
    for scale, suffix in ((1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale * (1 - 1e-9):
            return f"{value / scale:g}{suffix}"
    return f"{value:g}"


def pwl_alternating(sign0: int, step_v: float, changes_ns: list[float], node_sign: int) -> str:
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
    """A testbench's elements on a grid, every pin at its own point, so that only the net labels
    connect them."""

    COLS, DX, DY = 8, 200, 200

    def __init__(self, design: Design, cond: Conditions) -> None:
        self.design = design
        self.cond = cond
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

    def dut(self, name: str, nets: dict[str, str] | None = None) -> None:
        """The block, its ports on the nets given (default: the port's own name), the load on each output."""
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
            self.cap(f"C{port[3:]}{name[4:]}", spice_number(self.cond.load_f), nets.get(port, port),
                     nets.get("vss", "vss"))


def pulse_alternating(node_sign: int, step_v: float, period_ns: float) -> str:
    """vcm +- step/2, the sign flipping every cycle, changed while clk is low (0.75 of a period)."""
    hi, lo = ("+", "-") if node_sign > 0 else ("-", "+")
    return (f"pulse('vcm{hi}{step_v / 2:g}' 'vcm{lo}{step_v / 2:g}' {0.75 * period_ns:g}n 100p 100p "
            f"{period_ns - 0.1:g}n {2 * period_ns:g}n)")


def ramp_pwl(node_sign: int, decisions: int, period_ns: float) -> str:
    """vcm +- vd/2 with vd = vd0 in cycles 0 (warm-up) and 1, then vd0 + k dvd in cycle k + 1: one step a
    cycle, changed while clk is low (0.75 of a period). With dvd = 0 the input is flat at vd0."""
    op = "+" if node_sign > 0 else "-"

    def level(k: int) -> str:
        vd = "vd0" if k == 0 else f"vd0+{k}*dvd"
        return f"'vcm{op}({vd})/2'"

    pts = [f"0 {level(0)}"]
    for k in range(1, decisions):
        t = k * period_ns + 0.75 * period_ns
        pts += [f"{t:g}n {level(k - 1)}", f"{t + 0.1:g}n {level(k)}"]
    return "pwl(" + " ".join(pts) + ")"


def clock(period_ns: float, stop: str | None = None, cycles: int = 0) -> str:
    """The ideal clock: a pulse, or a PWL that runs `cycles` evaluation phases and then stays low, or
    takes one more rising edge and stays high."""
    half_ns = period_ns / 2
    if stop is None:
        return f"pulse(0 'vdd' 0 50p 50p {half_ns - 0.05:g}n {period_ns:g}n)"
    pts = ["0 0"]
    for k in range(cycles):
        t0 = k * period_ns
        pts += [f"{t0 + 0.05:g}n 'vdd'", f"{t0 + half_ns:g}n 'vdd'", f"{t0 + half_ns + 0.05:g}n 0"]
    if stop == "high":
        t0 = cycles * period_ns
        pts += [f"{t0:g}n 0", f"{t0 + 0.05:g}n 'vdd'"]
    return "pwl(" + " ".join(pts) + ")"


# copy, stop, negative input
STANDBY_STATES = ((1, "low", False), (2, "high", False), (3, "low", True), (4, "high", True))
# offset time step: with trtol 1, a 50 ps largest step reads the crossing within 0.04 mV of 2 ps steps
# on the extracted block, where ngspice's default control read 1.8 mV off
OFFSET_TSTEP, OFFSET_TMAX = "2p", "50p"
BENCHES = ("delay", "energy", "standby", "kickback", "lowvdd", "offset")


def bench_elements(design: Design, bench: str, cond: Conditions | None = None) -> list[_Element]:
    cond = conditions.load(design.name) if cond is None else cond
    period = cond.period_ns
    b = _Bench(design, cond)
    if bench == "delay":
        step = cond.delay.overdrive_v
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", clock(period), "ck0")
        changes = [period * k + 0.75 * period for k in range(3)]  # mid clk-low of cycles 1-3
        b.source("Vinp", pwl_alternating(+1, step, changes, +1), "inp")
        b.source("Vinn", pwl_alternating(+1, step, changes, -1), "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    elif bench == "energy":
        step = cond.energy.overdrive_v
        b.source("Vdd", "vdd", "vdd")  # the block's supply, metered
        b.source("Vss", "0", "vss")
        b.source("Vaux", "vdd", "vaux")  # the driver's first stage, not counted
        b.source("Vclk", "vdd", "vclk")  # the clock pin's driver, metered
        b.source("Vref", "vdd", "vref")  # its unloaded twin, metered
        b.source("Vck", clock(period), "ck0")
        b.source("Vinp", pulse_alternating(+1, step, period), "inp")
        b.source("Vinn", pulse_alternating(-1, step, period), "inn")
        b.driver("", "ck0", "clk", supply="vclk", first="vaux")
        b.inverter("3", "ck1", "ckref", "vref", 4, 2)
        b.dut("xdut")
    elif bench == "standby":
        half = cond.standby.overdrive_v / 2
        b.source("Vss", "0", "vss")
        b.source("Vaux", "vdd", "vaux")
        b.source("Vinp", f"'vcm+{half:g}'", "inp")
        b.source("Vinn", f"'vcm-{half:g}'", "inn")
        for k, stop, negative in STANDBY_STATES:
            b.source(f"Vdd{k}", "vdd", f"vdd{k}")
            ideal = clock(period, stop, cond.standby.decisions)
            # the .op that reads a clk-high state holds the clock high through its dc value
            b.source(f"Vck{k}", f"dc 'ckop*vdd' {ideal}" if stop == "high" else ideal, f"ck0_{k}")
            b.driver(f"_{k}_", f"ck0_{k}", f"clk{k}", supply="vaux", first="vaux")
            nets = {"clk": f"clk{k}", "vdd": f"vdd{k}", "outp": f"outp{k}", "outn": f"outn{k}",
                    "inp": "inn" if negative else "inp", "inn": "inp" if negative else "inn"}
            b.dut(f"xdut{k}", nets)
    elif bench == "kickback":
        half = cond.kickback.overdrive_v / 2
        source = spice_number(cond.kickback.source_ohm)
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", clock(period), "ck0")
        b.source("Vinp", f"'vcm+{half:g}'", "inps")
        b.source("Vinn", f"'vcm-{half:g}'", "inns")
        b.res("Rinp", source, "inps", "inp")
        b.res("Rinn", source, "inns", "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    elif bench == "lowvdd":
        step = cond.lowvdd.overdrive_v
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", clock(period), "ck0")
        b.source("Vinp", pulse_alternating(+1, step, period), "inp")
        b.source("Vinn", pulse_alternating(-1, step, period), "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    elif bench == "offset":
        n = cond.offset.ramp_decisions
        b.source("Vdd", "vdd", "vdd")
        b.source("Vss", "0", "vss")
        b.source("Vck", clock(period), "ck0")
        b.source("Vinp", ramp_pwl(+1, n, period), "inp")
        b.source("Vinn", ramp_pwl(-1, n, period), "inn")
        b.driver("", "ck0", "clk")
        b.dut("xdut")
    else:
        raise SitlatchError(f"bench '{bench}': no writer (benches: {', '.join(BENCHES)})")
    return b.els


# xschem's line breaker counts quotes and braces across lines, comments included, so an odd count in a
# template's comments moves the breaks of every long line after it in the netlist
def measures(bench: str, design: Design | None = None, nodes: list[str] | None = None, *,
             cond: Conditions | None = None, vdd: float | None = None, vcm: float | None = None) -> str:
    """The bench's control code from sitlatch/templates/BENCH.spice.j2, its .param line at the bench's
    supply and common mode unless vdd or vcm is given. The standby bench holds every node of its copies
    by .nodeset: those of `design`, or the `nodes` given."""
    if cond is None:
        cond = conditions.load(design.name if design is not None else "dtdc")
    table = cond.benches().get(bench)
    if table is None:
        raise SitlatchError(f"bench '{bench}': not in {cond.path}")
    period = cond.period_ns
    counts: dict[str, object] = {}
    if bench == "delay":
        counts = {"tstep": spice_number(cond.delay.tstep_s), "overdrive_mV": cond.delay.overdrive_v * 1e3}
    elif bench == "energy":
        counts = {"n": cond.energy.decisions, "overdrive_mV": cond.energy.overdrive_v * 1e3}
    elif bench == "kickback":
        counts = {"n": cond.kickback.cycles, "half_mV": cond.kickback.overdrive_v * 1e3 / 2,
                  "source": spice_number(cond.kickback.source_ohm)}
    elif bench == "lowvdd":
        counts = {"n": cond.lowvdd.decisions, "overdrive_mV": cond.lowvdd.overdrive_v * 1e3}
    elif bench == "offset":
        counts = _offset_counts(cond)
    elif bench == "standby":
        if nodes is None:
            if design is None:
                raise SitlatchError("standby bench: its measures need the design's nets or a list of nodes")
            nodes = standby_nodes(design)
        decisions = cond.standby.decisions
        counts = {"nodes": nodes, "decisions": decisions, "tstep": spice_number(cond.standby.tstep_s),
                  "overdrive_mV": cond.standby.overdrive_v * 1e3, "stop_ns": (decisions + 1) * period,
                  "copies": [dict(k=k, stop=stop) for k, stop, _ in STANDBY_STATES]}
    return _env().get_template(f"{bench}.spice.j2").render(
        vdd=table.vdd if vdd is None else vdd, vcm=table.vcm if vcm is None else vcm,
        period_ns=period, half_ns=cond.half_ns, **counts)


def standby_nodes(design: Design) -> list[str]:
    """Every node of the standby bench's copies that a source does not drive: the block's inner nets, its
    outputs and clock, and the clock driver's middle node."""
    inner = [n for n in design.nets() if n not in design.ports]
    nodes = []
    for k, _, _ in STANDBY_STATES:
        nodes += [f"xdut{k}.{n}" for n in inner] + [f"clk{k}", f"ck1_{k}_", f"outp{k}", f"outn{k}"]
    return nodes


def _offset_counts(cond: Conditions) -> dict[str, object]:
    """Counts and times (ns) of the offset bench, whose decisions are read 50 ps before clk falls."""
    period, half = cond.period_ns, cond.half_ns
    table = cond.offset
    read = half - 0.05
    n = table.ramp_decisions
    before = (table.bisect_cycles - 1) * period
    return {"n": n, "step_mV": table.step_v * 1e3, "ramp_mV": table.ramp_v * 1e3, "bisect_mV": table.bisect_v * 1e3,
            "bisect_cycles": table.bisect_cycles, "slides": table.slides, "read_ns": round(read, 6),
            "bisect_read_ns": round(before + read, 6), "bisect_stop_ns": round(before + half, 6),
            "ramp_stop_ns": round(n * period + half, 6), "tstep": OFFSET_TSTEP, "tmax": OFFSET_TMAX}


def bench_text(design: Design, bench: str) -> str:
    cond = conditions.for_run(design.name)
    elements = bench_elements(design, bench, cond)
    code = measures(bench, design, cond=cond)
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
