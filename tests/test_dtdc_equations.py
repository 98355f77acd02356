"""The dtdc equations (sitlatch.topologies.dtdc), each compared once with ngspice on the first cut's
schematic at tt, 27 C, vcm 0.9 V. The first cut's design point and xschem netlist are kept in
tests/cases/dtdc_first_cut/, and the benches are the committed bench decks (build/dtdc/benches) with
that netlist in place of the block's. Without the gm/ID tables in build/tables the tests fail, they
do not skip.

A prediction twice or half as large must leave each band. Where the equations sit off the
simulation the test's docstring says by how much.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError, ngspice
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


# ---------------------------------------------------------------- delay

def test_delay_against_the_schematic_delay_bench(dv: eq.Devices, tmp_path: Path) -> None:
    """The equations read 312 ps against the bench's 438 ps (0.71): the regeneration reads short.
    Band [0.55, 1.3]: a prediction twice (1.42) or half (0.36) as large fails."""
    sim = bench("delay", tmp_path).measures["delay_ps"]
    pred = eq.delay(dv).delay_ps
    assert 0.55 < pred / sim < 1.3, (pred, sim)


def test_delay_grows_as_the_overdrive_falls(dv: eq.Devices) -> None:
    assert eq.delay(dv, 1e-4).delay_ps > eq.delay(dv, 1e-3).delay_ps > eq.delay(dv, 1e-2).delay_ps


# ---------------------------------------------------------------- energy

def test_energy_against_the_schematic_energy_bench(dv: eq.Devices, tmp_path: Path) -> None:
    """Band [0.6, 1.4] around the bench's energy_fJ; the clock term alone against e_clk_fJ in [0.5, 1.5]."""
    res = bench("energy", tmp_path)
    e = eq.energy(dv)
    assert 0.6 < e.energy_fJ / res.measures["energy_fJ"] < 1.4, (e.terms_fJ, res.measures["energy_fJ"])
    clock = e.terms_fJ["clk"]
    assert 0.5 < clock / res.measures["e_clk_fJ"] < 1.5, (clock, res.measures["e_clk_fJ"])


# ---------------------------------------------------------------- standby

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


# ---------------------------------------------------------------- offset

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


# ---------------------------------------------------------------- noise

def test_pair_thermal_noise_against_dot_noise(dv: eq.Devices, tmp_path: Path) -> None:
    """The pair term's input-referred density 8 k T gamma / gm (two devices, one-sided) against a
    .noise of the input pair alone at the preamp's bias (tail and drains held by ideal sources, the
    drain-current difference read by a current-controlled source), within [0.7, 1.4]. GAMMA was read off
    this same run (sitlatch.topologies.dtdc), so this holds the formula's factors (8 k T, one gm per
    device, two devices) and the bias; a missing 2 or a wrong gm fails."""
    pre = eq.preamp(dv)
    d = dv.dev("M1")
    inst = f"sky130_fd_pr__{d.flavour} W={d.w:g} L={d.l:g} nf={d.nf}"
    deck = "\n".join([
        "* input pair noise", ngspice.header("tt", 27),
        f"Vt tail 0 {pre.v_tail:.4f}", "Vd1 d1 0 0.9", "Vd2 d2 0 0.9",
        "Vcm cm 0 0.9", "Vin vd 0 dc 0 ac 1", "Ep inp cm vd 0 0.5", "En inn cm vd 0 -0.5",
        f"XM1 m1 inn tail 0 {inst}", f"XM2 m2 inp tail 0 {inst}",
        "Vm1 d1 m1 0", "Vm2 d2 m2 0", "H1 out 0 Vm1 1", "H2 out2 out Vm2 -1",
        ".noise v(out2) Vin dec 5 1e8 1e9",
        ".control", "run", "setplot noise1", "let s_in = mean(inoise_spectrum)",
        "print s_in", ".endc", ".end"])
    res = ngspice.run(deck, tmp_path, name="pair_noise")
    s_sim = res.measures["s_in"] ** 2  # V^2/Hz, input-referred, differential
    kt = eq.K_B * 300.15
    s_pred = 8 * kt * eq.GAMMA / pre.gm
    assert 0.7 < s_pred / s_sim < 1.4, (s_pred, s_sim)


def test_noise_terms(dv: eq.Devices) -> None:
    n = eq.noise(dv)
    pre = eq.preamp(dv)
    kt = eq.K_B * 300.15
    assert n.terms_uV["pair thermal"] == pytest.approx(1e6 * math.sqrt(4 * kt * eq.GAMMA / (pre.gm * pre.t1)))
    assert n.terms_uV["reset kT/C on fn, fp"] == pytest.approx(1e6 * math.sqrt(2 * kt / (pre.c_f + pre.c_x)) / pre.gain)


# ---------------------------------------------------------------- errors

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


# ---------------------------------------------------------------- reset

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
