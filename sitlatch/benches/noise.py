"""The dtdc noise bench: a signoff command bench (`cell = "dtdc"`) that prints `vn_uV` and `static_ratio`.

Architecture section 2 (the noise bench) and design review R4, R10. Run by signoff once a corner and
row point, from the project's root, as `.venv/bin/python -m sitlatch.benches.noise`; it reads
$SIGNOFF_HEADER (models, temperature, vdd, seed line), $SIGNOFF_NETLIST (the dtdc subcircuit,
extracted or schematic), $SIGNOFF_DIR (its run folder), SIGNOFF_VDD and SIGNOFF_VCM, and writes its
own decks around them there. Every simulation goes through sitlatch.ngspice.run (one thread, KLU);
any failure ends the run with exit 1 and one line naming the cause. Nothing is printed as a figure
unless it was measured.

**Method as built** (the single input-referred source of architecture section 2; case 2 of the second
review of the plan, device sources, is NOT met by this bench: see "Not met" below).

1. Static case, `.noise`. The preamp while it integrates, with its regeneration broken: clk held at
   vdd (both preamp tails on, the reset devices off, the latch tail on), the inputs at vcm, and the
   bench holding fn and fp at V_F = vdd - 0.3 V and gn and gp at 0 V with ideal sources on the
   subcircuit's nets (xdut.fn, ...). fn and fp fall from vdd towards vdd - |VT(MC)| while the
   comparator integrates (designs/dtdc/README.md, Equations, t1); at vdd - 0.3 V the control pair
   MC1/MC2 is still off at every corner (|VT| > 0.3 V), so holding fn and fp takes nothing away
   that conducts, and it breaks the two cross-coupled pairs (MC, MS), which is what makes the
   clocked comparator's balanced point unstable. The output is the differential current that the
   input pair, through the switch pair, draws from fn and fp: v(out) = 1 kohm x (i(Vfp) - i(Vfn)), a
   noiseless B source. This is the NMOS path of the preamp at its integrating bias. It stands for
   the comparator because, in the double-tail comparator, the decision is the integrated difference
   of these two currents on fn and fp before regeneration (Analysis and design of regenerative
   comparators for low offset and noise, its analysis of the dynamic preamplifier; the
   input-referred density is that of the transconductor, and the integration only sets the band).
   What it leaves out: the PMOS path (M1p/M2p charge gn/gp, which turn on the helpers MH1/MH2): its
   gain is a double integration in time that no static point has, so gn and gp are held at ground
   (the helpers off, the first moment of integration). At vcm 0.6 V, where the PMOS path carries
   much of the gain, the density so found reads high (the NMOS pair's gain alone refers it). Also
   left out: latch noise and the reset noise on fn/fp (kT/C), the substance of case 2.
   The density: S_in = inoise_total^2 / (F_HI - F_LO), the one-sided differential input-referred
   density averaged over the band F_LO to F_HI.
   Weak point, measured: at vcm 1.2 V the input pair sits in triode once fn has fallen a little (xn
   follows fp less a threshold of the switch pair, and the tail sits high), so the density there
   depends on V_F, which the bench fixes by choice. sqrt(S_in) in nV/rtHz, tt, by this module's
   static deck on the design of 2026-12-25 00:20 UTC (design.toml of that time; the extracted netlist
   from `signoff sim build/nz/dtdc_nz.toml noise --corner tt`), hand runs during the work on issue 9:

   | V_F          | schematic, vcm 0.6 | schematic, vcm 1.2 | extracted, vcm 0.6 | extracted, vcm 1.2 |
   |--------------|--------------------|--------------------|--------------------|--------------------|
   | vdd - 0.1 V  | 9.49               | 6.50               | 9.85               | 14.19              |
   | vdd - 0.2 V  | 9.57               | 9.76               | 9.93               | 21.15              |
   | vdd - 0.3 V  | 9.65 (used)        | 15.02 (used)       | 10.01 (used)       | 31.02 (used)       |
   | vdd - 0.45 V | 9.78               | 28.64              | 10.14              | 54.44              |

   vn_uV scales with sqrt(S_in), so at vcm 1.2 V the printed figure moves by about 2x over a
   choice of V_F that the single-source method cannot settle; case 2's device sources, which follow
   the bias through the cycle, would.
2. ONE noise source of density S_in, split +0.5/-0.5 into the two inputs (ideal E sources from one
   node d: inp = vcm + v(d)/2, inn = vcm - v(d)/2; review R4: two sources of full size would put
   sqrt(2) too much across the pair). The source is a PWL voltage source whose points, TS apart, are
   independent Gaussian values of rms NA = sqrt(S_in / (2 TS)) drawn by numpy from the run's seed,
   joined by straight lines: the same waveform as ngspice's trnoise(NA TS), whose one-sided density
   is 2 NA^2 TS at low frequency (falling as sinc^4(f TS): 0.984 at 0.05/TS). trnoise itself is not
   used because in this ngspice it does not repeat: two runs with the same `.option seed`, or
   `set rndseed`, or `setseed`, gave different trnoise values (hand runs during the work;
   signoff help spec says so too: "trrandom repeats; trnoise does not"), and a bench needs fixed
   seeds. (trrandom repeats but holds each value, and its steps cost 3.5 times the time points.)
   static_ratio = the rms of v(out) of the static case driven by that source in a transient of
   STATIC_T, band-limited to F_LO to F_HI by FFT, over `.noise`'s onoise_total in the same band. A
   factor of 2 in the density reads 1.41, a sqrt(2) reads 1.19; its own spread is about 2% (1 sigma;
   seeds 1 to 6 on the schematic at tt, vcm 0.6, read 0.990 to 1.043, mean 1.014, hand runs during
   the work). It holds the source's size and split against `.noise`, nothing more: as the static
   case is the one that sized the source, it stays near 1 whatever that case leaves out (second
   review of the plan, case 2).
3. The sample's own offset, noise-free: a bisection (ngspice control loop, alterparam and reset) over
   vd = v(inp) - v(inn) from -vd_max to +vd_max, vd_max = 2 min(vcm, vdd - vcm), each step one
   evaluation phase from the reset state, until the interval is under BISECT_UV.
4. Clocked decisions with the source on: the benches' clock (an ideal pulse through two kit-device
   inverters, 200 MS/s), 20 fF on each output, the level changed while clk is low, one warm-up
   cycle not counted; the source is on from 0.1 ns before each clock rise to the end of the
   evaluation phase (input noise while clk is low reaches nothing: both preamp tails are off), and
   zero elsewhere, which keeps the time points of the quiet half cycle. A decision is the sign of
   v(outp) - v(outn) at 2.45 ns after the clock rises (1: outp wins, inp above inn); a decision
   whose outputs are less than vdd/2 apart then is counted as `undecided` (and read by its sign).
   Pass 1: PASS1_LEVELS levels of PASS1_EACH decisions at the offset + sigma0 x (-2.5 .. 2.5), sigma0
   = sqrt(S_in / (2 T0)) (the source's rms over a guessed integration time T0; it only places pass 1).
   Pass 2: PASS2_LEVELS levels of PASS2_EACH decisions at mu1 + sigma1 x (-2.2 .. 2.2), from pass 1's
   probit fit, sigma1 held within half pass 1's spacing and 5 sigma0 (pass 1's few decisions a level
   often part cleanly between two levels, which reads sigma near zero; a first version held sigma1 at
   sigma0/5 and then placed pass 2 inside the transition only). DECISIONS in all (at most 600, R10).
5. Probit: P(outp wins) = Phi((vd - mu) / sigma) fitted to all counts by maximum likelihood;
   vn_uV = 1e6 sigma, the input-referred noise sigma of one decision. Counts all one way, or a fit
   whose sigma the levels cannot resolve, end the run with a message.

Printed: vn_uV, static_ratio; and, from the same run, vos_mV (the noise-free bisection), mu_mV
(the probit's centre), vn_se_uV (the fit's standard error), sn_nV_rtHz (sqrt S_in), decisions,
undecided, cpu_s (CPU seconds of the run's ngspice processes).

**Not met: case 2 of the second review of the plan.** The rule (a noise source across each preamp,
latch and reset device, sized from `.noise` at that device's bias and following its bias through the
cycle; the reset noise on fn/fp checked against kT/C) is not built here: vn_uV carries no latch
noise and no reset noise, and the static case leaves out the PMOS path and fixes the pair's bias
(above). What stood in the way, from hand runs during the work (ngspice 45, tt):
- a B source cannot read a device's operating point (`@m.xm1.msky130_fd_pr__nfet_01v8[gm]` in its
  expression is refused), so a source that follows gm (or gm + gds, which also gives the reset
  devices' 4kT g_d0 at vds = 0) needs replica devices on copies of each device's terminal voltages,
  two a device, on top of the 72 devices of the extraction;
- the sources must be fine (20 ps or less) across the end of reset and the evaluation (a fraction
  of the reset's time constant on fn, MP1's channel against fn's capacitance, of the order of
  100 ps: an estimate), and each source point is a breakpoint: one 50 ps source on for 1.5 ns of
  each cycle raised the time points of an extracted cycle by 68% (2,776 to 4,663 over 20 cycles, the
  extraction of build/signoff/dtdc_c), and ngspice's trrandom at 50 ps, on all the time, by 250%;
- one run of this bench on the extracted netlist at tt takes 219 to 233 CPU s for 360 decisions
  against a budget of 300 s (architecture section 7). Device sources would leave room for some 100
  decisions (an estimate, not run), too few for the probit (its error about 12% at 180).
The row stays pending with that reason.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from sitlatch import SitlatchError, ngspice

# --- the bench's counts and settings (cycles and points, not seconds) ---
PERIOD_S = 5e-9  # 200 MS/s, the specification's clock (sitlatch.xschem.PERIOD_NS)
HIGH_S = 2.5e-9  # clk high: evaluation
READ_S = 2.45e-9  # a decision is read this long after the clock pulse starts
LEVEL_AT_S = 0.75 * PERIOD_S  # the input changes here, while clk is low
NOISE_FROM_S = -0.1e-9  # the source is on from this long before each clock rise ...
NOISE_TO_S = HIGH_S  # ... to the end of the evaluation phase
C_LOAD = "20f"  # on each output (the specification's condition)
TS = 50e-12  # the noise source's point spacing
F_LO, F_HI = 50e6, 1e9  # the band of the density and of static_ratio (F_HI = 0.05 / TS)
STATIC_T = 300e-9  # the static transient
V_F_DROP = 0.3  # fn and fp held at vdd - V_F_DROP in the static case
BISECT_UV = 20.0  # the bisection stops under this interval
T0 = 0.5e-9  # guessed integration time, only to place pass 1
PASS1_LEVELS, PASS1_EACH = 6, 10
PASS1_SPAN = 2.5  # sigma0 each side: levels sigma0 apart
PASS2_LEVELS, PASS2_EACH = 12, 25
PASS2_SPAN = 2.2  # sigma1 each side
DECISIONS = PASS1_LEVELS * PASS1_EACH + PASS2_LEVELS * PASS2_EACH
MAX_DECISIONS = 600  # architecture section 2, review R10
TRAN = "2p {stop} 0 50p"  # time step at most 50 ps with trtol 1, as the offset bench
OPTIONS = ".option noinit trtol=1"  # and klu in transients (ngspice runs .noise only with its sparse solver)
PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")

assert DECISIONS <= MAX_DECISIONS


# --- the source ---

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


def noise_points(rng: np.random.Generator, na_v: float, windows: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """PWL points: independent N(0, na_v) values TS apart inside each window, zero at its ends and
    outside (windows in time order, not overlapping)."""
    pts: list[tuple[float, float]] = [(0.0, 0.0)]
    for t_on, t_off in windows:
        n = int(round((t_off - t_on) / TS))
        if n < 2 or t_on <= pts[-1][0]:
            raise SitlatchError(f"noise window {t_on:g} to {t_off:g} s: too short or out of order")
        ts = t_on + TS * np.arange(n + 1)
        vs = rng.normal(0.0, na_v, n + 1)
        vs[0] = vs[-1] = 0.0
        pts += list(zip(ts.tolist(), vs.tolist()))
    return pts


def pwl(points: list[tuple[float, float]], per_line: int = 8) -> str:
    """An ngspice pwl(...) with continuation lines."""
    words = [f"{t:.6e} {v:.6e}" for t, v in points]
    lines = ["pwl("] + ["+ " + " ".join(words[i:i + per_line]) for i in range(0, len(words), per_line)]
    return "\n".join(lines) + ")"


# --- the probit ---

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


# --- inputs ---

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
    return Setup(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"], vdd, vcm, seed, ports,
                 env.get("SIGNOFF_CORNER", "?"))


# --- decks ---

def _common(s: Setup, title: str, klu: bool = True) -> list[str]:
    return [f"* noise bench: {title} (sitlatch.benches.noise)",
            f".include {s.header}",
            f".param vdd={s.vdd:g} vcm={s.vcm:g}",
            f".include {s.netlist}",
            OPTIONS + (" klu" if klu else ""),
            "Vdd vdd 0 'vdd'",
            "Vss vss 0 0",
            "Vcm cm 0 'vcm'",
            "* one differential source, split +0.5/-0.5 into the inputs (design review R4)",
            "Einp inp cm d 0 0.5",
            "Einn inn cm d 0 -0.5"]


def _dut(s: Setup) -> str:
    return "xdut " + " ".join(s.ports) + " dtdc"


_DEV = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
        "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
CLOCK = [
    "* the benches' clock: an ideal pulse through two kit-device inverters",
    f"Vck ck0 0 pulse(0 'vdd' 0 50p 50p {HIGH_S - 50e-12:.4g} {PERIOD_S:.4g})",
    f"XMPD1 ck1 ck0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 {_DEV}",
    f"XMND1 ck1 ck0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 {_DEV}",
    f"XMPD2 clk ck1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 {_DEV}",
    f"XMND2 clk ck1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 {_DEV}",
]


def static_deck(s: Setup, source: str | None) -> str:
    """The static case: `.op` and `.noise` (source None), or a transient driven by the noise source."""
    lines = _common(s, "static case", klu=source is not None) + [
        _dut(s),
        f"Cp outp vss {C_LOAD}",
        f"Cn outn vss {C_LOAD}",
        "Vclk clk 0 'vdd'",
        "* the regeneration broken: fn, fp held where they integrate; gn, gp at ground (helpers off)",
        f"Vfn xdut.fn 0 'vdd-{V_F_DROP:g}'",
        f"Vfp xdut.fp 0 'vdd-{V_F_DROP:g}'",
        "Vgn xdut.gn 0 0",
        "Vgp xdut.gp 0 0",
        "* the output: the differential current from fn and fp, through 1 kohm (noiseless)",
        "Bout out 0 V = 1k*(i(Vfp)-i(Vfn))",
    ]
    if source is None:
        lines += ["Vd d 0 0 ac 1",
                  ".control",
                  "op",
                  "let i_fn_uA = -1e6*i(Vfn)",
                  "print i_fn_uA",
                  f"noise v(out) Vd dec 20 {F_LO:g} {F_HI:g}",
                  "setplot noise2",
                  "print inoise_total onoise_total",
                  ".endc"]
    else:
        lines += [f"Vd d 0 {source}",
                  ".control",
                  "save v(out) v(d)",
                  f"tran {TS / 2:.4g} {STATIC_T:.4g} 0 {TS / 2:.4g}",
                  ".endc"]
    return "\n".join(lines) + "\n.end\n"


def bisect_deck(s: Setup) -> str:
    """Noise-free bisection of the sample's own offset: one evaluation phase a step from the reset state."""
    lines = _common(s, "bisection, noise-free") + [
        _dut(s),
        f"Cp outp vss {C_LOAD}",
        f"Cn outn vss {C_LOAD}",
        *CLOCK,
        ".param vd0=0",
        "Vd d 0 'vd0'",
        "Bdec dec 0 V = v(outp)-v(outn)",
        ".csparam vd_max='2*min(vcm, vdd-vcm)'",
        ".control",
        "save v(dec)",
        "let lo = -vd_max",
        "let hi = vd_max",
        "let steps = 0",
        f"while hi - lo ge {BISECT_UV * 1e-6:g}",
        "  let mid = (lo + hi)/2",
        "  alterparam vd0 = $&mid",
        "  reset",
        f"  tran {TRAN.format(stop=f'{HIGH_S:.4g}')}",
        f"  meas tran d find v(dec) at={READ_S:.4g}",
        "  if d gt 0",
        "    setplot const",
        "    let hi = mid",
        "  else",
        "    setplot const",
        "    let lo = mid",
        "  end",
        "  destroy all",
        "  let steps = steps + 1",
        "end",
        "let bisect_mV = 1000*(lo + hi)/2",
        "print bisect_mV steps",
        ".endc",
    ]
    return "\n".join(lines) + "\n.end\n"


