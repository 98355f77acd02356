"""Sources, by title and section:
- Analysis and design of a low-voltage low-power double-tail comparator (Babayan-Mashhadi, Lotfi),
  section III, the delay analysis of the double-tail comparator: delay = t0 + t_latch, t0 the time
  the preamp takes to bring its output nodes to the latch's trip point, t_latch = (C_out/g_m,eff)
  ln((vdd/2)/dV0), dV0 the output imbalance when regeneration begins.
- Analysis and design of regenerative comparators for low offset and noise (Xu, Abidi), its
  analysis of the dynamic preamplifier: the integration gain (gm/ID) times the voltage integrated,
  offset of the later stages divided by that gain, and the thermal noise of the pair integrated over
  the integration time, 4kT gamma/(gm t_int) at the input for the pair.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from sitlatch import SitlatchError, conditions, gmid
from sitlatch.design import Design, Device
from sitlatch.topologies import Equations, Figure, Part, Topology, Variable

K_B = 1.380649e-23  # J/K
VDS_MIN = 0.05  # the tables' least VDS; a device nearly at vds = 0 is read there


# flavour, W, L (um) -> (sigma of a pair's VT difference in V, sigma of its relative beta difference)
Mismatch = Callable[[str, float, float], tuple[float, float]]
# the sizer's own limit on the reset phase, a fraction of the half period, so that its exponential tail settles
RESET_FRACTION = 1 / 3
# groups of the complementary input's PMOS path
P_PATH = ("tailp", "p_pair", "g_reset", "helper")


def member(group: str, k: int = 0) -> str:
    return TOPOLOGY.groups[group][k]


def label(group: str) -> str:
    return "/".join(TOPOLOGY.groups[group])


@dataclass(frozen=True)
class Condition:
    """Where the equations are evaluated: process and temperature of the tables, supply, input common
    mode, output load and clock rate (by default the dtdc's conditions table), and any wiring
    capacitance per net (F) from an extraction (none on the schematic)."""

    process: str = "tt"
    temp: float = 27
    vdd: float = field(default_factory=lambda: conditions.load().vdd)
    vcm: float = field(default_factory=lambda: conditions.load().vcm)
    c_load: float = field(default_factory=lambda: conditions.load().load_f)
    f_clk: float = field(default_factory=lambda: conditions.load().f_clk)
    wiring: dict[str, float] = field(default_factory=dict)

    def wire(self, net: str) -> float:
        return self.wiring.get(net, 0.0)


class Devices:
    """The design's devices at a condition: table look-ups by device name (per-finger width)."""

    def __init__(self, design: Design, cond: Condition, tables: dict[tuple[str, str, float], gmid.Table] | None = None):
        self.design = design
        self.cond = cond
        self._tables = tables if tables is not None else {}
        self._ops: dict[tuple[str, float, float, float], dict[str, float]] = {}
        self.memo: dict[str, object] = {}  # results of this condition (the preamp), computed once

    def table(self, flavour: str) -> gmid.Table:
        key = (flavour, self.cond.process, self.cond.temp)
        if key not in self._tables:
            self._tables[key] = gmid.load(gmid.table_path(flavour, self.cond.process, self.cond.temp),
                                          expect=gmid.header(flavour, self.cond.process, self.cond.temp, gmid.GRID))
        return self._tables[key]

    def dev(self, name: str) -> Device:
        return self.design.device(name)

    def op(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> dict[str, float]:
        """Operating point of a device (magnitudes for PMOS), whole device (all fingers)."""
        d = self.dev(name)
        vds = max(VDS_MIN, min(vds, self.cond.vdd))
        vgs = max(0.0, min(vgs, self.cond.vdd))
        key = (name, round(vgs, 6), round(vds, 6), round(vsb, 6))
        if key not in self._ops:
            one = gmid.at_vgs(self.table(d.flavour), l=d.l, vds=vds, vsb=vsb, vgs=vgs, w=d.finger_w)
            self._ops[key] = {q: (v if q == "vth" else v * d.nf) for q, v in one.items()}
        return self._ops[key]

    def cgg(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        return self.op(name, vgs, vds, vsb)["cgg"]

    def cdrain(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """Capacitance the device adds to its drain node: junction plus gate-drain."""
        o = self.op(name, vgs, vds, vsb)
        return o["capbd"] - o["cgd"]

    def csource(self, name: str, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """Capacitance the device adds to its source node: junction plus gate-source."""
        o = self.op(name, vgs, vds, vsb)
        return o["capbs"] - o["cgs"]


def vt_cc(dv: Devices, name: str, vds: float, vsb: float = 0.0) -> float:
    """Threshold by a constant current, |VGS| where |ID| = 100 nA x W/L (the Pelgrom fit's criterion):
    BSIM4's own vth output of pfet_01v8_lvt reads near zero at ff 125 C, which no current confirms."""
    d = dv.dev(name)
    target = 100e-9 * d.w / d.l
    if dv.op(name, vgs=dv.cond.vdd, vds=vds, vsb=vsb)["id"] < target:
        raise SitlatchError(f"{name}: under 100 nA x W/L even at |VGS| = vdd")
    if dv.op(name, vgs=0.0, vds=vds, vsb=vsb)["id"] >= target:
        return 0.0  # over the criterion at VGS = 0 (pfet_01v8_lvt at ff 125 C): a threshold at or below zero
    return _solve(lambda v: dv.op(name, vgs=v, vds=vds, vsb=vsb)["id"] - target, 0.0, dv.cond.vdd,
                  f"{name}: constant-current threshold", n=30)


def _solve(f: Callable[[float], float], lo: float, hi: float, what: str, n: int = 60) -> float:
    """Root of a function that changes sign on [lo, hi], by bisection (a fixed count of steps)."""
    flo, fhi = f(lo), f(hi)
    if flo == 0:
        return lo
    if fhi == 0:
        return hi
    if (flo > 0) == (fhi > 0):
        raise SitlatchError(f"{what}: no solution between {lo:g} and {hi:g} V")
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        fm = f(mid)
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return 0.5 * (lo + hi)


# bias of the preamp and the latch

@dataclass(frozen=True)
class Preamp:
    v_tail: float  # V, tail node while the pair integrates
    i_in: float  # A, each input device at balance
    gm_id: float  # 1/V, of an input device
    gm: float  # S, of an input device
    sid_th: float  # A^2/Hz, white drain-current noise of an input device
    c_f: float  # F, on fn (or fp): devices and wiring
    c_x: float  # F, on xn (or xp), discharged with fn through the switch
    v_s: float  # V, the level where fn and fp stop falling together: vdd less the control PMOS's |VT|
    t1: float  # s, the common fall from vdd to v_s (the integration)
    gain: float  # (fn - fp) at t1 over (inp - inn): the integration gain
    gm_regen: float  # S, gm of the control and switch pairs (MC1 + MS1) just past v_s
    tau2: float  # s, the preamp's own regeneration time constant
    t2: float  # s, the regeneration from the integrated imbalance to a full swing (fp near ground)
    gain_n: float = 0.0  # the NMOS pair's part of gain
    p: PPath | None = None  # the complementary input's PMOS path, where the design has one


@dataclass(frozen=True)
class PPath:
    """The PMOS-input preamp of the complementary input (MT1p, M1p/M2p, MR1p/MR2p, helpers MH1/MH2)."""

    v_tailp: float  # V below vdd: the PMOS tail's drop
    i_p: float  # A, each PMOS input device at balance
    gm_p: float  # S, of a PMOS input device
    sid_p: float  # A^2/Hz, white drain-current noise of a PMOS input device
    c_g: float  # F, on gn (or gp)
    gain_g: float  # (gn - gp) at t1 over (inp - inn)
    gain_p: float  # the PMOS path's part of the preamp's gain


def has_p_path(design: Design) -> bool:
    names = {d.name for d in design.devices}
    path = {n for group in P_PATH for n in TOPOLOGY.groups[group]}
    if names & path and not path <= names:
        raise SitlatchError(f"{design.path}: a complementary input needs all of {sorted(path)}")
    return path <= names


def p_path_bias(dv: Devices) -> tuple[float, dict[str, float], float]:
    """PMOS tail drop, M1p's operating point and the capacitance on gn."""
    c = dv.cond
    vdd, vcm = c.vdd, c.vcm

    def pair_op(vt: float) -> dict[str, float]:
        return dv.op(member("p_pair"), vgs=max(0.0, vdd - vt - vcm), vds=vdd / 2 - vt, vsb=vt)

    def balance(vt: float) -> float:
        return dv.op(member("tailp"), vgs=vdd, vds=vt)["id"] - 2 * pair_op(vt)["id"]

    hi = min(0.6, max(VDS_MIN, vdd - vcm - 0.05))
    v_tp = VDS_MIN if balance(VDS_MIN) >= 0 or hi <= VDS_MIN else _solve(balance, VDS_MIN, hi, "PMOS tail of the preamp")
    mp = pair_op(v_tp)
    c_g = (dv.cdrain(member("p_pair"), vgs=max(0.0, vdd - v_tp - vcm), vds=vdd / 2, vsb=v_tp)
           + dv.cdrain(member("g_reset"), vgs=0.0, vds=vdd / 4) + dv.cgg(member("helper"), vgs=vdd / 4, vds=vdd / 2)
           + c.wire("gn"))
    return v_tp, mp, c_g


def preamp(dv: Devices, dvin: float = 1e-3) -> Preamp:
    key = f"preamp {dvin:g}"
    if key not in dv.memo:
        dv.memo[key] = _preamp(dv, dvin)
    return dv.memo[key]  # type: ignore[return-value]


def _preamp(dv: Devices, dvin: float = 1e-3) -> Preamp:
    """The preamp in two phases (the schematic's waveforms at tt, vcm 0.9 V show both, designs/dtdc/README.md):

    1. integration: the tail node solves I(MT1, vgs = vdd) = 2 I(M1) with the pair's drains (xn,
       through the switch from fn) at mid-supply; fn and fp fall together at I_in / (C_f + C_x) until
       the control PMOS pair MC1/MC2 (each gated by the other node) begins to conduct, at
       v_s = vdd - |VT(MC)|: t1 = (C_f + C_x) |VT(MC)| / I_in, and the gain there is the integration
       gain (gm/ID) |VT(MC)| (the dynamic preamplifier's analysis in the regenerative-comparator paper).
    2. regeneration: MC1/MC2 and the switch pair MS1/MS2 are two cross-coupled pairs on fn and fp,
       so the imbalance grows with tau2 = (C_f + C_x) / (gm_MC + gm_MS), read just past v_s (each at
       |VGS| = |VT| + 0.1 V; MS1's source xn a threshold below its gate), until fp is near ground:
       t2 = tau2 ln(v_s / dV1). This is the simplest reading of the schematic's waveform; the switch
       pair stands on the input devices, which limit its current, so tau2 reads short (the test
       against the schematic's delay bench says by how much).
    Left out: the pair's further integration during phase 2, the tail's fall as the drains fall."""
    c = dv.cond
    vdd, vcm = c.vdd, c.vcm

    def pair_op(vt: float) -> dict[str, float]:
        return dv.op(member("n_pair"), vgs=vcm - vt, vds=vdd / 2 - vt, vsb=vt)

    def balance(vt: float) -> float:
        return dv.op(member("tail"), vgs=vdd, vds=vt)["id"] - 2 * pair_op(vt)["id"]

    # a tail switch that would carry the pair's current with under VDS_MIN across it is read at VDS_MIN
    # (the tables' least VDS): the pair, not the tail, then sets the current
    v_tail = VDS_MIN if balance(VDS_MIN) >= 0 else _solve(balance, VDS_MIN, min(0.6, vcm - 0.05),
                                                           "tail node of the preamp")
    m1 = pair_op(v_tail)
    i_in = m1["id"]
    if i_in <= 0:
        raise SitlatchError("input pair carries no current")
    vt_mc = dv.op(member("control"), vgs=vdd / 2, vds=vdd / 2)["vth"]
    v_s = vdd - vt_mc
    mid = vdd - vt_mc / 2  # fn halfway through its common fall
    c_f = (dv.cdrain(member("switch"), vgs=vdd / 2, vds=0.5, vsb=0.3)
           + dv.cdrain(member("reset"), vgs=0, vds=vdd - mid)
           + dv.cdrain(member("control"), vgs=vdd - mid, vds=vdd - mid)
           + dv.cgg(member("control", 1), vgs=vdd - mid, vds=vdd - mid)
           + dv.cgg(member("switch", 1), vgs=vdd / 2, vds=0.3, vsb=0.3)
           + dv.cgg(member("latch_in"), vgs=vdd - mid, vds=vdd / 2)
           + dv.cgg(member("latch_reset"), vgs=mid, vds=0.1) + c.wire("fn"))
    c_x = (dv.cdrain(member("n_pair"), vgs=vcm - v_tail, vds=vdd / 2 - v_tail, vsb=v_tail)
           + dv.csource(member("switch"), vgs=vdd / 2, vds=0.5, vsb=0.3) + c.wire("xn"))
    p_path = has_p_path(dv.design)
    if p_path:
        c_x += dv.cdrain(member("helper"), vgs=vdd / 4, vds=vdd / 2)
    c_node = c_f + c_x
    gm_id = m1["gm"] / i_in
    pp: PPath | None = None
    if not p_path:
        t1 = c_node * vt_mc / i_in
        gain = gain_n = gm_id * vt_mc
    else:
        # The NMOS pair and the helpers MH1/MH2 (gated by gn, gp, which the PMOS pair charges from
        # ground) discharge fn and fp together; the common fall and the imbalance per volt of input are
        # integrated in time with the tables' helper current and gm at each gn (linearised in the input).
        v_tp, mp, c_g = p_path_bias(dv)
        i_p, gm_p = mp["id"], mp["gm"]
        h_full = dv.op(member("helper"), vgs=vdd, vds=vdd / 2)["id"]
        t_n = c_node * vt_mc / i_in
        t_h = (c_g * vdd / 2 / i_p if i_p > 0 else math.inf) + c_node * vt_mc / h_full
        dt = min(t_n, t_h) / 200
        t = fall = vg = dvg = dvf = dvf_n = 0.0
        for _ in range(200_000):
            h = dv.op(member("helper"), vgs=min(vg, vdd), vds=vdd / 2) if vg > 0.0 else {"id": 0.0, "gm": 0.0}
            fall += (i_in + h["id"]) * dt / c_node
            dvf += (m1["gm"] + h["gm"] * dvg) * dt / c_node
            dvf_n += m1["gm"] * dt / c_node
            if vg < vdd - v_tp:
                vg = min(vdd - v_tp, vg + i_p * dt / c_g)
                dvg += gm_p * dt / c_g
            t += dt
            if fall >= vt_mc:
                break
        else:
            raise SitlatchError("complementary preamp: fn does not fall to the control pair's threshold")
        t1, gain, gain_n = t, dvf, dvf_n
        pp = PPath(v_tp, i_p, gm_p, mp["sid_th"], c_g, dvg, dvf - dvf_n)
    # just past v_s: MC1 at |VGS| = |VT| + 0.1 V; MS1 follows its gate at v_s with xn a threshold below
    vsb_ms = min(0.6, max(0.0, v_s - 0.6))
    vt_ms = dv.op(member("switch"), vgs=0.6, vds=0.3, vsb=vsb_ms)["vth"]
    gm_regen = (dv.op(member("control"), vgs=vt_mc + 0.1, vds=vdd - v_s)["gm"]
                + dv.op(member("switch"), vgs=vt_ms + 0.1, vds=0.3, vsb=vsb_ms)["gm"])
    tau2 = c_node / gm_regen
    dv1 = min(gain * dvin, v_s)
    t2 = tau2 * math.log(v_s / dv1)
    return Preamp(v_tail, i_in, gm_id, m1["gm"], m1["sid_th"], c_f, c_x, v_s, t1, gain, gm_regen, tau2, t2, gain_n, pp)


@dataclass(frozen=True)
class Latch:
    c_out: float  # F, on outn (or outp): load, devices, wiring
    i_up: float  # A, MRP2's pull-up current once fp is near ground
    t3: float  # s, the winning output's rise to vdd/2


def latch(dv: Devices) -> Latch:
    """The latch after the preamp has regenerated: fp near ground turns MRP2 fully on (|VGS| = vdd, its
    source at ltail, which MT2 holds near vdd), and outp rises to vdd/2 in t3 = C_out (vdd/2) / I_MRP2,
    the cross-coupled pair then completing the swing. Left out: the outputs' common rise during the
    preamp's regeneration (which shortens t3) and MT2's drop in series."""
    c = dv.cond
    vdd = c.vdd
    up = dv.op(member("latch_in", 1), vgs=vdd, vds=vdd / 2)
    c_out = (c.c_load + c.wire("outp") + dv.cdrain(member("latch_in", 1), vgs=vdd, vds=vdd / 2)
             + dv.cdrain(member("latch_p", 1), vgs=vdd / 2, vds=vdd / 2)
             + dv.cdrain(member("latch_n", 1), vgs=vdd / 2, vds=vdd / 2)
             + dv.cdrain(member("latch_reset", 1), vgs=0.0, vds=vdd / 2)
             + dv.cgg(member("latch_p"), vgs=vdd / 2, vds=vdd / 2)
             + dv.cgg(member("latch_n"), vgs=vdd / 2, vds=vdd / 2))
    return Latch(c_out, up["id"], c_out * (vdd / 2) / up["id"])


# figures

@dataclass(frozen=True)
class Delay:
    t1_ps: float
    t2_ps: float
    t3_ps: float

    @property
    def delay_ps(self) -> float:
        return self.t1_ps + self.t2_ps + self.t3_ps


def delay(dv: Devices, dvin: float = 1e-3) -> Delay:
    """Clock edge to decision at an input difference dvin (the delay analysis of the double-tail
    comparator: the preamp's time to the trip point, then regeneration, here in three parts):
    t1 (common fall of fn and fp), t2 (the preamp's regeneration), t3 (the output's rise).
    The clock's own rise and the clock inverter's delay (clkb) are left out."""
    pre = preamp(dv, dvin)
    lat = latch(dv)
    return Delay(pre.t1 * 1e12, pre.t2 * 1e12, lat.t3 * 1e12)


@dataclass(frozen=True)
class Energy:
    terms_fJ: dict[str, float]

    @property
    def energy_fJ(self) -> float:
        return sum(self.terms_fJ.values())


def energy(dv: Devices) -> Energy:
    """Supply and clock-pin energy of one comparison: each switched node's charge times vdd.

    - outputs: the winner from 0 to vdd, the loser up to about the latch NMOS's VT and back;
    - fn, fp: the winner's node from vdd to 0, the loser's to v_s (where the control pair turns on) and back (both
      recharged from vdd, by MP1/MP2 or by the control pair);
    - xn, xp: from vdd less the switch's threshold down to the tail, both;
    - tail: charged to vcm less the input devices' threshold through the pair in reset, including the
      pair's gate-source (channel) charge, which grows with vcm;
    - ltail: from vdd down to about |VT| of the latch PMOS while the outputs are held low in reset;
    - clk pin: the gate capacitance on clk at mid-swing plus its wiring, C_clk vdd^2;
    - clkb: the clock inverter's output node and MT2's gate, C vdd^2;
    - latch_fight: the latch PMOS pushing into the outputs that the reset NMOS still hold low
      (latch_fight below);
    - with the complementary input, gn and gp (both charged towards vdd every cycle), tailp, and the
      crowbar at the start of reset (reset_crowbar below).
    Left out: the current drawn before the switch pair opens."""
    c = dv.cond
    vdd, vcm = c.vdd, c.vcm
    pre = preamp(dv)
    lat = latch(dv)
    vt_ln = dv.op(member("latch_n"), vgs=vdd / 2, vds=vdd / 2)["vth"]
    t: dict[str, float] = {}
    t["outputs"] = lat.c_out * (vdd + vt_ln) * vdd
    t["fn_fp"] = pre.c_f * (vdd + (vdd - pre.v_s)) * vdd
    vth_ms = dv.op(member("switch"), vgs=vdd / 2, vds=0.5, vsb=0.3)["vth"]
    t["xn_xp"] = 2 * pre.c_x * max(0.0, vdd - vth_ms - pre.v_tail) * vdd
    # tail in reset: the pair's sources follow vcm - VT; gate-source charge from cgs at that bias
    vth_in = dv.op(member("n_pair"), vgs=vcm, vds=0.5, vsb=0.3)["vth"]
    v_tail_reset = max(0.0, vcm - vth_in)
    c_tail = (2 * dv.csource(member("n_pair"), vgs=vcm - pre.v_tail, vds=vdd / 2 - pre.v_tail, vsb=pre.v_tail)
              + dv.cdrain(member("tail"), vgs=0, vds=max(v_tail_reset, VDS_MIN)) + c.wire("tail"))
    t["tail"] = c_tail * v_tail_reset * vdd
    vth_p = dv.op(member("latch_p"), vgs=vdd / 2, vds=vdd / 2)["vth"]
    c_ltail = (dv.cdrain(member("latch_tail"), vgs=vdd, vds=0.1)
               + 2 * dv.csource(member("latch_in"), vgs=0.0, vds=vdd / 2)
               + 2 * dv.csource(member("latch_p"), vgs=vdd / 2, vds=vdd / 2) + c.wire("ltail"))
    t["ltail"] = c_ltail * max(0.0, vdd - vth_p) * vdd
    c_clk = (dv.cgg(member("tail"), vgs=vdd / 2, vds=0.1) + dv.cgg(member("reset"), vgs=vdd / 2, vds=0.1)
             + dv.cgg(member("reset", 1), vgs=vdd / 2, vds=0.1)
             + dv.cgg(member("inverter"), vgs=vdd / 2, vds=vdd / 2)
             + dv.cgg(member("inverter", 1), vgs=vdd / 2, vds=vdd / 2) + c.wire("clk"))
    t["clk"] = c_clk * vdd * vdd
    t["clkb"] = clkb_cap(dv) * vdd * vdd
    t["latch_fight"] = latch_fight(dv) * vdd
    if pre.p is not None:
        # gn, gp charge from ground through the PMOS pair for the whole evaluation phase, the winner's
        # and the loser's alike; tailp falls to vcm + |VT| in reset and is recharged; clkb drives
        # MT1p and the gn/gp reset pair too
        pp = pre.p
        v_top = vdd - pp.v_tailp
        t["gn_gp"] = 2 * pp.c_g * g_swing(dv) * vdd
        t["crowbar"] = reset_crowbar(dv) * vdd
        vth_p = vt_cc(dv, member("p_pair"), vds=0.5)
        c_tailp = (2 * dv.csource(member("p_pair"), vgs=max(0.0, v_top - vcm), vds=vdd / 2, vsb=pp.v_tailp)
                   + dv.cdrain(member("tailp"), vgs=0.0, vds=vdd / 2) + c.wire("tailp"))
        t["tailp"] = c_tailp * max(0.0, vdd - (vcm + vth_p)) * vdd
    return Energy({k: v * 1e15 for k, v in t.items()})


def g_swing(dv: Devices) -> float:
    """Level gn and gp reach in the evaluation phase: the PMOS pair charges both for the whole half
    period, and once the pair leaves saturation its tail rises to vdd, so the node goes on towards vdd
    (the schematic's energy bench reads 1.76 to 1.78 V at tt and ff_hot)."""
    pp = preamp(dv).p
    if pp is None:
        return 0.0
    return min(dv.cond.vdd, pp.i_p * 0.5 / dv.cond.f_clk / pp.c_g)


def clkb_cap(dv: Devices) -> float:
    """Capacitance on clkb: MT2's gate, the clock inverter's drains, and with the complementary input
    MT1p's and the gn/gp reset pair's gates."""
    vdd = dv.cond.vdd
    c = (dv.cgg(member("latch_tail"), vgs=vdd / 2, vds=0.1)
         + dv.cdrain(member("inverter"), vgs=vdd / 2, vds=vdd / 2)
         + dv.cdrain(member("inverter", 1), vgs=vdd / 2, vds=vdd / 2) + dv.cond.wire("clkb"))
    if has_p_path(dv.design):
        c += (dv.cgg(member("tailp"), vgs=vdd / 2, vds=0.1) + dv.cgg(member("g_reset"), vgs=vdd / 2, vds=0.1)
              + dv.cgg(member("g_reset", 1), vgs=vdd / 2, vds=0.1))
    return c


@dataclass(frozen=True)
class GFall:
    t_clkb: float  # s, clkb's rise to vdd/2 after clk falls, before MR1p/MR2p conduct
    t_g: float  # s, then gn (the winner's g node) from its evaluation level down to MH1's threshold
    q_crowbar: float  # C, drawn from vdd through MP, MS and MH of the winner's side meanwhile


def g_fall(dv: Devices) -> GFall:
    """The start of reset with the complementary input.

    When clk falls, MP2 starts to recharge the winner's node fp, but MS2 (its gate the loser's fn, at vdd)
    and MH2 (its gate gp, still near vdd) hold fp near ground until gp has fallen below MH2's threshold.
    gp falls only once clkb has risen (C_clkb vdd/2 through MIP), and then MR2p must discharge not only
    gp but the PMOS tail tailp and the pair's channel with it (half of it a side), since M2p stays on in
    its linear region until tailp reaches vcm + |VT| of the pair; from there gp falls alone. The crowbar
    current is MH2's at the gate's level, at most MP2's saturation current. Left out: the loser's side
    (its MS is held off by the winner's low node; the schematic's energy bench at tt, vcm 0.9 V carries
    about a fifth of the crowbar there) and the clock's own fall."""
    c = dv.cond
    vdd = c.vdd
    pre = preamp(dv)
    pp = pre.p
    if pp is None:
        return GFall(0.0, 0.0, 0.0)
    i_mp = dv.op(member("reset"), vgs=vdd, vds=vdd - 0.1)["id"]
    vt_h = vt_cc(dv, member("helper"), vds=vdd / 2)
    v_g = g_swing(dv)

    def i_cb(g: float) -> float:
        return min(i_mp, dv.op(member("helper"), vgs=max(0.0, g), vds=vdd / 2)["id"])

    t_clkb = clkb_cap(dv) * (vdd / 2) / dv.op(member("inverter"), vgs=vdd, vds=vdd / 2)["id"]
    q = i_cb(v_g) * t_clkb
    v_tailp = vdd - pp.v_tailp
    v_cut = min(v_g, c.vcm + vt_cc(dv, member("p_pair"), vds=0.5))  # tailp's level in reset
    c_tailp = (2 * dv.csource(member("p_pair"), vgs=max(0.0, v_tailp - c.vcm), vds=vdd / 2, vsb=pp.v_tailp)
               + dv.cdrain(member("tailp"), vgs=0.0, vds=vdd / 2) + c.wire("tailp"))
    steps = 30
    t_g = 0.0
    for lo, hi, cap in ((v_cut, v_g, pp.c_g + c_tailp / 2), (vt_h, min(v_cut, v_g), pp.c_g)):
        if hi <= lo:
            continue
        dg = (hi - lo) / steps
        for k in range(steps):
            g = hi - (k + 0.5) * dg
            i_r = dv.op(member("g_reset"), vgs=vdd, vds=max(VDS_MIN, g))["id"]
            if i_r <= 0:
                raise SitlatchError(f"{member('g_reset')}: no current to reset gn")
            t_g += cap * dg / i_r
            q += i_cb(g) * cap * dg / i_r
    return GFall(t_clkb, t_g, q)


def reset_crowbar(dv: Devices) -> float:
    """Charge (C) drawn from vdd through MP, MS and MH of the winner's side at the start of reset (g_fall)."""
    return g_fall(dv).q_crowbar


def latch_fight(dv: Devices) -> float:
    """Charge (C) the latch PMOS push into the outputs while the reset NMOS still hold them low, one
    comparison.

    When clk rises, MT2 lifts ltail and MLP1/MLP2 (their gates the low outputs) push current into both
    outputs, which MRN1/MRN2 (their gates fn and fp, still high) hold near ground. Each side carries
    the least of the push (MLP at |VGS| = vdd less MT2's drop, at most half of MT2's current) and
    what MRN sinks with its gate at the f node and 0.15 V on the output. Both sides fight during
    the common fall of fn and fp to v_s (t1); the winner's until its node has fallen (t2); the loser's,
    its node near v_s, until the winner's output has risen and turned the loser's MLP off (t2 + t3)."""
    vdd = dv.cond.vdd
    pre = preamp(dv)
    lat = latch(dv)
    push = min(dv.op(member("latch_p"), vgs=vdd - 0.3, vds=vdd / 2)["id"],
               dv.op(member("latch_tail"), vgs=vdd, vds=0.3)["id"] / 2)

    def side(f: float) -> float:
        return min(push, dv.op(member("latch_reset"), vgs=max(0.0, f), vds=0.15)["id"])

    def ramp(a: float, b: float, t: float, steps: int = 20) -> float:
        return sum(side(a + (b - a) * (k + 0.5) / steps) for k in range(steps)) * t / steps

    return (2 * ramp(vdd, pre.v_s, pre.t1) + ramp(pre.v_s, 0.0, pre.t2)
            + side(pre.v_s) * (pre.t2 + lat.t3))


@dataclass(frozen=True)
class Offset:
    terms_mV: dict[str, float]  # each contribution's sigma at the input

    @property
    def sigma_mV(self) -> float:
        return math.sqrt(sum(v * v for v in self.terms_mV.values()))


def offset(dv: Devices, mismatch: Mismatch) -> Offset:
    """Input-referred offset sigma: the input pair's VT and beta mismatch, and the VT mismatch of the
    two cross-coupled pairs that regenerate fn and fp (control MC1/MC2 and switch MS1/MS2, weighted by
    their share of the regeneration's gm), referred through the integration gain (the regenerative-
    comparator paper's referral of later stages through the preamp's gain). Left out, with the
    reason: the reset pair MP1/MP2 resets fn and fp fully to vdd, so its mismatch does not reach the
    input; the latch (MRP, MRN, MLP, MLN) decides after the preamp has regenerated to nearly a full
    swing, so its mismatch is divided by far more than the integration gain."""
    c = dv.cond
    vdd = c.vdd
    pre = preamp(dv)

    def pair(name: str) -> tuple[float, float]:
        d = dv.dev(name)
        return mismatch(d.flavour, d.w, d.l)

    s_vt, s_beta = pair(member("n_pair"))
    share_n = pre.gain_n / pre.gain
    terms = {f"{label('n_pair')} VT": share_n * s_vt, f"{label('n_pair')} beta": share_n * s_beta / pre.gm_id}
    if pre.p is not None:
        pp = pre.p
        share_p = pp.gain_p / pre.gain
        sp_vt, sp_beta = pair(member("p_pair"))
        terms[f"{label('p_pair')} VT"] = share_p * sp_vt
        terms[f"{label('p_pair')} beta"] = share_p * sp_beta * pp.i_p / pp.gm_p if pp.gm_p > 0 else 0.0
        # a helper's VT difference acts as a difference of gn and gp: at the input, over gn's gain
        terms[f"{label('helper')} VT"] = share_p * pair(member("helper"))[0] / pp.gain_g if pp.gain_g > 0 else 0.0
    # the two regenerating pairs' VT differences, each weighted by its share of the regeneration's gm,
    # at the input divided by the integration gain
    vt_mc = vdd - pre.v_s
    share_mc = dv.op(member("control"), vgs=vt_mc + 0.1, vds=vdd - pre.v_s)["gm"] / pre.gm_regen
    terms[f"{label('control')} VT"] = share_mc * pair(member("control"))[0] / pre.gain
    terms[f"{label('switch')} VT"] = (1 - share_mc) * pair(member("switch"))[0] / pre.gain
    return Offset({k: v * 1e3 for k, v in terms.items()})


@dataclass(frozen=True)
class Noise:
    terms_uV: dict[str, float]

    @property
    def sigma_uV(self) -> float:
        return math.sqrt(sum(v * v for v in self.terms_uV.values()))


def noise(dv: Devices) -> Noise:
    """Input-referred noise sigma of one decision:
    - the pair's thermal noise integrated over t1: sigma^2 = S_id / (gm^2 t1) for the pair (each device's
      one-sided white drain-current density S_id integrated on C over t1, twice, over the signal gain
      gm t1 / C squared; the regenerative-comparator paper's preamplifier noise, where S_id = 4 k T gamma gm);
    - the reset noise left on fn and fp by MP1/MP2, kT/C on each, 2kT/C between them, divided by
      the integration gain;
    - the regeneration's own noise, taken as kT/C on each of fn and fp when it begins, divided by the
      integration gain.
    The latch after the regeneration is left out (divided by far more); so is flicker noise, as the
    integration lasts well under a nanosecond. S_id is the tables' sid_th at the device's bias."""
    kt = K_B * (dv.cond.temp + 273.15)
    pre = preamp(dv)
    c_node = pre.c_f + pre.c_x
    share_n = pre.gain_n / pre.gain
    terms = {
        "pair thermal": share_n * math.sqrt(pre.sid_th / (pre.gm ** 2 * pre.t1)),
        "reset kT/C on fn, fp": math.sqrt(2 * kt / c_node) / pre.gain,
        "regeneration kT/C": math.sqrt(2 * kt / c_node) / pre.gain,
    }
    if pre.p is not None and pre.p.gm_p > 0:
        terms["PMOS pair thermal"] = (pre.p.gain_p / pre.gain) * math.sqrt(pre.p.sid_p / (pre.p.gm_p ** 2 * pre.t1))
    return Noise({k: v * 1e6 for k, v in terms.items()})


@dataclass(frozen=True)
class Standby:
    clk_low_nA: float
    clk_high_nA: float
    paths: dict[str, dict[str, float]]

    @property
    def idd_nA(self) -> float:
        return max(self.clk_low_nA, self.clk_high_nA)


def stopped_states(dv: Devices) -> dict[str, dict[str, float]]:
    """Node voltages of the two stopped states (a decision at +1 mV; the -1 mV states mirror them)."""
    c = dv.cond
    vdd, vcm = c.vdd, c.vcm
    vth_in = dv.op(member("n_pair"), vgs=vcm, vds=0.5, vsb=0.3)["vth"]
    vth_ms = dv.op(member("switch"), vgs=vdd / 2, vds=0.5, vsb=0.6)["vth"]
    vth_lp = dv.op(member("latch_p"), vgs=vdd / 2, vds=vdd / 2)["vth"]
    rails = {"vdd": vdd, "vss": 0.0, "inp": vcm, "inn": vcm}
    low = {**rails, "clk": 0.0, "clkb": vdd, "fn": vdd, "fp": vdd, "xn": vdd - vth_ms, "xp": vdd - vth_ms,
           "tail": max(0.0, vcm - vth_in), "outp": 0.0, "outn": 0.0, "ltail": vth_lp}
    high = {**rails, "clk": vdd, "clkb": 0.0, "fn": vdd, "fp": 0.0, "xn": 0.0, "xp": 0.0, "tail": 0.0,
            "outp": vdd, "outn": 0.0, "ltail": vdd}
    if has_p_path(dv.design):
        # tailp falls through the PMOS pair in reset until the pair carries only MT1p's leakage: taken at
        # vcm (the most voltage across MT1p; the pair's own channel is not counted, see standby)
        low.update(gn=0.0, gp=0.0, tailp=vcm)
        high.update(gn=vdd, gp=vdd, tailp=vdd)
    return {"clk low": low, "clk high": high}


def standby(dv: Devices) -> Standby:
    """Supply current with the clock stopped, the larger of the two stopped states (a decision at
    +1 mV; the -1 mV states are their mirror images): the sum over devices of
    - the channel current of each device that is off (|VGS| under 0.1 V) with a voltage across it;
    - the leakage of each diffusion (drain and source) reverse-biased against its bulk, read from the
      tables' drain-junction current at that reverse bias (the kit's W x 0.29 um diffusions).
    Node voltages: clk low (reset): fn, fp at vdd, xn, xp a switch threshold below, the tail at vcm
    less the pair's VT, outputs low, ltail about |VT| of the latch PMOS; clk high (decided, outp
    high): fp, xn, xp, tail and outn low, fn, outp and ltail at vdd. The slow charging of the tail
    through the pair after the clock stops (a current that falls as 1/t, designs/dtdc/README.md) is
    left out: it is not a leakage."""
    paths: dict[str, dict[str, float]] = {}
    for state, v in stopped_states(dv).items():
        out: dict[str, float] = {}
        for d in dv.design.devices:
            if any(n not in v for n in d.nets()):
                raise SitlatchError(f"{d.name}: a net of {d.nets()} has no voltage in the {state} state")
            sign = -1.0 if d.is_p else 1.0
            vd, vg, vs, vb = (sign * v[n] for n in d.nets())
            lo, hi = (vs, vd) if vs <= vd else (vd, vs)
            vgs = vg - lo
            if d.name in TOPOLOGY.groups["p_pair"] and state == "clk low":
                pass  # in series with MT1p, which is off: MT1p's leakage is the path's current
            elif vgs < 0.1 and hi - lo > VDS_MIN:
                # a reverse body bias past the tables' last VSB is read there: that can only overstate the leakage
                vsb = min(max(0.0, lo - vb), gmid.GRID.vsb[-1])
                out[f"{d.name} channel"] = dv.op(d.name, vgs=max(0.0, vgs), vds=hi - lo, vsb=vsb)["id"]
            for term, vn in (("drain", vd), ("source", vs)):
                rev = vn - vb
                if rev > VDS_MIN:
                    out[f"{d.name} {term} junction"] = dv.op(d.name, vgs=0.0, vds=rev)["ibd"]
        paths[state] = {k: x * 1e9 for k, x in out.items()}
    return Standby(sum(paths["clk low"].values()), sum(paths["clk high"].values()), paths)


@dataclass(frozen=True)
class Reset:
    t_f_ps: float  # the winning preamp node (and its x node) from ground back to vdd through MP1
    t_out_ps: float  # the winning output from vdd back to ground through MRN2, once fp is up
    t_g_ps: float  # gn or gp from vdd back to ground through MR1p (complementary input only)
    t_hold_ps: float = 0.0  # the winner's node held low by MH until gn has fallen (complementary input only)

    @property
    def reset_ps(self) -> float:
        return max(self.t_hold_ps + self.t_f_ps + self.t_out_ps, self.t_g_ps)


def reset(dv: Devices) -> Reset:
    """Time the reset phase needs to undo a decision, each swing to 90%: the winner's preamp node
    (C_f + C_x, the x node recharged through the switch, and half the tail's charge, which the pair
    carries up from both sides) from ground towards vdd through MP1 (|VGS| =
    vdd, the current read at the voltage left across it as the node rises); then the winning output
    (C_out) from vdd towards ground through MRN2 (gate at vdd once fp is up); gn or gp through MR1p. A reset that does not finish within
    the half period leaves the last decision on the nodes, and the next decision repeats it (found in
    the sized design's extracted delay bench at ss -40 C, vcm 1.2 V: fp 1.52 V against fn 1.76 V at the
    end of reset, designs/dtdc/README.md). The clock's fall and the last 10% are left out; the sizer
    holds the sum well under the half period. With the complementary input the winner's node only
    starts to rise once gn has fallen below MH1's threshold (g_fall), which comes first."""
    c = dv.cond
    vdd = c.vdd
    pre = preamp(dv)
    lat = latch(dv)

    def swing_time(cap: float, name: str) -> float:
        """C times the integral of dv / I over the swing to 90%, I read at the voltage left across the
        device (saturation first, then triode), by the midpoint rule on 9 steps."""
        steps = 9
        total = 0.0
        for k in range(steps):
            v = (k + 0.5) / steps * 0.9 * vdd  # the node's progress
            i = dv.op(name, vgs=vdd, vds=max(VDS_MIN, vdd - v))["id"]
            if i <= 0:
                raise SitlatchError(f"{name}: no current to reset its node")
            total += cap * (0.9 * vdd / steps) / i
        return total

    # the tail node is recharged through the pair from both sides in reset, to vcm less the pair's VT:
    # half its charge counted on the winner's side, as an equivalent capacitance over the node's swing
    vth_in = dv.op(member("n_pair"), vgs=c.vcm, vds=0.5, vsb=0.3)["vth"]
    v_tail_reset = max(0.0, c.vcm - vth_in)
    c_tail = (2 * dv.csource(member("n_pair"), vgs=c.vcm - pre.v_tail, vds=vdd / 2 - pre.v_tail, vsb=pre.v_tail)
              + dv.cdrain(member("tail"), vgs=0, vds=max(v_tail_reset, VDS_MIN)) + c.wire("tail"))
    c_tail_eq = 0.5 * c_tail * v_tail_reset / (0.9 * vdd)
    t_f = swing_time(pre.c_f + pre.c_x + c_tail_eq, member("reset"))
    t_out = swing_time(lat.c_out, member("latch_reset", 1))
    t_g = swing_time(pre.p.c_g, member("g_reset")) if pre.p is not None else 0.0
    fall = g_fall(dv)
    return Reset(t_f * 1e12, t_out * 1e12, t_g * 1e12, (fall.t_clkb + fall.t_g) * 1e12)


def summary(design: Design, cond: Condition, mismatch: Mismatch | None = None) -> dict[str, float]:
    """Every predicted figure of one condition, named as the benches name theirs."""
    dv = Devices(design, cond)
    out = {"delay_ps": delay(dv).delay_ps, "energy_fJ": energy(dv).energy_fJ, "idd_nA": standby(dv).idd_nA,
           "vn_uV": noise(dv).sigma_uV}
    if mismatch is not None:
        out["vos_sigma_mV"] = offset(dv, mismatch).sigma_mV
    return out


# figures the sizer reads
def delay_ps(dv: Devices, mismatch: Mismatch) -> float:
    return delay(dv).delay_ps


def energy_fJ(dv: Devices, mismatch: Mismatch) -> float:
    return energy(dv).energy_fJ


def noise_uV(dv: Devices, mismatch: Mismatch) -> float:
    return noise(dv).sigma_uV


def idd_nA(dv: Devices, mismatch: Mismatch) -> float:
    return standby(dv).idd_nA


def reset_ps(dv: Devices, mismatch: Mismatch) -> float:
    return reset(dv).reset_ps


def offset_mV(dv: Devices, mismatch: Mismatch) -> float:
    return offset(dv, mismatch).sigma_mV


def offset_3sigma_mV(dv: Devices, mismatch: Mismatch) -> float:
    return 3 * offset(dv, mismatch).sigma_mV


EQUATIONS = Equations(
    condition=Condition,
    devices=Devices,
    figures=(
        Figure("delay", "delay", delay_ps),
        Figure("energy", "energy", energy_fJ),
        Figure("noise", "noise", noise_uV),
        Figure("standby", "standby_current", idd_nA),
        Figure("reset", "reset_ps", reset_ps, limit=1e12 / (2 * Condition().f_clk) * RESET_FRACTION, vcms=(0.6, 1.2)),
        Figure("offset", "offset_sigma", offset_mV),
        # no systematic offset is predicted, so the 3 sigma row is three times the sigma
        Figure("offset3", "offset_3sigma", offset_3sigma_mV),
    ),
    objective="energy",
)

TOPOLOGY = Topology(
    name="dtdc",
    title="low-power double-tail dynamic comparator (dtdc), complementary input",
    origin="sitlatch size dtdc: the input-stage study's complementary input (designs/dtdc/README.md)",
    ports=("clk", "inp", "inn", "outp", "outn", "vdd", "vss"),
    devices=(
        Part("MT1", "nfet_01v8", "tail", "clk", "vss", "NMOS preamp tail, on while clk is high"),
        Part("M1", "nfet_01v8_lvt", "xn", "inn", "tail", "NMOS input device of inn; discharges fn through MS1"),
        Part("M2", "nfet_01v8_lvt", "xp", "inp", "tail", "NMOS input device of inp; discharges fp through MS2"),
        Part("MS1", "nfet_01v8", "fn", "fp", "xn",
             "switch above M1, opened by fp falling: cuts the path MC1-M1 once fp is low (review R1)"),
        Part("MS2", "nfet_01v8", "fp", "fn", "xp",
             "switch above M2, opened by fn falling: cuts the path MC2-M2 once fn is low (review R1)"),
        Part("MP1", "pfet_01v8", "fn", "clk", "vdd", "reset of fn to vdd while clk is low"),
        Part("MP2", "pfet_01v8", "fp", "clk", "vdd", "reset of fp to vdd while clk is low"),
        Part("MC1", "pfet_01v8", "fn", "fp", "vdd", "control device: pulls fn back to vdd once fp falls"),
        Part("MC2", "pfet_01v8", "fp", "fn", "vdd", "control device: pulls fp back to vdd once fn falls"),
        Part("MT1p", "pfet_01v8", "tailp", "clkb", "vdd", "PMOS preamp tail, on while clk is high (gate clkb)"),
        Part("M1p", "pfet_01v8_lvt", "gn", "inp", "tailp",
             "PMOS input device of inp; charges gn, the gate of fn's helper"),
        Part("M2p", "pfet_01v8_lvt", "gp", "inn", "tailp",
             "PMOS input device of inn; charges gp, the gate of fp's helper"),
        Part("MR1p", "nfet_01v8", "gn", "clkb", "vss", "reset of gn to ground while clk is low"),
        Part("MR2p", "nfet_01v8", "gp", "clkb", "vss", "reset of gp to ground while clk is low"),
        Part("MH1", "nfet_01v8", "xn", "gn", "vss", "helper: pulls xn (and fn through MS1) down as gn rises"),
        Part("MH2", "nfet_01v8", "xp", "gp", "vss", "helper: pulls xp (and fp through MS2) down as gp rises"),
        Part("MT2", "pfet_01v8", "ltail", "clkb", "vdd", "latch tail, on while clk is high (gate clkb)"),
        Part("MRP1", "pfet_01v8", "outn", "fn", "ltail", "latch input PMOS: lifts outn as fn falls"),
        Part("MRP2", "pfet_01v8", "outp", "fp", "ltail", "latch input PMOS: lifts outp as fp falls"),
        Part("MLP1", "pfet_01v8", "outn", "outp", "ltail", "latch PMOS of outn"),
        Part("MLP2", "pfet_01v8", "outp", "outn", "ltail", "latch PMOS of outp"),
        Part("MLN1", "nfet_01v8", "outn", "outp", "vss", "latch NMOS of outn"),
        Part("MLN2", "nfet_01v8", "outp", "outn", "vss", "latch NMOS of outp"),
        Part("MRN1", "nfet_01v8", "outn", "fn", "vss", "latch reset NMOS: holds outn low while fn is high"),
        Part("MRN2", "nfet_01v8", "outp", "fp", "vss", "latch reset NMOS: holds outp low while fp is high"),
        Part("MIP", "pfet_01v8", "clkb", "clk", "vdd", "clock inverter PMOS"),
        Part("MIN", "nfet_01v8", "clkb", "clk", "vss", "clock inverter NMOS"),
    ),
    groups={
        "tail": ("MT1",), "n_pair": ("M1", "M2"), "switch": ("MS1", "MS2"), "reset": ("MP1", "MP2"),
        "control": ("MC1", "MC2"), "tailp": ("MT1p",), "p_pair": ("M1p", "M2p"), "g_reset": ("MR1p", "MR2p"),
        "helper": ("MH1", "MH2"), "latch_tail": ("MT2",), "latch_in": ("MRP1", "MRP2"),
        "latch_p": ("MLP1", "MLP2"), "latch_n": ("MLN1", "MLN2"), "latch_reset": ("MRN1", "MRN2"),
        "inverter": ("MIP", "MIN"),
    },
    # the first cut's sizes, which the input-stage study found adequate
    fixed={
        "MS1": (4.0, 0.15), "MS2": (4.0, 0.15), "MP1": (1.0, 0.25), "MP2": (1.0, 0.25), "MC1": (1.0, 0.25),
        "MC2": (1.0, 0.25), "MR1p": (0.5, 0.15), "MR2p": (0.5, 0.15), "MT2": (4.0, 0.25), "MLP1": (2.0, 0.25),
        "MLP2": (2.0, 0.25), "MLN1": (1.0, 0.15), "MLN2": (1.0, 0.15), "MRN1": (1.0, 0.15), "MRN2": (1.0, 0.15),
        "MIP": (2.0, 0.25), "MIN": (1.0, 0.15),
    },
    variables=(
        Variable("n_pair_w_um", ("M1", "M2"), "w", 2.0, 24.0),
        Variable("n_pair_l_um", ("M1", "M2"), "l", 0.35, 1.0),
        Variable("p_pair_w_um", ("M1p", "M2p"), "w", 2.0, 24.0),
        Variable("p_pair_l_um", ("M1p", "M2p"), "l", 0.35, 1.0),
        Variable("tail_w_um", ("MT1",), "w", 1.0, 8.0),
        Variable("tailp_w_um", ("MT1p",), "w", 1.0, 8.0),
        Variable("helper_w_um", ("MH1", "MH2"), "w", 0.5, 4.0),
        Variable("latch_in_w_um", ("MRP1", "MRP2"), "w", 1.0, 4.0),
        Variable("reset_w_um", ("MP1", "MP2"), "w", 1.0, 6.0),
        Variable("g_reset_w_um", ("MR1p", "MR2p"), "w", 0.42, 2.0),
    ),
    lengths={"MT1": 0.15, "MT1p": 0.25, "MH1": 0.15, "MH2": 0.15, "MRP1": 0.25, "MRP2": 0.25, "MP1": 0.25,
             "MP2": 0.25},
    split=("MT1", "MT1p", "MT2", "MIP", "MIN"),
    # the latch, the clock inverter and the devices on fn and fp stand in the upper tier and the two preamps in
    # the lower, so only fn, fp, clk and clkb pass between the tiers
    rows={
        "n": ("MIN/2", "MLN1:MLN2", "MRN1:MRN2"),
        "p": ("MIP/2", "MT2/2", "MLP1:MLP2", "MRP1:MRP2", "MC1:MC2", "MP1:MP2"),
        "n_low": ("MR1p:MR2p", "MH1:MH2", "MS1:MS2", "MT1/2", "M1|M2"),
        "p_low": ("MT1p/2", "M1p|M2p"),
    },
    equations=EQUATIONS,
)

# the first cut, NMOS input only, kept for its layout
FIRST_CUT = TOPOLOGY.without(
    P_PATH,
    title="low-power double-tail dynamic comparator (dtdc), first cut",
    origin="first cut by hand calculation (designs/dtdc/README.md, section 'First-cut sizes')",
    rows={
        "n": ("MIN/2", "MRN1:MRN2", "MLN1:MLN2", "MS1:MS2", "MT1/2", "M1|M2"),
        "p": ("MIP/2", "MT2/2", "MRP1:MRP2", "MLP1:MLP2", "MC1:MC2", "MP1:MP2"),
    },
)
TOPOLOGIES = (TOPOLOGY, FIRST_CUT)
