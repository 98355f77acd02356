from __future__ import annotations

import argparse
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from typing import Callable
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from sitlatch import SitlatchError, conditions, ngspice, xschem
from sitlatch.conditions import Conditions
from sitlatch.topologies.candidates import driver

# the source is on from 0.1 ns before each clock rise to the end of the evaluation phase, because
# input noise while clk is low reaches nothing and the quiet half cycle keeps its time points
NOISE_FROM_S = -0.1e-9
READ_BEFORE_S = 50e-12  # a decision is read this long before clk falls
TS = 50e-12  # the noise source's point spacing
F_LO, F_HI = 50e6, 1e9  # the band of the density and of static_ratio (F_HI = 0.05 / TS)
STATIC_T = 300e-9
STATIC_FROM_S = 2e-9  # the static transient's source starts after the case's own start-up
# fn and fp are held at vdd - V_F_DROP in the static case, where the control pair MC1/MC2 is still off
# at every corner, so the hold breaks the regeneration without taking away a conducting path
V_F_DROP = 0.3
BISECT_UV = 20.0
# referral searches: each injection is sized to move the crossing by about REFER_V, and the crossing is
# searched REFER_SPAN_V either side of the sample's own offset
REFER_V = 3e-3
REFER_SPAN_V = 30e-3
SHIFT_FLOOR_V = 10 * BISECT_UV * 1e-6
REFER_DV = 50e-3  # differential step the charge pulses put on fn, fp (and on gn, gp)
# the charge pulses start this long after the ideal clock's rise, when the reset devices are off at every
# corner, and their step is read at PULSE_READ_S
PULSE_AT_S, PULSE_FOR_S, PULSE_READ_S = 200e-12, 50e-12, 260e-12
CURRENT_AT_S = 50e-12  # the held currents start with the ideal clock's rise
# band of the reset state's noise: slower noise is not renewed each cycle, and above 30 GHz the extraction's
# wiring resistors leave each pin node with kT/C of its own few femtofarads, which the gates do not follow
F_KTC = (10e6, 30e9)
T0 = 0.5e-9  # guessed integration time, only to place pass 1
PASS1_SPAN = 2.5  # sigma0 each side
PASS2_SPAN = 2.2  # sigma1 each side
MAX_DECISIONS = 600
TRAN = "2p {stop} 0 50p"  # time step at most 50 ps with trtol 1, as the offset bench
# klu is added in transients only, because ngspice runs .noise only with its sparse solver
OPTIONS = ".option noinit trtol=1"
PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")
K_B = 1.380649e-23


# source

def trnoise_amplitude(density_v2_hz: float, ts_s: float) -> float:
    """NA (V rms a point) of a trnoise-like source (independent points ts_s apart, joined linearly)
    whose one-sided density at low frequency is density_v2_hz: S = 2 NA^2 TS."""
    if not (density_v2_hz > 0 and math.isfinite(density_v2_hz)):
        raise SitlatchError(f"noise density {density_v2_hz!r} V^2/Hz: not a positive number")
    if not ts_s > 0:
        raise SitlatchError(f"noise step {ts_s!r} s: not a positive time")
    return math.sqrt(density_v2_hz / (2.0 * ts_s))


def source_density(na_v: float, ts_s: float) -> float:
    """One-sided low-frequency density (V^2/Hz) of such a source: 2 NA^2 TS."""
    return 2.0 * na_v * na_v * ts_s


def noise_points(rng: np.random.Generator, na_v: float, windows: list[tuple[float, float]],
                 held_v: float = 0.0) -> list[tuple[float, float]]:
    """PWL points: independent N(0, na_v) values TS apart inside each window, plus one N(0, held_v) value
    held through the window, zero at its ends and outside (windows in time order, not overlapping). They
    stand in for ngspice's trnoise, which does not repeat from run to run under a fixed seed."""
    pts: list[tuple[float, float]] = [(0.0, 0.0)]
    for t_on, t_off in windows:
        n = int(round((t_off - t_on) / TS))
        if n < 2 or t_on <= pts[-1][0]:
            raise SitlatchError(f"noise window {t_on:g} to {t_off:g} s: too short or out of order")
        ts = t_on + TS * np.arange(n + 1)
        held = rng.normal(0.0, held_v) if held_v > 0 else 0.0
        vs = rng.normal(0.0, na_v, n + 1) + held
        vs[0] = vs[-1] = 0.0
        pts += list(zip(ts.tolist(), vs.tolist()))
    return pts


def pwl(points: list[tuple[float, float]], per_line: int = 8) -> str:
    """An ngspice pwl(...) with continuation lines."""
    words = [f"{t:.6e} {v:.6e}" for t, v in points]
    lines = ["pwl("] + ["+ " + " ".join(words[i:i + per_line]) for i in range(0, len(words), per_line)]
    return "\n".join(lines) + ")"


