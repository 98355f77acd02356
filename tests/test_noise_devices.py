"""The ngspice tests load the kit's models and fail, never skip, when ngspice or the kit is missing."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from sitlatch import SitlatchError, kit, ngspice
from sitlatch.benches import noise as nz
from sitlatch.benches import noise_devices as nd

K_B = 1.380649e-23
FOUR_KT = 4 * K_B * 300.15

# the kit cell of the dtdc's input device M1, as the schematic netlist calls it
M1_LINE = ("XM1 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=15.52 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' "
           "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n"
           "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
M2_LINE = M1_LINE.replace("XM1 xn inn", "XM2 xp inp")


def netlist(*lines: str) -> str:
    return "\n".join(["** a cut dtdc", ".subckt dtdc clk inp inn outp outn vdd vss", *lines, ".ends", ""])


def m1() -> nd.Device:
    return nd.read_devices(netlist(M1_LINE), "m1", ("M1",))["M1"]


def at_bias(dev: nd.Device) -> nd.Device:
    """The device with its nodes renamed to d, g, s and vss, which the tests hold by ideal sources."""
    return nd.Device(dev.name, "d", "g", "s", "vss", dev.model, dev.params)


def header_text() -> str:
    """The kit's tt models as signoff's headers load them: the continuous models, read in about a second
    where the binned library takes some ten."""
    combined = kit.model_lib().parent
    files = [f"continuous/{name}.spice" for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                                                      "models_global", "models_fet")] + ["corners/tt.spice"]
    for name in files:
        if not (combined / name).is_file():
            raise SitlatchError(f"{combined / name}: missing from the kit")
    switches = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    return "\n".join([switches, *(f".include {combined / name}" for name in files), ".temp 27", ""])


BIAS = ["Vdd d 0 0.9", "Vgg g 0 dc 0.75 ac 1", "Vss s 0 0.1", "Vb vss 0 0"]
OP = "@m.xr0_0.msky130_fd_pr__nfet_01v8_lvt"


# netlist

def test_devices_are_read_with_their_nodes_as_the_bench_sees_them() -> None:
    dev = m1()
    assert (dev.d, dev.g, dev.s, dev.b) == ("xdut.xn", "inn", "xdut.tail", "vss")
    assert dev.model == "sky130_fd_pr__nfet_01v8_lvt" and not dev.pmos
    assert "nrs='0.29 / W'" in dev.params and "L=0.4" in dev.params


def test_a_missing_device_fails_naming_it() -> None:
    with pytest.raises(SitlatchError, match="no transistor M2, MT1 in"):
        nd.read_devices(netlist(M1_LINE), "cut", ("M1", "M2", "MT1"))
    assert set(nd.read_devices(netlist(M1_LINE, M2_LINE), "cut", ("M1", "M2"))) == {"M1", "M2"}


@pytest.mark.parametrize("text,word", [
    (netlist(M1_LINE).replace(".subckt dtdc", ".subckt strongarm"), "no '.subckt dtdc'"),
    (netlist(M1_LINE).replace(".ends", ""), "has no .ends"),
    (netlist(M1_LINE.replace("XM1 xn inn tail vss", "XM1 xn inn tail")), "not four nodes"),
    (netlist(M1_LINE.replace("XM1 xn inn tail vss", "XM1 xn inn L=0.4 tail vss")), "not four nodes"),
    (netlist(M1_LINE.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__res_generic_po")), "no transistor M1"),
])
def test_a_garbled_netlist_fails(text: str, word: str) -> None:
    with pytest.raises(SitlatchError, match=word):
        nd.read_devices(text, "cut", ("M1",))


def test_a_netlist_that_ngspice_refuses_fails_the_fit(tmp_path: Path) -> None:
    header = tmp_path / "header.spice"
    header.write_text(header_text())
    dev = nd.Device("M1", "d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8_lvt", "L=0.4 W=")
    with pytest.raises(SitlatchError, match="fit.sp"):
        nd.fit(header, {"M1": dev}, 1.8, 27, tmp_path)


# replicas and source

def op_deck(dev: nd.Device, factors: nd.Factors) -> str:
    points = [(0.0, 0.0), (1e-9, 1.0)]
    return "\n".join(["* replicas of M1", header_text(), *BIAS,
                      *nd.device_lines(0, dev, factors, points, 27.0),
                      ".control", "op",
                      f"let gm_replica = abs(i(Vm1_0) - i(Vm0_0))/{nd.DELTA_V:g}",
                      f"let gds_replica = abs(i(Vm2_0) - i(Vm0_0))/{nd.DELTA_V:g}",
                      f"let gm_op = {OP}[gm]", f"let gds_op = {OP}[gds]",
                      "print gm_replica gds_replica gm_op gds_op", ".endc", ".end"])


FLAT = nd.Factors((0.3, 1.8), (1.5, 1.5), 0.8, 1e-3)


def test_replica_gm_and_gds_against_the_devices_own_op(tmp_path: Path) -> None:
    res = ngspice.run(op_deck(at_bias(m1()), FLAT), tmp_path, "replicas")
    assert res.measures["gm_op"] > 1e-4
    assert res.measures["gm_replica"] / res.measures["gm_op"] == pytest.approx(1, rel=0.03, abs=0)
    assert res.measures["gds_replica"] / res.measures["gds_op"] == pytest.approx(1, rel=0.05, abs=0)


def test_a_device_that_conducts_backwards_is_read_as_it_works(tmp_path: Path) -> None:
    ahead = ngspice.run(op_deck(at_bias(m1()), FLAT), tmp_path, "ahead")
    dev = at_bias(m1())
    back = nd.Device(dev.name, dev.s, dev.g, dev.d, dev.b, dev.model, dev.params)
    behind = ngspice.run(op_deck(back, FLAT), tmp_path, "behind")
    for name in ("gm_replica", "gds_replica"):
        assert behind.measures[name] / ahead.measures[name] == pytest.approx(1, rel=1e-6, abs=0)


def test_unit_source_is_one_volt_squared_per_hertz() -> None:
    assert nz.source_density(nd.UNIT_NA, nz.TS) == pytest.approx(1.0, rel=1e-12, abs=0)


def test_source_density_against_4kt_gamma_gm_by_hand(tmp_path: Path) -> None:
    """M1 held at one bias; its noise current alone flows in Vdd (the replicas draw from their own copies).
    Hand: S = 4kT (1.5 gm + 0.8 gds) with the device's own gm and gds from .op; the current over the
    unit source must read its square root at every time point, and its density over 1 us (20k points, a
    fixed seed) must be S within 12% below 0.05/TS, where a source twice too large or too small fails."""
    dev = at_bias(m1())
    op = ngspice.run(op_deck(dev, FLAT), tmp_path, "op")
    hand = FOUR_KT * (1.5 * op.measures["gm_op"] + 0.8 * op.measures["gds_op"])
    stop = 1e-6
    points = nz.noise_points(np.random.default_rng(3), nd.UNIT_NA, [(1e-9, stop - 1e-9)])
    deck = "\n".join(["* M1's noise current", header_text(), *BIAS,
                      *nd.device_lines(0, dev, FLAT, points, 27.0),
                      ".control", "save i(Vdd) v(u_0)", f"tran {nz.TS / 2:g} {stop:g} 0 {nz.TS / 2:g}",
                      ".endc", ".end"])
    raw = ngspice.run(deck, tmp_path, "source").raw()
    current, unit = raw["i(vdd)"], raw["v(u_0)"]
    big = np.abs(unit) > 0.5 * nd.UNIT_NA
    assert np.median((current[big] / unit[big]) ** 2) / hand == pytest.approx(1, rel=0.01, abs=0)
    tu = np.arange(raw["time"][0], raw["time"][-1], nz.TS / 2)
    iu = np.interp(tu, raw["time"], current)
    seg = 2048
    p = np.mean([np.abs(np.fft.rfft(iu[k * seg:(k + 1) * seg] - iu[k * seg:(k + 1) * seg].mean())) ** 2
                 for k in range(len(iu) // seg)], axis=0) * 2 * (nz.TS / 2) / seg
    f = np.fft.rfftfreq(seg, nz.TS / 2)
    band = (f > 20e6) & (f < 0.05 / nz.TS)
    assert np.mean(p[band]) / hand == pytest.approx(1, rel=0.12, abs=0)


def test_piecewise_factor_joins_its_points_and_holds_at_the_ends() -> None:
    text = nd.piecewise("x", (0.3, 0.5, 1.0), (2.0, 1.0, 1.5))
    for x, want in ((0.1, 2.0), (0.3, 2.0), (0.4, 1.5), (0.75, 1.25), (1.0, 1.5), (1.7, 1.5)):
        expr = text.replace("x", repr(x))
        assert eval_conditional(expr) == pytest.approx(want, rel=1e-4, abs=0), x


def eval_conditional(expr: str) -> float:
    """A B source's (a < b ? c : d) in Python."""
    while "?" in expr:
        q = expr.rindex("?")
        open_ = expr.rindex("(", 0, q)
        depth, close = 0, open_
        for close in range(open_, len(expr)):
            depth += {"(": 1, ")": -1}.get(expr[close], 0)
            if depth == 0:
                break
        cond, rest = expr[open_ + 1:q], expr[q + 1:close]
        colon = rest.index(":")
        value = rest[:colon] if eval(cond) else rest[colon + 1:]
        expr = expr[:open_] + repr(float(eval(value))) + expr[close + 1:]
    return float(eval(expr))


