from __future__ import annotations

import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sitlatch import SitlatchError, kit, ngspice
from sitlatch.design import load
from sitlatch.topologies import dtdc as eq

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = ROOT / "tests" / "cases" / "dtdc_first_cut"
NETLIST = FIRST_CUT / "dtdc.spice"
BENCHES = ROOT / "build" / "dtdc" / "benches"
SUBCKT = re.compile(r"^\.subckt dtdc\b.*?^\.ends\b[^\n]*$", re.M | re.S)
COND = eq.Condition("tt", 27, vcm=0.9)


@pytest.fixture(scope="module")
def dv() -> eq.Devices:
    return eq.Devices(load(FIRST_CUT / "design.toml"), COND)


def bench(name: str, tmp: Path, extra: str = "") -> ngspice.Result:
    """A committed bench deck at tt, 27 C, with the first cut's subcircuit in place of the block's (and
    extra lines, such as measures, before its .end)."""
    text = (BENCHES / f"{name}.spice").read_text()
    if extra:
        head, sep, tail = text.rpartition("\n.end")
        if not sep:
            raise SitlatchError(f"{BENCHES / name}.spice: no .end")
        text = f"{head}\n{extra}{sep}{tail}"
    if len(SUBCKT.findall(text)) != 1:
        raise SitlatchError(f"{BENCHES / name}.spice: not one .subckt dtdc")
    first = SUBCKT.findall(NETLIST.read_text())
    if len(first) != 1:
        raise SitlatchError(f"{NETLIST}: not one .subckt dtdc")
    text = SUBCKT.sub(lambda _: first[0], text)
    title, body = text.split("\n", 1)
    return ngspice.run(f"{title}\n{ngspice.header('tt', 27)}{body}", tmp, name=name)


def subckt(patch: tuple[str, str] | None = None) -> str:
    """The schematic's subcircuit, with one instance line's start replaced (a VT shift injected)."""
    text = NETLIST.read_text()
    if patch:
        old, new = patch
        if old not in text:
            raise SitlatchError(f"{NETLIST}: no '{old}'")
        text = text.replace(old, new, 1)
    return text


def staircase_crossing_mV(tmp: Path, name: str, patch: tuple[str, str] | None) -> float:
    """The input difference (inp - inn, mV) at which outp first wins, on a staircase from -8 to +8 mV in
    0.5 mV steps, one decision a step (5 ns cycles, inputs changed while clk is low), at tt, vcm 0.9."""
    steps = [-8 + 0.5 * k for k in range(33)]
    pwl_p, pwl_n = ["0 0.9"], ["0 0.9"]
    for k, s in enumerate(steps):
        t = 5 * (k + 1) - 1.0  # ns, clk is low from 2.5 to 5 ns of each cycle
        pwl_p += [f"{t:g}n {0.9 + s / 2000:.6f}", f"{t + 0.8:g}n {0.9 + s / 2000:.6f}"]
        pwl_n += [f"{t:g}n {0.9 - s / 2000:.6f}", f"{t + 0.8:g}n {0.9 - s / 2000:.6f}"]
    meas = [f".meas tran o{k} find v(outp) at={5 * (k + 1) + 2.4:g}n" for k in range(len(steps))]
    meas += [f".meas tran n{k} find v(outn) at={5 * (k + 1) + 2.4:g}n" for k in range(len(steps))]
    deck = "\n".join([
        f"* dtdc staircase {name}", ngspice.header("tt", 27), subckt(patch),
        "Vdd vdd 0 1.8", "Vss vss 0 0", "Vck clk 0 pulse(0 1.8 0 50p 50p 2.45n 5n)",
        "Vinp inp 0 pwl(" + " ".join(pwl_p) + ")", "Vinn inn 0 pwl(" + " ".join(pwl_n) + ")",
        "xdut clk inp inn outp outn vdd vss dtdc", "Cp outp 0 20f", "Cn outn 0 20f",
        f".tran 5p {5 * (len(steps) + 1)}n", *meas, ".end"])
    res = ngspice.run(deck, tmp, name=name)
    wins = [res.measures[f"o{k}"] > 0.9 > res.measures[f"n{k}"] for k in range(len(steps))]
    loses = [res.measures[f"n{k}"] > 0.9 > res.measures[f"o{k}"] for k in range(len(steps))]
    if not all(w or lo for w, lo in zip(wins, loses)):
        raise SitlatchError(f"{name}: a decision left both outputs on one side of vdd/2")
    first = next((k for k, w in enumerate(wins) if w), None)
    if first is None or first == 0 or not all(wins[first:]):
        raise SitlatchError(f"{name}: outp does not win from one step on ({wins})")
    return steps[first] - 0.25  # halfway between the last losing and the first winning step