def noise_source(name: str, plus: str, minus: str, points: list[tuple[float, float]], per_line: int = 8) -> str:
    """The noise points as a B source's pwl(time, ...). A V source's pwl sets a breakpoint at every point,
    after which ngspice takes a few short steps: on the extraction that cost four to five times the
    steps of the same transient with this source, whose output it matched within 0.3% rms."""
    words = [f"{t:.6e}, {v:.6e}" for t, v in points]
    rows = [", ".join(words[i:i + per_line]) for i in range(0, len(words), per_line)]
    return f"B{name} {plus} {minus} V = pwl(time,\n" + ",\n".join("+ " + r for r in rows) + ")"


# probit

@dataclass(frozen=True)
class Probit:
    mu: float  # V: 50% point
    sigma: float  # V
    sigma_se: float  # V: standard error of sigma from the likelihood's curvature
    levels: int


def probit_fit(vd: np.ndarray, ones: np.ndarray, n: np.ndarray) -> Probit:
    """Maximum-likelihood fit of P(1) = Phi((vd - mu) / sigma) to `ones` of `n` decisions at each vd."""
    vd, ones, n = (np.asarray(a, dtype=float) for a in (vd, ones, n))
    if vd.ndim != 1 or not (vd.shape == ones.shape == n.shape) or len(vd) < 2:
        raise SitlatchError("probit: needs counts at two levels or more, as three equal-length lists")
    if np.any(n < 1) or np.any(ones < 0) or np.any(ones > n) or not np.all(np.isfinite(vd)):
        raise SitlatchError("probit: counts must satisfy 0 <= ones <= n, n >= 1, at finite levels")
    order = np.argsort(vd)
    vd, ones, n = vd[order], ones[order], n[order]
    if ones.sum() == 0:
        raise SitlatchError(f"probit: all {int(n.sum())} decisions are 0 (outn won) from {vd[0]:.4g} to {vd[-1]:.4g} V: "
                            "the crossing is not inside the levels")
    if ones.sum() == n.sum():
        raise SitlatchError(f"probit: all {int(n.sum())} decisions are 1 (outp won) from {vd[0]:.4g} to {vd[-1]:.4g} V: "
                            "the crossing is not inside the levels")
    frac = ones / n
    mixed = (ones > 0) & (ones < n)
    # complete separation (all 0 below some level, all 1 above, none between): sigma -> 0, no fit
    if not mixed.any() and np.all(np.diff(frac) >= 0):
        k = int(np.argmax(frac > 0.5))
        raise SitlatchError(f"probit: the decisions change from all 0 at {vd[k - 1]:.4g} V to all 1 at {vd[k]:.4g} V "
                            "with no level between: sigma is below the level spacing and cannot be fitted")
    span = vd[-1] - vd[0]
    scale = span if span > 0 else 1.0
    x = (vd - vd[0]) / scale  # fit in [0, 1]

    def nll(p: np.ndarray) -> float:
        m, ls = p
        z = (x - m) / math.exp(ls)
        return -float(np.sum(ones * stats.norm.logcdf(z) + (n - ones) * stats.norm.logsf(z)))

    m0 = float(np.interp(0.5, np.maximum.accumulate(frac), x)) if frac[-1] >= 0.5 >= frac[0] else 0.5
    best = None
    for s0 in (0.05, 0.2, 0.6):
        r = optimize.minimize(nll, np.array([m0, math.log(s0)]), method="Nelder-Mead",
                              options={"xatol": 1e-9, "fatol": 1e-10, "maxiter": 4000})
        if best is None or r.fun < best.fun:
            best = r
    assert best is not None
    m, ls = best.x
    s = math.exp(ls)
    if not best.success or not (math.isfinite(m) and math.isfinite(s)):
        raise SitlatchError(f"probit: the fit did not converge ({best.message})")
    # standard error of sigma from the numerical Hessian of the negative log-likelihood in (m, s)
    def nll_ms(m_: float, s_: float) -> float:
        return nll(np.array([m_, math.log(s_)]))
    hm, hs = 1e-4 * max(s, 1e-6), 1e-3 * s
    f0 = nll_ms(m, s)
    h11 = (nll_ms(m + hm, s) - 2 * f0 + nll_ms(m - hm, s)) / hm**2
    h22 = (nll_ms(m, s + hs) - 2 * f0 + nll_ms(m, s - hs)) / hs**2
    h12 = (nll_ms(m + hm, s + hs) - nll_ms(m + hm, s - hs) - nll_ms(m - hm, s + hs) + nll_ms(m - hm, s - hs)) / (4 * hm * hs)
    det = h11 * h22 - h12 * h12
    se = math.sqrt(h11 / det) if det > 0 and h11 > 0 else math.inf
    if s > 2.0 or s < 1e-6:  # 2 spans: the levels see no transition; 1e-6: no resolution
        raise SitlatchError(f"probit: fitted sigma {s * scale:.4g} V against levels over {span:.4g} V: "
                            "the levels do not resolve the transition")
    return Probit(vd[0] + m * scale, s * scale, se * scale, len(vd))


# inputs

@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    vcm: float
    seed: int
    ports: tuple[str, ...]
    corner: str
    cond: Conditions
    temp: float

    @property
    def high_s(self) -> float:
        return self.cond.period_s / 2

    @property
    def read_s(self) -> float:
        return self.high_s - READ_BEFORE_S