# fit

def test_fit_reads_back_a_known_factor(tmp_path: Path) -> None:
    """The fit of M1 alone: eta at vds = 0 and gamma at each |vgs| put back into 4kT (gamma gm + eta gds)
    give ngspice's own .noise density at a bias between the fit's points."""
    header = tmp_path / "header.spice"
    header.write_text(header_text())
    dev = at_bias(m1())
    factors = nd.fit(header, {"M1": dev}, 1.8, 27.0, tmp_path)["M1"]
    assert 0.5 < factors.eta < 1.2
    assert all(0.3 < g < 5 for g in factors.gamma)
    deck = "\n".join(["* M1 at 0.75 V", header_text(), *BIAS,
                      *nd.device_lines(0, dev, factors, [(0.0, 0.0), (1e-9, 1.0)], 27.0),
                      "Vn m1d d 0", f"XM1 m1d g s vss {dev.model} {dev.params}", "Bo o 0 V = 1k*i(Vn)",
                      ".control", "op",
                      f"let gm_replica = abs(i(Vm1_0) - i(Vm0_0))/{nd.DELTA_V:g}",
                      f"let gds_replica = abs(i(Vm2_0) - i(Vm0_0))/{nd.DELTA_V:g}",
                      "print gm_replica gds_replica",
                      *nz.noise_lines("v(o)", "Vgg", "m", *nd.FIT_BAND), ".endc", ".end"])
    res = ngspice.run(deck, tmp_path, "check")
    model = (res.measures["out_m"] / 1e3) ** 2 / (nd.FIT_BAND[1] - nd.FIT_BAND[0])
    vgs = 0.65
    gamma = float(np.interp(vgs, factors.vgs, factors.gamma))
    ours = FOUR_KT * (gamma * res.measures["gm_replica"] + factors.eta * res.measures["gds_replica"])
    assert ours / model == pytest.approx(1, rel=0.1, abs=0)
    assert math.isfinite(ours)
