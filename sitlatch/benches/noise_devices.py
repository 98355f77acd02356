from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sitlatch import SitlatchError, kit, ngspice
from sitlatch.benches import noise as nz

DEVICES = ("MT1", "M1", "M2", "MS1", "MS2", "MP1", "MP2", "MC1", "MC2", "MT1p", "M1p", "M2p", "MR1p", "MR2p",
           "MH1", "MH2", "MT2", "MRP1", "MRP2", "MLP1", "MLP2", "MLN1", "MLN2", "MRN1", "MRN2", "MIP", "MIN")
DELTA_V = 2e-3  # the replicas' gate and drain steps
# the fit's band: above the smallest devices' flicker noise, and below the few GHz where an off device's
# drain noise rises with frequency
FIT_BAND = (1e9, 2e9)
FIT_VGS = tuple(round(0.3 + 0.1 * k, 2) for k in range(16))  # |vgs| at |vds| = vdd/2, up to vdd
K_B = nz.K_B
SIGMA0 = 400e-6  # V: places pass 1 only
QUIET = 1e-40  # V^2/Hz: the signoff bench's input source in the static transient, which must be positive


# devices

@dataclass(frozen=True)
class Device:
    name: str
    d: str  # nodes as the bench sees them: a port by its name, an inner net as xdut.NET
    g: str
    s: str
    b: str
    model: str
    params: str

    @property
    def pmos(self) -> bool:
        return "pfet" in self.model


def subckt_lines(text: str, source: str) -> tuple[list[str], list[str]]:
    """The ports and the joined element lines of `.subckt dtdc`."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    start = next((i for i, line in enumerate(joined) if re.match(r"(?i)\.subckt\s+dtdc\b", line)), None)
    if start is None:
        raise SitlatchError(f"{source}: no '.subckt dtdc' in it")
    end = next((i for i in range(start + 1, len(joined)) if re.match(r"(?i)\.ends\b", joined[i])), None)
    if end is None:
        raise SitlatchError(f"{source}: '.subckt dtdc' has no .ends")
    ports = [w.lower() for w in joined[start].split()[2:] if "=" not in w]
    return ports, [line for line in joined[start + 1:end] if line and not line.startswith("*")]


def read_devices(text: str, source: str, names: tuple[str, ...] = DEVICES) -> dict[str, Device]:
    """The named transistors of the dtdc's netlist, each a kit cell called as X<name> d g s b model."""
    ports, lines = subckt_lines(text, source)
    found: dict[str, Device] = {}
    for line in lines:
        words = line.split()
        at = next((i for i, w in enumerate(words) if re.fullmatch(r"(?i)sky130_fd_pr__[np]fet_\w+", w)), None)
        if not words[0].upper().startswith("X") or at is None:
            continue
        if at != 5 or any("=" in w for w in words[1:5]):
            raise SitlatchError(f"{source}: {words[0]}: not four nodes before its model {words[at]}")
        pins = [w.lower() if w.lower() in ports else f"xdut.{w.lower()}" for w in words[1:5]]
        found[words[0][1:].upper()] = Device(words[0][1:], *pins, words[5], " ".join(words[6:]))
    missing = [n for n in names if n.upper() not in found]
    if missing:
        raise SitlatchError(f"{source}: no transistor {', '.join(missing)} in '.subckt dtdc'")
    return {n: found[n.upper()] for n in names}


# fit of each device's noise factors

@dataclass(frozen=True)
class Factors:
    """S_id = 4kT (gamma(|vgs|) gm + eta gds), gm and gds from the replicas' current steps."""
    vgs: tuple[float, ...]
    gamma: tuple[float, ...]
    eta: float
    gds_on: float  # S at |vgs| = vdd, vds = 0


def replica(tag: str, dev: Device, d: str, g: str, s: str, b: str) -> str:
    return f"X{tag} {d} {g} {s} {b} {dev.model} {dev.params}"


def fit_biases(vdd: float) -> list[tuple[float, float]]:
    return [(vgs, vdd / 2) for vgs in FIT_VGS if vgs <= vdd + 1e-9] + [(vdd, 0.0)]