# delay

def test_delay_against_the_schematic_delay_bench(dv: eq.Devices, tmp_path: Path) -> None:
    """The equations read 312 ps against the bench's 438 ps (0.71): the regeneration reads short.
    Band [0.55, 1.3]: a prediction twice (1.42) or half (0.36) as large fails."""
    sim = bench("delay", tmp_path).measures["delay_ps"]
    pred = eq.delay(dv).delay_ps
    assert 0.55 < pred / sim < 1.3, (pred, sim)


def test_delay_grows_as_the_overdrive_falls(dv: eq.Devices) -> None:
    assert eq.delay(dv, 1e-4).delay_ps > eq.delay(dv, 1e-3).delay_ps > eq.delay(dv, 1e-2).delay_ps


# energy

def test_energy_against_the_schematic_energy_bench(dv: eq.Devices, tmp_path: Path) -> None:
    """Band [0.6, 1.4] around the bench's energy_fJ; the clock term alone against e_clk_fJ in [0.5, 1.5]."""
    res = bench("energy", tmp_path)
    e = eq.energy(dv)
    assert 0.6 < e.energy_fJ / res.measures["energy_fJ"] < 1.4, (e.terms_fJ, res.measures["energy_fJ"])
    clock = e.terms_fJ["clk"]
    assert 0.5 < clock / res.measures["e_clk_fJ"] < 1.5, (clock, res.measures["e_clk_fJ"])


# the sized complementary design, kept as a case, against its schematic's energy bench with a 0 V source
# at the sources of MH1, MH2, MRN1 and MRN2: the energy terms only the complementary input has, and the
# latch's fight
COMPLEMENTARY = ROOT / "tests" / "cases" / "dtdc_complementary"
SENSED = ("MH1", "MH2", "MRN1", "MRN2")
G_FALL_TO_V = 0.61