def _number(name: str, text: str | None) -> float:
    if text is None or not text.strip():
        raise SitlatchError(f"{name} is not set")
    try:
        v = float(text)
    except ValueError:
        raise SitlatchError(f"{name} = '{text}': not a number") from None
    if not math.isfinite(v):
        raise SitlatchError(f"{name} = '{text}': not a finite number")
    return v


def read_setup(env: dict[str, str], seed: int | None = None) -> Setup:
    """The run's inputs from signoff's environment; any missing or garbled one raises."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise SitlatchError(f"{key} is not set (run by signoff, or set it by hand)")
        paths[key] = Path(env[key]).resolve()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise SitlatchError(f"{key} {paths[key]}: no such file")
    vdd = _number("SIGNOFF_VDD", env.get("SIGNOFF_VDD"))
    vcm = _number("SIGNOFF_VCM", env.get("SIGNOFF_VCM"))
    if not 0.5 <= vdd <= 2.0:
        raise SitlatchError(f"SIGNOFF_VDD = {vdd:g} V: outside 0.5 to 2 V, not a 1.8 V device's supply")
    if not 0 < vcm < vdd:
        raise SitlatchError(f"SIGNOFF_VCM = {vcm:g} V: not between the rails (vdd {vdd:g} V)")
    header = paths["SIGNOFF_HEADER"].read_text(errors="replace")
    if not re.search(r"(?im)^\s*\.(lib|include)\b", header):
        raise SitlatchError(f"{paths['SIGNOFF_HEADER']}: no .lib or .include line: not a model header")
    hv = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", header)
    if hv and abs(float(hv[1]) - vdd) > 1e-9:
        raise SitlatchError(f"{paths['SIGNOFF_HEADER']}: vdd {hv[1]} against SIGNOFF_VDD {vdd:g}")
    text = paths["SIGNOFF_NETLIST"].read_text(errors="replace")
    m = re.search(r"(?im)^\s*\.subckt\s+dtdc\s+([^\n]*)$", text)
    if not m:
        raise SitlatchError(f"{paths['SIGNOFF_NETLIST']}: no '.subckt dtdc' in it")
    ports = tuple(w.lower() for w in m[1].split() if "=" not in w)
    if sorted(ports) != sorted(PORTS):
        raise SitlatchError(f"{paths['SIGNOFF_NETLIST']}: dtdc's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    if not re.search(r"(?im)^\s*\.ends\b", text[m.end():]):
        raise SitlatchError(f"{paths['SIGNOFF_NETLIST']}: '.subckt dtdc' has no .ends")
    if seed is None:
        s = env.get("SIGNOFF_SEED", "").strip()
        if s:
            seed = int(_number("SIGNOFF_SEED", s))
        else:
            hs = re.search(r"(?im)^\s*\.option[^\n]*\bseed\s*=\s*(\d+)", header)
            seed = int(hs[1]) if hs else 1
    if env.get("SIGNOFF_TEMP", "").strip():
        temp = _number("SIGNOFF_TEMP", env["SIGNOFF_TEMP"])
    else:
        ht = re.search(r"(?im)^\s*\.temp\s+(\S+)", header)
        if not ht:
            raise SitlatchError(f"SIGNOFF_TEMP is not set and {paths['SIGNOFF_HEADER']} has no .temp line")
        temp = _number(".temp", ht[1])
    if not -60 <= temp <= 200:
        raise SitlatchError(f"temperature {temp:g} C: outside -60 to 200 C")
    cond = conditions.for_run("dtdc")
    if cond.noise.decisions > MAX_DECISIONS:
        raise SitlatchError(f"{cond.path}: noise: {cond.noise.decisions} decisions, more than {MAX_DECISIONS}")
    return Setup(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"], vdd, vcm, seed, ports,
                 env.get("SIGNOFF_CORNER", "?"), cond, temp)


# decks

def _common(s: Setup, title: str, klu: bool = True) -> list[str]:
    return [f"* noise bench: {title} (sitlatch.benches.noise)",
            f".include {s.header}",
            f".param vdd={s.vdd:g} vcm={s.vcm:g}",
            f".include {s.netlist}",
            OPTIONS + (" klu" if klu else ""),
            "Vdd vdd 0 'vdd'",
            "Vss vss 0 0",
            "Vcm cm 0 'vcm'",
            "* one differential source, split +0.5/-0.5 into the inputs",
            "Einp inp cm d 0 0.5",
            "Einn inn cm d 0 -0.5"]


def _dut(s: Setup) -> str:
    return "xdut " + " ".join(s.ports) + " dtdc"


def _clock(s: Setup) -> list[str]:
    return [
        "* the benches' clock: an ideal pulse through two kit-device inverters",
        f"Vck ck0 0 pulse(0 'vdd' 0 50p 50p {s.high_s - 50e-12:.4g} {s.cond.period_s:.4g})",
        *driver("ck0", "clk", "vdd", "vdd"),
    ]


def _loads(s: Setup) -> list[str]:
    load = xschem.spice_number(s.cond.load_f)
    return [f"Cp outp vss {load}", f"Cn outn vss {load}"]


def static_deck(s: Setup, source: list[tuple[float, float]] | None) -> str:
    """The static case: `.op` and `.noise` (source None), or a transient driven by the noise points."""
    lines = _common(s, "static case", klu=source is not None) + [
        _dut(s),
        *_loads(s),
        "Vclk clk 0 'vdd'",
        "* the regeneration broken: fn, fp held where they integrate; gn, gp at ground (helpers off)",
        f"Vfn xdut.fn 0 'vdd-{V_F_DROP:g}'",
        f"Vfp xdut.fp 0 'vdd-{V_F_DROP:g}'",
        "Vgn xdut.gn 0 0",
        "Vgp xdut.gp 0 0",
        "* the outputs: the differential currents of the NMOS path from fn, fp and of the PMOS path into gn,",
        "* gp, each through 1 kohm (noiseless)",
        "Bout out 0 V = 1k*(i(Vfp)-i(Vfn))",
        "Boutg outg 0 V = 1k*(i(Vgp)-i(Vgn))",
    ]
    if source is None:
        lines += ["Vd d 0 0 ac 1",
                  ".control",
                  "op",
                  "let i_fn_uA = -1e6*i(Vfn)",
                  "let i_gn_uA = 1e6*i(Vgn)",
                  "print i_fn_uA i_gn_uA",
                  *noise_lines("v(out)", "Vd", "n", F_LO, F_HI),
                  *noise_lines("v(outg)", "Vd", "p", F_LO, F_HI),
                  ".endc"]
    else:
        lines += [noise_source("d", "d", "0", source),
                  ".control",
                  "save v(out) v(d)",
                  f"tran {TS:.4g} {STATIC_T:.4g} 0 {TS:.4g}",
                  ".endc"]
    return "\n".join(lines) + "\n.end\n"


def noise_lines(output: str, source: str, tag: str, f_lo: float, f_hi: float) -> list[str]:
    """A .noise over f_lo to f_hi, its integrated input and output noise printed as in_TAG, out_TAG."""
    return [f"noise {output} {source} dec 20 {f_lo:g} {f_hi:g}",
            f"let in_{tag} = inoise_total",
            f"let out_{tag} = onoise_total",
            f"print in_{tag} out_{tag}"]


def latch_deck(s: Setup) -> str:
    """The latch alone: clk high, fn and fp held at vdd/2 by a differential source, outp and outn held at
    vdd/2; the output is the differential current into them."""
    lines = _common(s, "the latch's static case", klu=False) + [
        _dut(s),
        *_loads(s),
        "Vclk clk 0 'vdd'",
        "Vd d 0 0",
        "Vl l 0 0 ac 1",
        "Efn xdut.fn mid l 0 0.5",
        "Efp xdut.fp mid l 0 -0.5",
        "Vmid mid 0 'vdd/2'",
        "Vop outp 0 'vdd/2'",
        "Von outn 0 'vdd/2'",
        "Boutl outl 0 V = 1k*(i(Vop)-i(Von))",
        ".control",
        "op",
        *noise_lines("v(outl)", "Vl", "l", F_LO, F_HI),
        ".endc",
    ]
    return "\n".join(lines) + "\n.end\n"


def reset_deck(s: Setup) -> str:
    """The reset state (clk low): the noise on fn - fp and on gn - gp, integrated over F_KTC."""
    lines = _common(s, "the reset state", klu=False) + [
        _dut(s),
        *_loads(s),
        "Vclk clk 0 0",
        "Vd d 0 0 ac 1",
        ".control",
        "op",
        *noise_lines("v(xdut.fn,xdut.fp)", "Vd", "f", *F_KTC),
        *noise_lines("v(xdut.gn,xdut.gp)", "Vd", "g", *F_KTC),
        ".endc",
    ]
    return "\n".join(lines) + "\n.end\n"


def bisection_loop(s: Setup, each: list[str] | None = None) -> list[str]:
    """Control lines that halve lo..hi on the sign of one evaluation from the reset state, to BISECT_UV."""
    return [f"while hi - lo ge {BISECT_UV * 1e-6:g}",
            "  let mid = (lo + hi)/2",
            "  alterparam vd0 = $&mid",
            "  reset",
            f"  tran {TRAN.format(stop=f'{s.high_s:.4g}')}",
            f"  meas tran d find v(dec) at={s.read_s:.4g}",
            "  if d gt 0",
            "    setplot const",
            "    let hi = mid",
            "  else",
            "    setplot const",
            "    let lo = mid",
            "  end",
            "  destroy all",
            *(each or []),
            "end"]


def bisect_deck(s: Setup) -> str:
    """Noise-free bisection of the sample's own offset: one evaluation phase a step from the reset state."""
    lines = _common(s, "bisection, noise-free") + [
        _dut(s),
        *_loads(s),
        *_clock(s),
        ".param vd0=0",
        "Vd d 0 'vd0'",
        "Bdec dec 0 V = v(outp)-v(outn)",
        ".csparam vd_max='2*min(vcm, vdd-vcm)'",
        ".control",
        "save v(dec)",
        "let lo = -vd_max",
        "let hi = vd_max",
        "let steps = 0",
        *bisection_loop(s, ["  let steps = steps + 1"]),
        "let bisect_mV = 1000*(lo + hi)/2",
        "print bisect_mV steps",
        ".endc",
    ]
    return "\n".join(lines) + "\n.end\n"