def fit_deck(header: Path, kinds: list[Device], vdd: float) -> str:
    """Each kind of device alone, its terminals held by ideal sources at each bias of fit_biases: the
    currents of three copies (as is, gate a step further on, drain a step further from the source) and
    .noise of the first copy's drain current over FIT_BAND."""
    lines = ["* per-device noise bench: the devices' noise factors (sitlatch.benches.noise_devices)",
             f".include {header}",
             nz.OPTIONS]
    for k, dev in enumerate(kinds):
        rail = f"{vdd:g}" if dev.pmos else "0"
        step = -DELTA_V if dev.pmos else DELTA_V
        lines += [f"* {dev.model} {dev.params.split(' ad=')[0]}",
                  f"Vs_{k} s_{k} 0 {rail}",
                  f"Vg_{k} g_{k} 0 dc {rail} ac 1",
                  f"Vgu_{k} gu_{k} g_{k} {step:g}",
                  f"Vd_{k} d_{k} 0 dc {rail}",
                  f"Vdu_{k} du_{k} d_{k} {step:g}",
                  f"Vm0_{k} d_{k} r0_{k} 0", replica(f"F0_{k}", dev, f"r0_{k}", f"g_{k}", f"s_{k}", f"s_{k}"),
                  f"Vm1_{k} d_{k} r1_{k} 0", replica(f"F1_{k}", dev, f"r1_{k}", f"gu_{k}", f"s_{k}", f"s_{k}"),
                  f"Vm2_{k} du_{k} r2_{k} 0", replica(f"F2_{k}", dev, f"r2_{k}", f"g_{k}", f"s_{k}", f"s_{k}"),
                  f"Bo_{k} o_{k} 0 V = 1k*i(Vm0_{k})"]
    lines.append(".control")
    for j, (vgs, vds) in enumerate(fit_biases(vdd)):
        for k, dev in enumerate(kinds):
            sign, rail = (-1, vdd) if dev.pmos else (1, 0.0)
            lines += [f"alter Vg_{k} dc = {rail + sign * vgs:.6g}", f"alter Vd_{k} dc = {rail + sign * vds:.6g}"]
        lines.append("op")
        for k in range(len(kinds)):
            lines += [f"let gm_{k}_{j} = abs(i(Vm1_{k}) - i(Vm0_{k}))/{DELTA_V:g}",
                      f"let gds_{k}_{j} = abs(i(Vm2_{k}) - i(Vm0_{k}))/{DELTA_V:g}",
                      f"print gm_{k}_{j} gds_{k}_{j}"]
        for k in range(len(kinds)):
            lines += nz.noise_lines(f"v(o_{k})", f"Vg_{k}", f"{k}_{j}", *FIT_BAND)
            lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines) + "\n.end\n"


def kinds_of(devices: dict[str, Device]) -> dict[tuple[str, str], Device]:
    kinds: dict[tuple[str, str], Device] = {}
    for dev in devices.values():
        kinds.setdefault((dev.model, dev.params), dev)
    return kinds


def fit(header: Path, devices: dict[str, Device], vdd: float, temp_c: float, workdir: Path) -> dict[str, Factors]:
    """eta from the density at vds = 0, where gm is nil; then gamma at each |vgs| with |vds| = vdd/2."""
    kinds = kinds_of(devices)
    res = ngspice.run(fit_deck(header, list(kinds.values()), vdd), workdir, "fit", timeout_s=1200)
    four_kt = 4 * K_B * (temp_c + 273.15)
    biases = fit_biases(vdd)
    last = len(biases) - 1
    by_kind: dict[tuple[str, str], Factors] = {}
    for k, key in enumerate(kinds):
        def density(j: int) -> float:
            out = res.measures[f"out_{k}_{j}"]
            if not (out > 0 and math.isfinite(out)):
                raise SitlatchError(f"{res.deck}: .noise of {kinds[key].name}'s kind at bias {j} gave {out!r}")
            return (out / 1e3) ** 2 / (FIT_BAND[1] - FIT_BAND[0])

        gds_on = res.measures[f"gds_{k}_{last}"]
        if not gds_on > 0:
            raise SitlatchError(f"{res.deck}: {kinds[key].name} conducts {gds_on!r} S at vds = 0, fully on")
        eta = density(last) / (four_kt * gds_on)
        gammas = []
        for j in range(last):
            gm, gds = res.measures[f"gm_{k}_{j}"], res.measures[f"gds_{k}_{j}"]
            if not gm > 0:
                raise SitlatchError(f"{res.deck}: {kinds[key].name}'s kind has gm {gm!r} at |vgs| {biases[j][0]:g} V")
            gammas.append(max(density(j) / four_kt - eta * gds, 0.0) / gm)
        by_kind[key] = Factors(tuple(b[0] for b in biases[:last]), tuple(gammas), eta, gds_on)
    return {name: by_kind[(dev.model, dev.params)] for name, dev in devices.items()}