def sensed_energy_run(tmp: Path) -> tuple[ngspice.Result, dict[str, float]]:
    """The energy bench on the complementary schematic, and per comparison (fJ, times vdd): the charge
    through MH1+MH2 while clk is low (the crowbar), through MRN1+MRN2 while clk is high (the latch's
    fight), and the mean peak of gn and gp (V)."""
    text = (COMPLEMENTARY / "dtdc.spice").read_text()
    subs = SUBCKT.findall(text)
    if len(subs) != 1:
        raise SitlatchError(f"{COMPLEMENTARY}/dtdc.spice: not one .subckt dtdc")
    sub = subs[0]
    for name in SENSED:
        line = re.compile(rf"^(X{name} \S+ \S+) vss ", re.M)
        if len(line.findall(sub)) != 1:
            raise SitlatchError(f"{COMPLEMENTARY}/dtdc.spice: no X{name} with its source on vss")
        sub = line.sub(lambda m: f"{m.group(1)} s_{name.lower()} ", sub)
        sub = sub.replace("\n.ends", f"\nV{name.lower()} s_{name.lower()} vss 0\n.ends")
    deck = (BENCHES / "energy.spice").read_text()
    if len(SUBCKT.findall(deck)) != 1:
        raise SitlatchError(f"{BENCHES}/energy.spice: not one .subckt dtdc")
    deck = SUBCKT.sub(lambda _: sub, deck)
    title, body = deck.split("\n", 1)
    res = ngspice.run(f"{title}\n{ngspice.header('tt', 27)}{body}", tmp, name="energy")
    w = res.raw()
    t, clk = w["time"], w["v(clk)"]
    inside = (t >= 10e-9) & (t <= 50e-9)
    low, high = inside & (clk < 0.9), inside & (clk >= 0.9)

    def fj(names: tuple[str, ...], mask) -> float:
        total = sum(np.trapezoid(np.where(mask, w[f"i(v.xdut.v{n.lower()})"], 0.0), t) for n in names)
        return float(total) * 1.8 / 8 * 1e15

    peaks = [float(w[f"v(xdut.{g})"][(t >= 5e-9 * k) & (t < 5e-9 * (k + 1))].max())
             for k in range(2, 10) for g in ("gn", "gp")]
    # from clk falling through vdd/2 until both g nodes are below MH's threshold (0.61 V at tt by the tables)
    g_max = np.maximum(w["v(xdut.gn)"], w["v(xdut.gp)"])
    falls = []
    for k in range(2, 10):
        start = np.nonzero((t > 5e-9 * k + 2e-9) & (clk < 0.9))[0][0]
        below = np.nonzero(g_max[start:] < G_FALL_TO_V)[0]
        if not len(below):
            raise SitlatchError(f"cycle {k}: gn, gp never fall below {G_FALL_TO_V} V")
        falls.append((t[start + below[0]] - t[start]) * 1e12)
    return res, {"crowbar": fj(("MH1", "MH2"), low), "latch_fight": fj(("MRN1", "MRN2"), high),
                 "g_peak": sum(peaks) / len(peaks), "g_fall_ps": sum(falls) / len(falls)}


@pytest.fixture(scope="module")
def sensed(tmp_path_factory: pytest.TempPathFactory) -> tuple[ngspice.Result, dict[str, float]]:
    return sensed_energy_run(tmp_path_factory.mktemp("sensed"))


@pytest.fixture(scope="module")
def dv_c() -> eq.Devices:
    return eq.Devices(load(COMPLEMENTARY / "design.toml"), COND)


def test_reset_crowbar_against_the_sensed_energy_bench(dv_c: eq.Devices, sensed) -> None:
    """The equations read 96.6 fJ against 76.0 fJ through MH1 and MH2 in reset (1.27; at ff_hot, vcm
    0.6 V, 202 against 183 fJ). Band [0.7, 1.8]: twice (2.54) or half (0.64) fails."""
    pred = eq.reset_crowbar(dv_c) * 1.8 * 1e15
    assert 0.7 < pred / sensed[1]["crowbar"] < 1.8, (pred, sensed[1])


def test_latch_fight_against_the_sensed_energy_bench(dv_c: eq.Devices, sensed) -> None:
    """The equations read 29.6 fJ against 22.4 fJ through MRN1 and MRN2 in evaluation (1.32; at ff_hot,
    vcm 0.6 V, 70.7 against 89.3 fJ). Band [0.7, 1.9]: twice (2.64) or half (0.66) fails."""
    pred = eq.latch_fight(dv_c) * 1.8 * 1e15
    assert 0.7 < pred / sensed[1]["latch_fight"] < 1.9, (pred, sensed[1])


def test_g_swing_against_the_sensed_energy_bench(dv_c: eq.Devices, sensed) -> None:
    """gn and gp reach 1.78 V; the equations read vdd. Band [0.9, 1.1]."""
    assert 0.9 < eq.g_swing(dv_c) / sensed[1]["g_peak"] < 1.1, (eq.g_swing(dv_c), sensed[1])


def test_g_fall_against_the_sensed_energy_bench(dv_c: eq.Devices, sensed) -> None:
    """clkb's rise and gn's fall to MH1's threshold, which hold the winner's node low at the start of
    reset: the equations read 225 ps against 320 ps (0.70). Band [0.55, 1.3]: twice (1.41) or half
    (0.35) fails."""
    assert eq.vt_cc(dv_c, "MH1", vds=0.9) == pytest.approx(G_FALL_TO_V, abs=0.01)
    fall = eq.g_fall(dv_c)
    pred = (fall.t_clkb + fall.t_g) * 1e12
    assert 0.55 < pred / sensed[1]["g_fall_ps"] < 1.3, (pred, sensed[1])