@dataclass(frozen=True)
class Injection:
    tag: str
    plus: str  # the node it draws value/2 from, and the node it gives value/2 to
    minus: str
    value: float  # A for a current held through the cycle, C for a charge pulse
    pulse: bool = False
    step: str = ""  # a node whose value the pulse steps, read at PULSE_READ_S with and without it


def injections_text(injections: list[Injection], high_s: float) -> list[str]:
    lines = [".param " + " ".join(f"a_{j.tag}=0" for j in injections)]
    for j in injections:
        if j.pulse:
            amp = f"{{a_{j.tag}/2/{PULSE_FOR_S:g}}}"
            shape = f"{PULSE_AT_S:g} 1p 1p {PULSE_FOR_S - 1e-12:g} 1"
            lines += [f"I{j.tag}p {j.plus} 0 pulse(0 {amp} {shape})", f"I{j.tag}m {j.minus} 0 pulse(0 {{-a_{j.tag}/2/{PULSE_FOR_S:g}}} {shape})"]
        else:
            # on from the clock's rise only: held through the reset, it would charge the node that draws
            # no current then (xp above its reset level)
            shape = f"{CURRENT_AT_S:g} 1p 1p {high_s:.4g} 1"
            lines += [f"I{j.tag}p {j.plus} 0 pulse(0 {{a_{j.tag}/2}} {shape})",
                      f"I{j.tag}m {j.minus} 0 pulse(0 {{-a_{j.tag}/2}} {shape})"]
        if j.step:
            lines.append(f"Bstep_{j.tag} step_{j.tag} 0 V = {j.step}")
    return lines