def piecewise(x: str, xs: tuple[float, ...], ys: tuple[float, ...]) -> str:
    """ys against xs joined linearly, held flat outside them, as nested conditionals of a B source."""
    text = f"{ys[-1]:.5g}"
    for k in range(len(xs) - 1, 0, -1):
        slope = (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])
        text = f"({x} < {xs[k]:.5g} ? {ys[k - 1]:.5g} + ({slope:.5g})*({x} - {xs[k - 1]:.5g}) : {text})"
    return f"({x} < {xs[0]:.5g} ? {ys[0]:.5g} : {text})"


# sources

def device_lines(k: int, dev: Device, factors: Factors, points: list[tuple[float, float]], temp_c: float) -> list[str]:
    """The device's noise current, drain to source, and the three replicas that follow its bias. The
    replicas see its gate, bulk and its two channel ends ordered as drain and source by the current's
    direction, so a device that conducts backwards (a reset switch, a latch device) is read as it works."""
    hi, lo = f"max(v({dev.d}), v({dev.s}))", f"min(v({dev.d}), v({dev.s}))"
    drain, source = (lo, hi) if dev.pmos else (hi, lo)
    step = -DELTA_V if dev.pmos else DELTA_V
    bulk = dev.b if "." not in dev.b else f"b_{k}"
    lines = [f"* {dev.name}",
             f"Bdr_{k} dr_{k} 0 V = {drain}",
             f"Bsr_{k} sr_{k} 0 V = {source}",
             f"Bdu_{k} du_{k} 0 V = v(dr_{k}) + ({step:g})",
             f"Egr_{k} gr_{k} 0 {dev.g} 0 1",
             f"Bgu_{k} gu_{k} 0 V = v({dev.g}) + ({step:g})"]
    if bulk != dev.b:
        lines.append(f"Ebr_{k} {bulk} 0 {dev.b} 0 1")
    lines += [f"Vm0_{k} dr_{k} r0_{k} 0", replica(f"R0_{k}", dev, f"r0_{k}", f"gr_{k}", f"sr_{k}", bulk),
              f"Vm1_{k} dr_{k} r1_{k} 0", replica(f"R1_{k}", dev, f"r1_{k}", f"gu_{k}", f"sr_{k}", bulk),
              f"Vm2_{k} du_{k} r2_{k} 0", replica(f"R2_{k}", dev, f"r2_{k}", f"gr_{k}", f"sr_{k}", bulk),
              nz.noise_source(f"u_{k}", f"u_{k}", "0", points)]
    gm = f"abs(i(Vm1_{k}) - i(Vm0_{k}))/{DELTA_V:g}"
    gds = f"abs(i(Vm2_{k}) - i(Vm0_{k}))/{DELTA_V:g}"
    gamma = piecewise(f"abs(v(gr_{k}) - v(sr_{k}))", factors.vgs, factors.gamma)
    four_kt = 4 * K_B * (temp_c + 273.15)
    # a floor of 1 pS keeps the square root's slope finite where the device is off
    density = f"{four_kt:.6e}*(max({gamma}*{gm} + {factors.eta:.5g}*{gds}, 0) + 1e-12)"
    lines.append(f"Bi_{k} {dev.d} {dev.s} I = sqrt({density}) * v(u_{k})")
    return lines


UNIT_NA = nz.trnoise_amplitude(1.0, nz.TS)  # a source of 1 V^2/Hz