def test_complementary_energy_against_its_schematic_energy_bench(dv_c: eq.Devices, sensed) -> None:
    """The equations read 637 fJ against the bench's 753 fJ (0.85; at ff_hot, vcm 0.6 V, 925 against
    1095 fJ). Band [0.6, 1.4], as for the first cut."""
    e = eq.energy(dv_c)
    assert 0.6 < e.energy_fJ / sensed[0].measures["energy_fJ"] < 1.4, (e.terms_fJ, sensed[0].measures)


def test_first_cut_has_no_crowbar_term(dv: eq.Devices) -> None:
    assert eq.reset_crowbar(dv) == 0.0 and "crowbar" not in eq.energy(dv).terms_fJ


def test_a_partial_complementary_input_fails(dv_c: eq.Devices) -> None:
    from sitlatch.design import Design
    part = Design(**{**dv_c.design.__dict__, "devices": tuple(d for d in dv_c.design.devices if d.name != "MR2p")})
    with pytest.raises(SitlatchError, match="complementary input needs"):
        eq.reset_crowbar(eq.Devices(part, COND))


@pytest.mark.parametrize("which", ["first cut", "complementary"])
def test_the_equations_find_devices_by_their_group(which: str, dv: eq.Devices, dv_c: eq.Devices,
                                                   monkeypatch: pytest.MonkeyPatch) -> None:
    """The input pair renamed in the design and in the group gives the same figures; renamed in the design
    alone, it is missed by name."""
    base = dv if which == "first cut" else dv_c
    names = dict(zip(eq.TOPOLOGY.groups["n_pair"], ("MA", "MB")))
    renamed = dataclasses.replace(base.design, devices=tuple(
        dataclasses.replace(d, name=names.get(d.name, d.name)) for d in base.design.devices))

    def figures(d: eq.Devices) -> tuple[float, ...]:
        def mm(flavour: str, w: float, l: float) -> tuple[float, float]:
            return 0.01, 0.01

        return (eq.delay(d).delay_ps, eq.energy(d).energy_fJ, eq.noise(d).sigma_uV, eq.standby(d).idd_nA,
                eq.reset(d).reset_ps, eq.offset(d, mm).sigma_mV)

    with pytest.raises(SitlatchError, match="no device M1"):
        figures(eq.Devices(renamed, COND))
    expected = figures(eq.Devices(base.design, COND))
    groups = {**eq.TOPOLOGY.groups, "n_pair": ("MA", "MB")}
    monkeypatch.setattr(eq, "TOPOLOGY", SimpleNamespace(groups=groups))
    assert figures(eq.Devices(renamed, COND)) == expected


# standby

def standby_op(tmp: Path, clk: float, nodeset: str) -> float:
    deck = "\n".join([
        "* dtdc stopped state", ngspice.header("tt", 27), subckt(),
        "Vdd vdd 0 1.8", "Vss vss 0 0", f"Vck clk 0 {clk}", "Vinp inp 0 0.9005", "Vinn inn 0 0.8995",
        "xdut clk inp inn outp outn vdd vss dtdc", nodeset,
        ".control", "op", "print -i(Vdd)", "let idd_a = -i(Vdd)", "print idd_a", ".endc", ".end"])
    return ngspice.run(deck, tmp, name=f"standby_{int(clk)}").measures["idd_a"]


def test_standby_against_an_op_of_each_stopped_state(dv: eq.Devices, tmp_path: Path) -> None:
    """clk low: the reset state is not metastable, a bare .op serves. clk high: the decided state (outp
    high, fp low) held by .nodeset. Each state within a factor of 1.6 of the equations' leakage sum."""
    st = eq.standby(dv)
    low = standby_op(tmp_path / "low", 0.0, "") * 1e9
    high = standby_op(tmp_path / "high", 1.8, ".nodeset v(outp)=1.8 v(outn)=0 v(xdut.fp)=0 v(xdut.fn)=1.8 "
                      "v(xdut.xp)=0 v(xdut.tail)=0 v(xdut.ltail)=1.8 v(xdut.clkb)=0") * 1e9
    assert 1 / 1.6 < st.clk_low_nA / low < 1.6, (st.paths["clk low"], low)
    assert 1 / 1.6 < st.clk_high_nA / high < 1.6, (st.paths["clk high"], high)


