"""A made-up copy k is a supply Vdd{k} with a current source for its block, its clock clk{k} and its
outputs outp{k}, outn{k} as sources. The clock of a clk-high copy carries the bench's own dc 'ckop*vdd',
so the .op holds it high. An output whose .op value (dc) differs from its transient stands in for a copy
that leaves its stopped state in the .op."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError, conditions, ngspice, xschem

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "dtdc" / "benches" / "standby.spice"
SCHEMATIC = ROOT / "build" / "dtdc" / "dtdc.spice"
VDD = 1.8
COND = conditions.load("dtdc")
STOP_NS = (COND.standby.decisions + 1) * COND.period_ns
HIGH = {k for k, stop, _ in xschem.STANDBY_STATES if stop == "high"}
NEGATIVE = {k for k, _, negative in xschem.STANDBY_STATES if negative}


def copy_lines(k: int, load: str, outputs: tuple[str, str] | None = None, held: bool = True) -> list[str]:
    """A made-up copy k; outputs are the (outp, outn) source values, by default its stopped state's."""
    if outputs is None:
        if k in HIGH:
            outputs = ("0", "{vdd}") if k in NEGATIVE else ("{vdd}", "0")
        else:
            outputs = ("0", "0")
    clock = f"dc 'ckop*vdd' pwl(0 0 {STOP_NS - 1:g}n 0 {STOP_NS - 0.95:g}n 'vdd')" if k in HIGH and held else "0"
    if k in HIGH and not held:
        clock = f"pwl(0 0 {STOP_NS - 1:g}n 0 {STOP_NS - 0.95:g}n 'vdd')"
    return [f"Vdd{k} vdd{k} 0 {{vdd}}", f"I{k} vdd{k} 0 {load}", f"Vck{k} clk{k} 0 {clock}",
            f"Voutp{k} outp{k} 0 {outputs[0]}", f"Voutn{k} outn{k} 0 {outputs[1]}",
            # a load on every held node: KLU can hold by .nodeset only a node with a diagonal element
            f"Rck{k} clk{k} 0 1meg", f"Rp{k} outp{k} 0 1meg", f"Rn{k} outn{k} 0 1meg"]


def run(tmp_path: Path, name: str, lines: list[str]) -> ngspice.Result:
    nodes = [f"{n}{k}" for k in range(1, 5) for n in ("clk", "outp", "outn")]
    deck = "\n".join(["* standby measures on made-up copies", *lines,
                      xschem.measures("standby", nodes=nodes), ".end"])
    return ngspice.run(deck, tmp_path / name)


def loads(**given: str) -> dict[int, str]:
    out = {k: "10n" for k in range(1, 5)}
    out.update({int(key[1:]): value for key, value in given.items()})
    return out


def lines_for(load: dict[int, str]) -> list[str]:
    return [line for k, value in load.items() for line in copy_lines(k, value)]


@pytest.mark.parametrize("big", [1, 2, 3, 4])
def test_the_largest_of_four_in_any_place(tmp_path: Path, big: int) -> None:
    small = iter([20, 30, 40])
    load = {k: f"{80 if k == big else next(small)}n" for k in range(1, 5)}
    m = run(tmp_path, f"big{big}", lines_for(load)).measures
    assert m["idd_nA"] == pytest.approx(80, rel=1e-6)
    assert m[f"idd{big}_nA"] == pytest.approx(80, rel=1e-6)


def test_just_past_the_limit(tmp_path: Path) -> None:
    m = run(tmp_path, "limit", lines_for(loads(k4="100.5n"))).measures
    assert m["idd_nA"] == pytest.approx(100.5, rel=1e-6)


def test_the_transient_current_does_not_count(tmp_path: Path) -> None:
    burst = f"dc 50n pwl(0 10u {STOP_NS - 0.5:g}n 10u {STOP_NS - 0.4:g}n 50n)"
    m = run(tmp_path, "burst", lines_for(loads(k2=burst))).measures
    assert m["idd2_nA"] == pytest.approx(50, rel=1e-6)
    assert m["idd_nA"] == pytest.approx(50, rel=1e-6)


def void(result: ngspice.Result) -> bool:
    return "idd_nA".lower() not in result.measures and "this run is void" in result.log


@pytest.mark.parametrize("k", sorted(HIGH))
@pytest.mark.parametrize("how", ["flipped", "undecided"])
def test_a_clk_high_copy_that_leaves_its_state_voids_the_run(tmp_path: Path, k: int, how: str) -> None:
    tran = ("0", "1.8") if k in NEGATIVE else ("1.8", "0")
    op = {"flipped": tran[::-1], "undecided": ("0.9", "0.9")}[how]
    outputs = tuple(f"dc {o} pwl(0 {t} 1n {t})" for o, t in zip(op, tran))
    lines = [line for j in range(1, 5) for line in (copy_lines(j, "10n", outputs) if j == k else copy_lines(j, "10n"))]
    result = run(tmp_path, f"{how}{k}", lines)
    assert void(result)
    assert f"copy {k} left its stopped state" in result.log