def all_devices(devices: dict[str, Device], factors: dict[str, Factors], windows: list[tuple[float, float]],
                seed: int, stream: int, temp_c: float) -> list[str]:
    lines = []
    for k, (name, dev) in enumerate(devices.items()):
        rng = np.random.default_rng([seed, stream, k])
        lines += device_lines(k, dev, factors[name], nz.noise_points(rng, UNIT_NA, windows), temp_c)
    return lines


# steps

@dataclass
class Run(nz.Run):
    """The signoff bench's run, whose clocked decisions carry a noise source at every device; the input
    source is kept at zero."""
    devices: dict[str, Device] | None = None
    factors: dict[str, Factors] | None = None

    def sim(self, deck: str, name: str) -> ngspice.Result:
        if self.devices and self.factors and name == "static_tran":
            deck = self.with_devices(deck, name, [(nz.STATIC_FROM_S, nz.STATIC_T)], 1)
        elif self.devices and self.factors and name.startswith("pass"):
            m = re.search(r"(?m)^\* noise bench: (\d+) clocked decisions", deck)
            if not m:
                raise SitlatchError(f"deck {name}: not the signoff bench's clocked decisions")
            deck = self.with_devices(deck, name, nz.windows(self.setup, int(m[1])), 10 + int(name[4:]))
            save = "save v(outp) v(outn) v(lev)"
            if save not in deck:
                raise SitlatchError(f"deck {name}: no '{save}' line to add fn, fp, gn and gp to")
            deck = deck.replace(save, save + " v(xdut.fn) v(xdut.fp) v(xdut.gn) v(xdut.gp)")
        return super().sim(deck, name)

    def with_devices(self, deck: str, name: str, windows: list[tuple[float, float]], stream: int) -> str:
        assert self.devices and self.factors
        if "\n.control" not in deck:
            raise SitlatchError(f"deck {name}: no control block to put the device sources ahead of")
        at = deck.index("\n.control")
        lines = all_devices(self.devices, self.factors, windows, self.setup.seed, stream, self.setup.temp)
        return deck[:at] + "\n" + "\n".join(lines) + deck[at:]

    def decide(self, levels: list[float], each: int, stream: int) -> tuple[np.ndarray, np.ndarray, int]:
        return nz.decide(self, levels, each, 0.0, 0.0, stream, f"pass{stream - 1}")


def held_spread(r: Run, name: str, levels: int, each: int) -> tuple[float, float]:
    """V rms of fn - fp and of gn - gp at the clock's rise, about each level's own mean."""
    raw = ngspice.read_raw(r.setup.workdir / f"{name}.raw")
    at = np.array([k * r.setup.cond.period_s for k in range(1, levels * each + 1)])
    spread = []
    for plus, minus in (("fn", "fp"), ("gn", "gp")):
        diff = np.interp(at, raw["time"], raw[f"v(xdut.{plus})"] - raw[f"v(xdut.{minus})"]).reshape(levels, each)
        spread.append(float(np.sqrt(np.sum((diff - diff.mean(axis=1, keepdims=True)) ** 2) / (diff.size - levels))))
    return spread[0], spread[1]


def static_check(r: Run) -> tuple[float, float]:
    """The static case with a source at every device: the NMOS path's output in the band over the same
    output of ngspice's .noise of the whole circuit (as static_ratio), and the .noise figure (V rms)."""
    st = nz.static_noise(r)
    return nz.static_ratio(r, QUIET, st.out_n), st.out_n