# offset

SWITCH_REFERRAL_MISS = ("listed miss sitlatch:equation_switch_referral: the equations refer the 20 mV shift on MS1 "
                        "to 4.07 mV at the input against the staircase's 2.5 mV (1.63, cause not found)")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=SWITCH_REFERRAL_MISS)
def test_offset_referral_of_the_switch_pair(dv: eq.Devices, tmp_path: Path) -> None:
    """A 20 mV threshold shift on MS1 (its gate driven 20 mV below fp) against the equations' MS1/MS2 term
    for a 20 mV VT difference of the pair. MS1 is weaker, so fn falls slower and outp wins at a lower
    input. Each crossing is read to 0.25 mV, which leaves the 2.5 mV move good to about 20%. The band,
    1/1.5 to 1.5 times the simulated move, fails a factor of 2 either way."""
    def switch_only(flavour: str, w: float, l: float) -> tuple[float, float]:
        return (0.02 if flavour == dv.dev("MS1").flavour else 0.0), 0.0

    pred = eq.offset(dv, switch_only).terms_mV["MS1/MS2 VT"]

    base = staircase_crossing_mV(tmp_path / "base", "base", None)
    shifted = staircase_crossing_mV(tmp_path / "ms1", "ms1",
                                    ("XMS1 fn fp xn", "Vms1 fp_ms1 fp -0.02\nXMS1 fn fp_ms1 xn"))
    moved = base - shifted
    if moved <= 0:
        pytest.fail(f"the crossing moved the wrong way: {base} mV to {shifted} mV")
    assert 1 / 1.5 < pred / moved < 1.5, (pred, moved)


def test_offset_sums_its_terms_in_quadrature(dv: eq.Devices) -> None:
    def mm(flavour: str, w: float, l: float) -> tuple[float, float]:
        return 0.01 / math.sqrt(w * l), 0.01 / math.sqrt(w * l)

    off = eq.offset(dv, mm)
    assert off.sigma_mV == pytest.approx(math.sqrt(sum(v * v for v in off.terms_mV.values())))
    assert off.terms_mV["M1/M2 VT"] == pytest.approx(10 / math.sqrt(8 * 0.5))  # 10 mV um over sqrt(WL)


# noise

def test_pair_thermal_noise_against_dot_noise(dv: eq.Devices, tmp_path: Path) -> None:
    """The pair term's input-referred density 2 S_id / gm^2 (two devices, one-sided, S_id the tables'
    white density) against a .noise of the input pair alone at the preamp's bias (tail and drains held by
    ideal sources, the drain-current difference read by a current-controlled source), within [0.9, 1.1].
    The first cut reads 4.56e-17 against 4.79e-17 V^2/Hz (0.95) at tt; a missing 2, a wrong gm or a density
    of another bias fails."""
    pre = eq.preamp(dv)
    d = dv.dev("M1")
    deck = "\n".join([
        "* input pair noise", ngspice.header("tt", 27),
        f"Vt tail 0 {pre.v_tail:.4f}", "Vd1 d1 0 0.9", "Vd2 d2 0 0.9",
        "Vcm cm 0 0.9", "Vin vd 0 dc 0 ac 1", "Ep inp cm vd 0 0.5", "En inn cm vd 0 -0.5",
        kit.mos_line("M1", "m1", "inn", "tail", "0", d.flavour, d.w, d.l, d.nf),
        kit.mos_line("M2", "m2", "inp", "tail", "0", d.flavour, d.w, d.l, d.nf),
        "Vm1 d1 m1 0", "Vm2 d2 m2 0", "H1 out 0 Vm1 1", "H2 out2 out Vm2 -1",
        ".noise v(out2) Vin dec 5 1e8 1e9",
        ".control", "run", "setplot noise1", "let s_in = mean(inoise_spectrum)",
        "print s_in", ".endc", ".end"])
    res = ngspice.run(deck, tmp_path, name="pair_noise")
    s_sim = res.measures["s_in"] ** 2  # V^2/Hz, input-referred, differential
    s_pred = 2 * pre.sid_th / pre.gm ** 2
    assert 0.9 < s_pred / s_sim < 1.1, (s_pred, s_sim)