def referral_deck(s: Setup, vos: float, injections: list[Injection]) -> str:
    """Noise-free searches of the crossing with each injection alone: a current held at an internal node
    pair, or a charge put on it at the start of the evaluation. The crossing's shift from vos refers the
    injection to the input."""
    saves = " ".join(["v(dec)"] + [f"v(step_{j.tag})" for j in injections if j.step])
    tran = f"tran {TRAN.format(stop=f'{s.high_s:.4g}')}"
    lines = _common(s, "referral searches, noise-free") + [
        _dut(s),
        *_loads(s),
        *_clock(s),
        f".param vd0={vos:.9g}",
        "Vd d 0 'vd0'",
        "Bdec dec 0 V = v(outp)-v(outn)",
        *injections_text(injections, s.high_s),
        ".control",
        f"save {saves}",
    ]
    for j in injections:
        if j.step:
            for on, name in ((j.value, f"step_{j.tag}_on"), (0.0, f"step_{j.tag}_off")):
                lines += [f"alterparam a_{j.tag} = {on:.6g}", "reset", tran,
                          f"meas tran {name} find v(step_{j.tag}) at={PULSE_READ_S:g}", "setplot const", "destroy all"]
        lines += [f"alterparam a_{j.tag} = {j.value:.6g}",
                  f"let lo = {vos - REFER_SPAN_V:.9g}",
                  f"let hi = {vos + REFER_SPAN_V:.9g}",
                  *bisection_loop(s),
                  f"let cross_{j.tag}_mV = 1000*(lo + hi)/2",
                  f"print cross_{j.tag}_mV",
                  f"alterparam a_{j.tag} = 0"]
    lines.append(".endc")
    return "\n".join(lines) + "\n.end\n"