def test_a_clk_low_copy_not_reset_voids_the_run(tmp_path: Path) -> None:
    lines = [line for j in range(1, 5) for line in (copy_lines(j, "10n", ("1.8", "0")) if j == 1 else copy_lines(j, "10n"))]
    assert void(run(tmp_path, "not_reset", lines))


def test_a_clock_not_held_high_voids_the_run(tmp_path: Path) -> None:
    lines = [line for j in range(1, 5) for line in copy_lines(j, "10n", held=j != 2)]
    result = run(tmp_path, "not_held", lines)
    assert void(result)
    assert "copy 2 left its stopped state" in result.log


def latch_lines(k: int) -> list[str]:
    """Copy k's outputs as a symmetric bistable latch (loop gain 20, metastable at 0.9 V both), decided
    during the transient by a current kick into the winning side."""
    win = f"outn{k}" if k in NEGATIVE else f"outp{k}"
    lines = []
    for out, other in ((f"outp{k}", f"outn{k}"), (f"outn{k}", f"outp{k}")):
        lines += [f"B{out} 0 {out} I = 1e-4*tanh(20*(0.9 - v({other})))", f"R{out} {out} mid{k} 10k",
                  f"C{out} {out} 0 10f"]
    return lines + [f"Vmid{k} mid{k} 0 0.9", f"Ikick{k} 0 {win} pwl(0 0 1n 0 1.1n 20u 1.5n 20u 1.6n 0)"]


@pytest.mark.parametrize("nodeset", [True, False], ids=["held", "bare"])
def test_a_latch_is_held_by_the_nodeset_and_not_without_it(tmp_path: Path, nodeset: bool) -> None:
    lines = []
    for k in range(1, 5):
        own = copy_lines(k, "10n")
        if k in HIGH:
            own = [line for line in own if not line.startswith(("Voutp", "Voutn", "Rp", "Rn"))] + latch_lines(k)
        lines += own
    nodes = [f"{n}{k}" for k in range(1, 5) for n in ("clk", "outp", "outn")]
    meas = xschem.measures("standby", nodes=nodes)
    if not nodeset:
        meas = "\n".join(line for line in meas.splitlines() if not line.startswith(".nodeset"))
    deck = "\n".join(["* standby measures on a made-up latch", *lines, meas, ".end"])
    result = ngspice.run(deck, tmp_path / ("held" if nodeset else "bare"))
    if nodeset:
        assert result.measures["idd_nA"] == pytest.approx(10, rel=1e-6)
    else:
        assert void(result)
        assert all(f"copy {k} left its stopped state" in result.log for k in HIGH)


def test_a_missing_supply_fails(tmp_path: Path) -> None:
    lines = [line for line in lines_for(loads()) if not line.startswith("Vdd3 ")]
    with pytest.raises(SitlatchError, match=r"(?i)vdd3"):
        run(tmp_path, "novdd3", lines).measures["idd_nA"]


def test_the_clk_low_state_equals_a_bare_op_of_the_schematic(tmp_path: Path) -> None:
    """The reset state is not metastable, so a bare .op with clk held low reads it too: the bench's clk-low
    copies must give the same current. The clk-high copies must hold a decided state at a current of the
    same order (it is leakage in either state)."""
    for path in (DECK, SCHEMATIC):
        if not path.is_file():
            raise SitlatchError(f"{path}: missing; run `make netlists`")
    header = ngspice.header("ff", 125)
    bench = DECK.read_text().split("\n", 1)[1].rstrip()
    assert bench.endswith(".end")
    bench = bench[:-4]
    m = ngspice.run(f"* standby bench on the schematic\n{header}{bench}\n.param vcm=0.6\n.end\n", tmp_path / "bench").measures
    subckt = re.search(r"(?ms)^\.subckt dtdc .*?^\.ends$", SCHEMATIC.read_text()).group(0)
    bare = "\n".join(["* clk held low, bare .op", header, subckt, "Vdd vdd 0 1.8", "Vss vss 0 0", "Vck clk 0 0",
                      "Vinp inp 0 0.6005", "Vinn inn 0 0.5995", "xdut clk inp inn outp outn vdd vss dtdc",
                      "Cp outp 0 20f", "Cn outn 0 20f", ".control", "op", "let idd_nA = abs(i(vdd))*1e9",
                      "print idd_nA", ".endc", ".end"])
    op = ngspice.run(bare, tmp_path / "bare").measures["idd_nA"]
    assert m["idd1_nA"] == pytest.approx(op, rel=0.01), (m["idd1_nA"], op)
    assert m["idd3_nA"] == pytest.approx(op, rel=0.01)
    for k in HIGH:
        assert 0.1 * op < m[f"idd{k}_nA"] < 10 * op
    assert m["idd_nA"] == max(m[f"idd{k}_nA"] for k in range(1, 5))