def test_noise_terms(dv: eq.Devices) -> None:
    n = eq.noise(dv)
    pre = eq.preamp(dv)
    kt = eq.K_B * 300.15
    assert n.terms_uV["pair thermal"] == pytest.approx(1e6 * math.sqrt(pre.sid_th / (pre.gm ** 2 * pre.t1)))
    # the density's own gamma at the pair's bias, which the fixed 1.7 of before stood for
    assert 1.2 < pre.sid_th / (4 * kt * pre.gm) < 2.5
    assert n.terms_uV["reset kT/C on fn, fp"] == pytest.approx(1e6 * math.sqrt(2 * kt / (pre.c_f + pre.c_x)) / pre.gain)


def test_noise_follows_the_stored_density(monkeypatch: pytest.MonkeyPatch) -> None:
    """Four times the tables' white density doubles the pair's thermal term and leaves the kT/C terms."""
    design = load(FIRST_CUT / "design.toml")
    base = eq.noise(eq.Devices(design, COND)).terms_uV
    op = eq.Devices.op

    def scaled(self: eq.Devices, name: str, vgs: float, vds: float, vsb: float = 0.0) -> dict[str, float]:
        out = dict(op(self, name, vgs, vds, vsb))
        out["sid_th"] *= 4
        return out

    monkeypatch.setattr(eq.Devices, "op", scaled)
    more = eq.noise(eq.Devices(design, COND)).terms_uV
    assert more["pair thermal"] == pytest.approx(2 * base["pair thermal"])
    assert more["reset kT/C on fn, fp"] == pytest.approx(base["reset kT/C on fn, fp"])


# errors

def test_missing_table_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(eq.gmid, "TABLES", tmp_path)
    monkeypatch.setattr(eq.gmid, "table_path", lambda f, p, t, where=tmp_path: tmp_path / f"{f}_{p}.npz")
    fresh = eq.Devices(load(FIRST_CUT / "design.toml"), COND)
    with pytest.raises(SitlatchError, match="no such table"):
        eq.delay(fresh)


def test_unknown_device_fails(dv: eq.Devices) -> None:
    with pytest.raises(SitlatchError, match="no device MX9"):
        dv.op("MX9", 0.9, 0.9)


def test_condition_outside_the_tables_fails() -> None:
    bad = eq.Devices(load(FIRST_CUT / "design.toml"), eq.Condition("tt", 27, vcm=0.9, vdd=2.5))
    with pytest.raises(SitlatchError, match="outside the table's grid"):
        eq.delay(bad)


# reset

def test_reset_of_the_winning_node_against_the_delay_bench(dv: eq.Devices, tmp_path: Path) -> None:
    """fp, the winner of cycle 3 (+1 mV), is at ground when clk falls; the time from clk's fall through
    vdd/2 to fp's rise through 0.9 vdd against the equations' charge time through MP1. The equations
    read 473 ps against the bench's 808 ps (0.59: fp's start is slower than a charge through MP1 alone,
    while the tail fills through the pair); band [0.4, 0.85], which a factor of 2 either way leaves."""
    extra = ("\n.meas tran tfall3 when v(clk)='vdd/2' fall=3\n"
             ".meas tran tfp when v(xdut.fp)='0.9*vdd' rise=1 from=12.45n\n"
             ".meas tran reset_ps param='(tfp-tfall3)*1e12'\n")
    sim = bench("delay", tmp_path, extra).measures["reset_ps"]
    pred = eq.reset(dv).t_f_ps
    assert 0.4 < pred / sim < 0.85, (pred, sim)