def decisions_deck(s: Setup, levels: list[float], each: int, source: list[tuple[float, float]]) -> tuple[str, float]:
    """One transient: a warm-up cycle at the first level, then `each` decisions at each level in turn."""
    n = len(levels) * each
    period = s.cond.period_s
    stop = (n + 1) * period
    pts = [(0.0, levels[0])]
    for k in range(1, n):  # into cycle k + 1 (decision k + 1), while clk is low in cycle k
        a, b = levels[(k - 1) // each], levels[k // each]
        if a != b:
            t = k * period + 0.75 * period
            pts += [(t, a), (t + 0.1e-9, b)]
    lines = _common(s, f"{n} clocked decisions") + [
        _dut(s),
        *_loads(s),
        *_clock(s),
        "* the level of each decision (vd), and the noise source on top of it",
        f"Vlev lev 0 {pwl(pts)}",
        noise_source("n", "d", "lev", source),
        ".control",
        "save v(outp) v(outn) v(lev)",
        f"tran {TRAN.format(stop=f'{stop:.6g}')}",
        ".endc",
    ]
    return "\n".join(lines) + "\n.end\n", stop


# steps

@dataclass
class Run:
    setup: Setup
    cpu0: float = 0.0

    def sim(self, deck: str, name: str) -> ngspice.Result:
        return ngspice.run(deck, self.setup.workdir, name, timeout_s=1200)


def integrated(res: ngspice.Result, tag: str) -> tuple[float, float]:
    """(input, output) noise that a .noise of noise_lines printed as in_TAG, out_TAG; both must be positive."""
    pair = (res.measures[f"in_{tag}"], res.measures[f"out_{tag}"])
    if not all(v > 0 and math.isfinite(v) for v in pair):
        raise SitlatchError(f"{res.deck}: .noise {tag} gave input {pair[0]!r} and output {pair[1]!r}: not positive numbers")
    return pair


@dataclass(frozen=True)
class Static:
    in_n: float  # V rms over the band: the NMOS path's input-referred noise and its output through 1 kohm
    out_n: float
    in_p: float  # the same for the PMOS path
    out_p: float
    i_fn: float  # A

    @property
    def density_n(self) -> float:
        return self.in_n**2 / (F_HI - F_LO)

    @property
    def gm_n(self) -> float:
        return self.out_n / self.in_n / 1e3

    @property
    def gm_p(self) -> float:
        return self.out_p / self.in_p / 1e3

    @property
    def current_n(self) -> float:
        """A^2/Hz, differential"""
        return (self.out_n / 1e3) ** 2 / (F_HI - F_LO)

    @property
    def current_p(self) -> float:
        return (self.out_p / 1e3) ** 2 / (F_HI - F_LO)


def static_noise(r: Run) -> Static:
    res = r.sim(static_deck(r.setup, None), "static_noise")
    i_fn = res.measures["i_fn_uA"]
    if i_fn <= 0:
        raise SitlatchError(f"{res.deck}: the input pair draws {i_fn:g} uA from fn in the static case: no integrating bias")
    return Static(*integrated(res, "n"), *integrated(res, "p"), i_fn * 1e-6)


def latch_noise(r: Run) -> float:
    """V^2/Hz: the latch's noise at fn - fp."""
    res = r.sim(latch_deck(r.setup), "latch_noise")
    return integrated(res, "l")[0] ** 2 / (F_HI - F_LO)


def reset_noise(r: Run) -> tuple[float, float]:
    """V^2: the variance of fn - fp and of gn - gp that the reset leaves."""
    res = r.sim(reset_deck(r.setup), "reset_noise")
    return integrated(res, "f")[1] ** 2, integrated(res, "g")[1] ** 2


@dataclass(frozen=True)
class Referral:
    k_n: float  # V/A: input that one ampere of differential current at xn, xp stands for
    k_p: float  # the same at gn, gp
    gain_f: float  # V/V: a step of fn - fp at the start of the evaluation over the input it stands for
    gain_g: float  # the same for gn - gp


def shift(res: ngspice.Result, tag: str, vos: float) -> float:
    """The crossing's shift (V) under one injection. It must stay inside the search; a shift under
    SHIFT_FLOOR_V is read as SHIFT_FLOOR_V, a bound that can only overstate what the injection stands for."""
    cross = res.measures[f"cross_{tag}_mV"] * 1e-3
    moved = abs(cross - vos)
    if moved > REFER_SPAN_V - 2 * BISECT_UV * 1e-6:
        raise SitlatchError(f"{res.deck}: injection {tag} moved the crossing to the end of the search "
                            f"({cross * 1e3:.3f} mV, offset {vos * 1e3:.3f} mV)")
    return max(moved, SHIFT_FLOOR_V)


def pulse_step(res: ngspice.Result, tag: str) -> float:
    """The step a charge pulse put on its node pair; under a tenth of REFER_DV it missed the pair."""
    step = abs(res.measures[f"step_{tag}_on"] - res.measures[f"step_{tag}_off"])
    if not step >= 0.1 * REFER_DV:
        raise SitlatchError(f"{res.deck}: the charge pulse {tag} stepped its node pair by {step * 1e3:.3g} mV, under "
                            f"{0.1 * REFER_DV * 1e3:g} mV: it did not reach the pair")
    return step


def refer(r: Run, vos: float, st: Static, c_f: float, c_g: float) -> Referral:
    current = max(st.gm_n, st.gm_p) * REFER_V
    injections = [
        Injection("x", "xdut.xn", "xdut.xp", current),
        Injection("g", "xdut.gn", "xdut.gp", current),
        Injection("qf", "xdut.fn", "xdut.fp", c_f * REFER_DV, pulse=True, step="v(xdut.fn)-v(xdut.fp)"),
        Injection("qg", "xdut.gn", "xdut.gp", c_g * REFER_DV, pulse=True, step="v(xdut.gn)-v(xdut.gp)"),
    ]
    res = r.sim(referral_deck(r.setup, vos, injections), "referral")
    x, g, qf, qg = injections
    step_f, step_g = pulse_step(res, "qf"), pulse_step(res, "qg")
    return Referral(shift(res, "x", vos) / x.value, shift(res, "g", vos) / g.value,
                    step_f / shift(res, "qf", vos), step_g / shift(res, "qg", vos))


@dataclass(frozen=True)
class Terms:
    preamp: float  # V^2/Hz at the input, both paths
    latch: float  # V^2/Hz at the input
    reset: float  # V^2 at the input, held through a decision

    @property
    def density(self) -> float:
        return self.preamp + self.latch


def terms(st: Static, rf: Referral, latch_v2_hz: float, var_f: float, var_g: float) -> Terms:
    """The three terms at the input: each preamp path's current noise times its referral squared; the
    latch's noise at fn - fp over the gain a step there sees; the reset's kT/C on fn - fp and gn - gp,
    each over its gain."""
    return Terms(rf.k_n**2 * st.current_n + rf.k_p**2 * st.current_p,
                 latch_v2_hz / rf.gain_f**2,
                 var_f / rf.gain_f**2 + var_g / rf.gain_g**2)


def node_capacitance(var_v2: float, temp_c: float) -> float:
    """F on each of two nodes whose difference the reset leaves with var_v2 (2kT/C)."""
    return 2 * K_B * (temp_c + 273.15) / var_v2


def band_rms(t: np.ndarray, v: np.ndarray, t_from: float, f_lo: float, f_hi: float) -> float:
    """rms of v(t) (t >= t_from) in the band f_lo to f_hi, by FFT of the record resampled uniformly."""
    dt = TS / 4
    tu = np.arange(t_from, t[-1], dt)
    if len(tu) < 1024:
        raise SitlatchError(f"band rms: the record from {t_from:g} s holds {len(tu)} points")
    vu = np.interp(tu, t, v)
    vu = vu - vu.mean()
    spec = np.fft.rfft(vu)
    f = np.fft.rfftfreq(len(vu), dt)
    band = (f >= f_lo) & (f <= f_hi)
    if band.sum() < 10:
        raise SitlatchError(f"band rms: {band.sum()} frequencies in {f_lo:g} to {f_hi:g} Hz")
    return math.sqrt(2.0 * np.sum(np.abs(spec[band]) ** 2) / len(vu) ** 2)


def static_ratio(r: Run, density: float, onoise: float) -> float:
    na = trnoise_amplitude(density, TS)
    rng = np.random.default_rng([r.setup.seed, 1])
    src = noise_points(rng, na, [(STATIC_FROM_S, STATIC_T)])
    res = r.sim(static_deck(r.setup, src), "static_tran")
    raw = res.raw()
    rms = band_rms(raw["time"], raw["v(out)"], STATIC_FROM_S + 1e-9, F_LO, F_HI)
    return rms / onoise


def bisect(r: Run) -> float:
    res = r.sim(bisect_deck(r.setup), "bisect")
    return res.measures["bisect_mV"] * 1e-3


def windows(s: Setup, cycles: int) -> list[tuple[float, float]]:
    period = s.cond.period_s
    return [(k * period + NOISE_FROM_S, k * period + s.high_s) for k in range(1, cycles + 1)]


def decide(r: Run, levels: list[float], each: int, na: float, held: float, stream: int,
           name: str) -> tuple[np.ndarray, np.ndarray, int]:
    """Counts of outp wins at each level, and the count of undecided reads."""
    n = len(levels) * each
    rng = np.random.default_rng([r.setup.seed, stream])
    src = noise_points(rng, na, windows(r.setup, n), held)
    deck, stop = decisions_deck(r.setup, levels, each, src)
    res = r.sim(deck, name)
    raw = res.raw()
    t, vp, vn = raw["time"], raw["v(outp)"], raw["v(outn)"]
    if t[-1] < stop * (1 - 1e-6):
        raise SitlatchError(f"{res.deck}: the transient ends at {t[-1]:g} s, not {stop:g} s")
    reads = np.array([k * r.setup.cond.period_s + r.setup.read_s for k in range(1, n + 1)])
    diff = np.interp(reads, t, vp) - np.interp(reads, t, vn)
    ones = (diff > 0).astype(int).reshape(len(levels), each).sum(axis=1)
    undecided = int(np.sum(np.abs(diff) < r.setup.vdd / 2))
    return ones, np.full(len(levels), each), undecided


def cpu_children() -> float:
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


def measure(setup: Setup, log=sys.stderr) -> dict[str, float]:
    setup.workdir.mkdir(parents=True, exist_ok=True)
    r = Run(setup, cpu_children())
    say = lambda text: print(f"noise: {text}", file=log, flush=True)  # noqa: E731
    say(f"corner {setup.corner}, vdd {setup.vdd:g} V, vcm {setup.vcm:g} V, {setup.temp:g} C, seed {setup.seed}, "
        f"netlist {setup.netlist}")

    st = static_noise(r)
    say(f"static case: {st.i_fn * 1e6:.1f} uA from fn; NMOS path {math.sqrt(st.density_n) * 1e9:.3f} nV/rtHz at the "
        f"input, gm {st.gm_n * 1e6:.1f} uS; PMOS path {st.in_p / math.sqrt(F_HI - F_LO) * 1e9:.3f} nV/rtHz, "
        f"gm {st.gm_p * 1e6:.1f} uS, over {F_LO / 1e6:g} MHz to {F_HI / 1e9:g} GHz")
    ratio = static_ratio(r, st.density_n, st.out_n)
    say(f"static_ratio {ratio:.4f}")
    s_latch = latch_noise(r)
    var_f, var_g = reset_noise(r)
    c_f, c_g = node_capacitance(var_f, setup.temp), node_capacitance(var_g, setup.temp)
    say(f"latch at fn - fp: {math.sqrt(s_latch) * 1e9:.3f} nV/rtHz; reset: fn - fp {math.sqrt(var_f) * 1e6:.1f} uV rms "
        f"(2kT/C of {c_f * 1e15:.2f} fF), gn - gp {math.sqrt(var_g) * 1e6:.1f} uV rms ({c_g * 1e15:.2f} fF)")
    vos = bisect(r)
    say(f"bisection (noise-free): {vos * 1e3:.4f} mV")
    rf = refer(r, vos, st, c_f, c_g)
    closure = rf.k_n * st.gm_n + rf.k_p * st.gm_p
    say(f"referral: xn, xp {rf.k_n:.4g} V/A (1/gm {1 / st.gm_n:.4g}), gn, gp {rf.k_p:.4g} V/A, sum of shares "
        f"{closure:.3f}; a step on fn - fp sees gain {rf.gain_f:.3f}, on gn - gp {rf.gain_g:.3f}")
    tm = terms(st, rf, s_latch, var_f, var_g)
    na = trnoise_amplitude(tm.density, TS)
    held = math.sqrt(tm.reset)
    sigma0 = math.sqrt(tm.density / (2 * T0) + tm.reset)
    say(f"terms at the input: preamps {math.sqrt(tm.preamp) * 1e9:.3f} nV/rtHz, latch {math.sqrt(tm.latch) * 1e9:.3f} "
        f"nV/rtHz, reset {held * 1e6:.1f} uV held; source NA {na * 1e3:.4f} mV at TS {TS * 1e12:g} ps; sigma0 "
        f"{sigma0 * 1e6:.0f} uV")

    table = setup.cond.noise
    lv1 = [vos + sigma0 * x for x in np.linspace(-PASS1_SPAN, PASS1_SPAN, table.pass1_levels)]
    spacing1 = lv1[1] - lv1[0]
    k1, n1, u1 = decide(r, lv1, table.pass1_each, na, held, 2, "pass1")
    say("pass 1: " + ", ".join(f"{v * 1e3:+.4f} mV {k}/{m}" for v, k, m in zip(lv1, k1, n1)))
    try:
        p1 = probit_fit(np.array(lv1), k1, n1)
        mu1, sigma1 = p1.mu, min(max(p1.sigma, spacing1 / 2), 5 * sigma0)
    except SitlatchError as exc:
        frac = k1 / n1
        if 0 < k1.sum() < n1.sum() and np.all(np.diff(frac) >= 0):  # separated between two levels
            j = int(np.argmax(frac > 0.5))
            mu1, sigma1 = (lv1[j - 1] + lv1[j]) / 2, spacing1 / 2
            say(f"pass 1: {exc}; pass 2 placed at {mu1 * 1e3:.4f} mV, sigma1 {sigma1 * 1e6:.0f} uV")
        else:
            raise
    lv2 = [mu1 + sigma1 * x for x in np.linspace(-PASS2_SPAN, PASS2_SPAN, table.pass2_levels)]
    k2, n2, u2 = decide(r, lv2, table.pass2_each, na, held, 3, "pass2")
    say("pass 2: " + ", ".join(f"{v * 1e3:+.4f} mV {k}/{m}" for v, k, m in zip(lv2, k2, n2)))
    fit = probit_fit(np.array(lv1 + lv2), np.concatenate([k1, k2]), np.concatenate([n1, n2]))
    cpu = cpu_children() - r.cpu0
    return {"vn_uV": fit.sigma * 1e6, "static_ratio": ratio, "vos_mV": vos * 1e3, "mu_mV": fit.mu * 1e3,
            "vn_se_uV": fit.sigma_se * 1e6, "sn_nV_rtHz": math.sqrt(st.density_n) * 1e9,
            "preamp_nV_rtHz": math.sqrt(tm.preamp) * 1e9, "latch_nV_rtHz": math.sqrt(tm.latch) * 1e9,
            "reset_uV": held * 1e6, "source_nV_rtHz": math.sqrt(tm.density) * 1e9,
            "gain_f": rf.gain_f, "gain_g": rf.gain_g, "shares": closure,
            "decisions": float(n1.sum() + n2.sum()), "undecided": float(u1 + u2), "cpu_s": cpu}


def report(tag: str, figures_of: Callable[[], dict[str, float]]) -> int:
    """Print the figures as `name = value`, or the fault on stderr with exit status 1."""
    t0 = time.time()
    try:
        figures = figures_of()
    except SitlatchError as exc:
        print(f"{tag}: {exc}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"{tag}: done in {time.time() - t0:.0f} s wall", file=sys.stderr)
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sitlatch.benches.noise",
                                 description="the dtdc's input-referred noise from clocked decisions")
    ap.add_argument("--seed", type=int, help="the noise's seed (default: SIGNOFF_SEED, else the header's .option seed)")
    a = ap.parse_args(argv)
    return report("noise", lambda: measure(read_setup(dict(os.environ), a.seed)))


if __name__ == "__main__":
    sys.exit(main())