def decisions_deck(s: Setup, levels: list[float], each: int, source: str) -> tuple[str, float]:
    """One transient: a warm-up cycle at the first level, then `each` decisions at each level in turn."""
    n = len(levels) * each
    stop = (n + 1) * PERIOD_S
    pts = [(0.0, levels[0])]
    for k in range(1, n):  # into cycle k + 1 (decision k + 1), while clk is low in cycle k
        a, b = levels[(k - 1) // each], levels[k // each]
        if a != b:
            t = k * PERIOD_S + LEVEL_AT_S
            pts += [(t, a), (t + 0.1e-9, b)]
    lines = _common(s, f"{n} clocked decisions") + [
        _dut(s),
        f"Cp outp vss {C_LOAD}",
        f"Cn outn vss {C_LOAD}",
        *CLOCK,
        "* the level of each decision (vd), and the noise source on top of it",
        f"Vlev lev 0 {pwl(pts)}",
        f"Vn d lev {source}",
        ".control",
        "save v(outp) v(outn) v(lev)",
        f"tran {TRAN.format(stop=f'{stop:.6g}')}",
        ".endc",
    ]
    return "\n".join(lines) + "\n.end\n", stop


# --- steps ---

@dataclass
class Run:
    setup: Setup
    cpu0: float = 0.0

    def sim(self, deck: str, name: str) -> ngspice.Result:
        return ngspice.run(deck, self.setup.workdir, name, timeout_s=1200)


def static_noise(r: Run) -> tuple[float, float, float]:
    """(S_in V^2/Hz, onoise_total V, i_fn A) of the static case."""
    res = r.sim(static_deck(r.setup, None), "static_noise")
    inoise, onoise, i_fn = (res.measures[k] for k in ("inoise_total", "onoise_total", "i_fn_uA"))
    if not (inoise > 0 and onoise > 0 and math.isfinite(inoise) and math.isfinite(onoise)):
        raise SitlatchError(f"{res.deck}: .noise gave inoise_total {inoise!r}, onoise_total {onoise!r}")
    if i_fn <= 0:
        raise SitlatchError(f"{res.deck}: the input pair draws {i_fn:g} uA from fn in the static case: no integrating bias")
    return inoise**2 / (F_HI - F_LO), onoise, i_fn * 1e-6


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
    settle = 2e-9  # the source starts after the static case's own start-up
    src = pwl(noise_points(rng, na, [(settle, STATIC_T)]))
    res = r.sim(static_deck(r.setup, src), "static_tran")
    raw = res.raw()
    rms = band_rms(raw["time"], raw["v(out)"], settle + 1e-9, F_LO, F_HI)
    return rms / onoise


def bisect(r: Run) -> float:
    res = r.sim(bisect_deck(r.setup), "bisect")
    return res.measures["bisect_mV"] * 1e-3


def windows(cycles: int) -> list[tuple[float, float]]:
    return [(k * PERIOD_S + NOISE_FROM_S, k * PERIOD_S + NOISE_TO_S) for k in range(1, cycles + 1)]


def decide(r: Run, levels: list[float], each: int, na: float, stream: int, name: str) -> tuple[np.ndarray, np.ndarray, int]:
    """Counts of outp wins at each level, and the count of undecided reads."""
    n = len(levels) * each
    rng = np.random.default_rng([r.setup.seed, stream])
    src = pwl(noise_points(rng, na, windows(n)))
    deck, stop = decisions_deck(r.setup, levels, each, src)
    res = r.sim(deck, name)
    raw = res.raw()
    t, vp, vn = raw["time"], raw["v(outp)"], raw["v(outn)"]
    if t[-1] < stop * (1 - 1e-6):
        raise SitlatchError(f"{res.deck}: the transient ends at {t[-1]:g} s, not {stop:g} s")
    reads = np.array([k * PERIOD_S + READ_S for k in range(1, n + 1)])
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
    say(f"corner {setup.corner}, vdd {setup.vdd:g} V, vcm {setup.vcm:g} V, seed {setup.seed}, netlist {setup.netlist}")

    density, onoise, i_fn = static_noise(r)
    na = trnoise_amplitude(density, TS)
    sigma0 = math.sqrt(density / (2 * T0))
    say(f"static case: {i_fn * 1e6:.1f} uA from fn; input-referred {math.sqrt(density) * 1e9:.3f} nV/rtHz over "
        f"{F_LO / 1e6:g} MHz to {F_HI / 1e9:g} GHz; source NA {na * 1e3:.4f} mV at TS {TS * 1e12:g} ps; sigma0 {sigma0 * 1e6:.0f} uV")
    ratio = static_ratio(r, density, onoise)
    say(f"static_ratio {ratio:.4f}")
    vos = bisect(r)
    say(f"bisection (noise-free): {vos * 1e3:.4f} mV")

    lv1 = [vos + sigma0 * x for x in np.linspace(-PASS1_SPAN, PASS1_SPAN, PASS1_LEVELS)]
    spacing1 = lv1[1] - lv1[0]
    k1, n1, u1 = decide(r, lv1, PASS1_EACH, na, 2, "pass1")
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
    lv2 = [mu1 + sigma1 * x for x in np.linspace(-PASS2_SPAN, PASS2_SPAN, PASS2_LEVELS)]
    k2, n2, u2 = decide(r, lv2, PASS2_EACH, na, 3, "pass2")
    say("pass 2: " + ", ".join(f"{v * 1e3:+.4f} mV {k}/{m}" for v, k, m in zip(lv2, k2, n2)))
    fit = probit_fit(np.array(lv1 + lv2), np.concatenate([k1, k2]), np.concatenate([n1, n2]))
    cpu = cpu_children() - r.cpu0
    return {"vn_uV": fit.sigma * 1e6, "static_ratio": ratio, "vos_mV": vos * 1e3, "mu_mV": fit.mu * 1e3,
            "vn_se_uV": fit.sigma_se * 1e6, "sn_nV_rtHz": math.sqrt(density) * 1e9,
            "decisions": float(n1.sum() + n2.sum()), "undecided": float(u1 + u2), "cpu_s": cpu}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sitlatch.benches.noise", description=__doc__.split("\n")[0])
    ap.add_argument("--seed", type=int, help="the noise's seed (default: SIGNOFF_SEED, else the header's .option seed)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        setup = read_setup(dict(os.environ), a.seed)
        figures = measure(setup)
    except SitlatchError as exc:
        print(f"noise: {exc}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"noise: done in {time.time() - t0:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