def measure(setup: nz.Setup, log=sys.stderr, sigma0: float = SIGMA0) -> dict[str, float]:
    setup.workdir.mkdir(parents=True, exist_ok=True)
    say = lambda text: print(f"noise_devices: {text}", file=log, flush=True)  # noqa: E731
    say(f"corner {setup.corner}, vdd {setup.vdd:g} V, vcm {setup.vcm:g} V, {setup.temp:g} C, seed {setup.seed}, "
        f"netlist {setup.netlist}")
    devices = read_devices(setup.netlist.read_text(errors="replace"), str(setup.netlist))
    r = Run(setup, nz.cpu_children())
    factors = fit(setup.header, devices, setup.vdd, setup.temp, setup.workdir)
    for name, f in factors.items():
        say(f"{name}: eta {f.eta:.3f}, gamma " + " ".join(f"{g:.3g}" for g in f.gamma)
            + f" at |vgs| {f.vgs[0]:g} to {f.vgs[-1]:g} V")
    vos = nz.bisect(r)
    say(f"bisection (noise-free): {vos * 1e3:.4f} mV")
    r.devices, r.factors = devices, factors
    ratio, onoise = static_check(r)
    say(f"static case: {ratio:.4f} of .noise's {onoise * 1e3:.4f} mV rms at the NMOS path's output")

    table = setup.cond.noise
    lv1 = [vos + sigma0 * x for x in np.linspace(-nz.PASS1_SPAN, nz.PASS1_SPAN, table.pass1_levels)]
    k1, n1, u1 = r.decide(lv1, table.pass1_each, 2)
    say("pass 1: " + ", ".join(f"{v * 1e3:+.4f} mV {k}/{m}" for v, k, m in zip(lv1, k1, n1)))
    p1 = nz.probit_fit(np.array(lv1), k1, n1)
    sigma1 = min(max(p1.sigma, (lv1[1] - lv1[0]) / 2), 5 * sigma0)
    lv2 = [p1.mu + sigma1 * x for x in np.linspace(-nz.PASS2_SPAN, nz.PASS2_SPAN, table.pass2_levels)]
    k2, n2, u2 = r.decide(lv2, table.pass2_each, 3)
    say("pass 2: " + ", ".join(f"{v * 1e3:+.4f} mV {k}/{m}" for v, k, m in zip(lv2, k2, n2)))
    probit = nz.probit_fit(np.array(lv1 + lv2), np.concatenate([k1, k2]), np.concatenate([n1, n2]))

    f_rms, g_rms = held_spread(r, "pass2", table.pass2_levels, table.pass2_each)
    c_f = nz.node_capacitance(f_rms**2, setup.temp)
    say(f"at the clock's rise: fn - fp {f_rms * 1e6:.1f} uV rms (2kT/C of {c_f * 1e15:.2f} fF), "
        f"gn - gp {g_rms * 1e6:.1f} uV rms")
    return {"vn_uV": probit.sigma * 1e6, "vn_se_uV": probit.sigma_se * 1e6, "static_ratio": ratio,
            "vos_mV": vos * 1e3, "mu_mV": probit.mu * 1e3, "reset_fn_fp_uV": f_rms * 1e6,
            "reset_gn_gp_uV": g_rms * 1e6, "devices": float(len(devices)), "decisions": float(n1.sum() + n2.sum()),
            "undecided": float(u1 + u2), "cpu_s": nz.cpu_children() - r.cpu0}


def header_text(corner: str, temp_c: float, vdd: float, seed: int) -> str:
    return f"* {corner}\n{kit.lib_line(corner)}\n.option seed={seed}\n.temp {temp_c:g}\n.param vdd={vdd:g}\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sitlatch.benches.noise_devices",
                                 description="the dtdc's noise with a source at every device")
    ap.add_argument("--netlist", default="build/dtdc/dtdc.spice", help="the dtdc's netlist (default: the schematic's)")
    ap.add_argument("--header", help="a model header as signoff writes it (default: the kit's corner at --temp)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--vcm", type=float, required=True)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--sigma0-uv", type=float, default=SIGMA0 * 1e6, help="a guess of vn that places pass 1")
    ap.add_argument("--out", required=True, help="the run's folder")
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()

    def figures() -> dict[str, float]:
        out.mkdir(parents=True, exist_ok=True)
        header = Path(a.header) if a.header else out / "header.spice"
        if not a.header:
            header.write_text(header_text(a.corner, a.temp, a.vdd, a.seed))
        env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": a.netlist, "SIGNOFF_DIR": str(out),
               "SIGNOFF_VDD": f"{a.vdd:g}", "SIGNOFF_VCM": f"{a.vcm:g}", "SIGNOFF_CORNER": a.corner,
               "SIGNOFF_SEED": str(a.seed), "SIGNOFF_TEMP": f"{a.temp:g}"}
        return measure(nz.read_setup(env), sigma0=a.sigma0_uv * 1e-6)

    return nz.report("noise_devices", figures)

if __name__ == "__main__":
    sys.exit(main())
