"""Candidate input stages of the dtdc (sitlatch.topologies.candidates): netlists, benches, direction.

| test | what it shows |
|---|---|
| n at first-cut sizes | same devices, nets, models, W, L, nf as the first cut's xschem netlist (tests/cases/dtdc_first_cut) |
| every candidate | each device's bulk on its rail; no inner net with one terminal; every port used |
| benches | the delay and energy decks hold the project's benches' lines (build/dtdc/benches) |
| garbled sizes | a missing group, a finger under the flavour's least W, an unknown flavour, L under |
|  | pfet_01v8_lvt's 0.35 um, an NMOS flavour in a PMOS slot: each is a SitlatchError |
| direction | one delay run of each candidate at tt, vcm 0.9 V: +1, -1, +1, -1 mV end outp, outn, |
|  | outp, outn (about 6 s each) |
| a wrong-way candidate | n with its input gates swapped fails the direction check |
| no decision | n at ss -40 C, vcm 0.6 V (the first cut's known failure) comes back as None, not a number |
| c polarity | c with its PMOS pair's gates swapped decides every cycle the wrong way at ss -40 C, vcm 0.6 V |
"""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError
from sitlatch.topologies import candidates as C

ROOT = Path(__file__).resolve().parents[1]
FIRST_CUT = ROOT / "tests" / "cases" / "dtdc_first_cut" / "dtdc.spice"  # the sized design replaced it in build/
BENCHES = ROOT / "build" / "dtdc" / "benches"


def _built(path: Path) -> str:
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make netlists` first")
    return path.read_text()


def test_n_at_first_cut_sizes_is_the_first_cut() -> None:
    want = C.parse_subckt(_built(FIRST_CUT))
    got = C.parse_subckt(C.subckt("n", C.default_sizes("n")))
    assert len(want) == 20
    assert got == want


@pytest.mark.parametrize("candidate", C.CANDIDATES)
def test_bulks_on_their_rails_and_no_floating_net(candidate: str) -> None:
    devices = C.parse_subckt(C.subckt(candidate, C.default_sizes(candidate)))
    count: dict[str, int] = {}
    for name, dev in devices.items():
        d, g, s, b = dev["nets"]
        rail = "vdd" if "pfet" in dev["model"] else "vss"
        assert "fet" in dev["model"], name
        assert b == rail, f"{name}: bulk on {b}, not {rail}"
        for net in dev["nets"]:
            count[net] = count.get(net, 0) + 1
    for port in C.PORTS:
        assert count.get(port, 0) >= 1, f"port {port} unused"  # its other connection is outside
    lone = {n: k for n, k in count.items() if n not in C.PORTS and k < 2}
    assert not lone


def _lines(text: str) -> list[str]:
    """Element and measure lines of a bench deck: continuations joined, comments, kit header, block and .end left out."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out, inside = [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = True
        if not inside and key not in (".lib", ".temp", ".end"):
            out.append(" ".join(words))
        if key.startswith(".ends"):
            inside = False
    return out


@pytest.mark.parametrize("bench", ["delay", "energy"])
def test_benches_are_the_projects(bench: str) -> None:
    write = {"delay": C.delay_deck, "energy": C.energy_deck}[bench]
    ours = _lines(write("n", C.default_sizes("n"), "tt", 0.9))
    theirs = _lines(_built(BENCHES / f"{bench}.spice"))
    assert ours == theirs
    assert any(re.match(r"\.meas tran (delay_ps|energy_fJ)", line) for line in ours)


def test_bench_sets_corner_and_vcm() -> None:
    deck = C.delay_deck("c", C.default_sizes("c"), "ss_cold", 0.6)
    assert ".param vdd=1.8 vcm=0.6" in deck
    assert re.search(r"^\.lib \S+ ss$", deck, re.M) and "\n.temp -40\n" in deck


def _garbled() -> list[tuple[str, dict, str]]:
    missing = C.default_sizes("c")
    del missing["MH1/MH2"]
    narrow = C.changed(C.default_sizes("p"), **{"M1/M2": {"w": 1.2, "nf": 4}})  # 0.3 um fingers
    unknown = C.changed(C.default_sizes("n"), **{"MLN1/MLN2": {"flavour": "nfet_01v8_ulvt"}})
    short_lvt = C.changed(C.default_sizes("n"), **{"MRP1/MRP2": {"flavour": "pfet_01v8_lvt", "l": 0.25}})
    wrong_type = C.changed(C.default_sizes("n"), **{"MP1/MP2": {"flavour": "nfet_01v8"}})
    no_nf = C.default_sizes("n")
    del no_nf["MT1"]["nf"]
    return [("c", missing, "miss device group"), ("p", narrow, "finger width 0.3 um under"),
            ("n", unknown, "not a 1.8 V MOS flavour"), ("n", short_lvt, "L 0.25 um under pfet_01v8_lvt"),
            ("n", wrong_type, "n-type; the slot needs a p-type"), ("n", no_nf, "needs exactly flavour, w, l, nf")]


@pytest.mark.parametrize("case", range(6))
def test_garbled_sizes_fail(case: int) -> None:
    candidate, sizes, why = _garbled()[case]
    with pytest.raises(SitlatchError, match=re.escape(why)):
        C.subckt(candidate, sizes)


def test_unknown_candidate_and_options_fail() -> None:
    with pytest.raises(SitlatchError, match="not one of"):
        C.default_sizes("x")
    with pytest.raises(SitlatchError, match="latch PMOS flavour"):
        C.default_sizes("n", latch_pfet="pfet_01v8_hvt")
    with pytest.raises(SitlatchError, match="input flavour"):
        C.default_sizes("p", input_flavour="nfet_01v8_lvt")


@pytest.mark.parametrize("candidate", C.CANDIDATES)
def test_decides_the_right_way(candidate: str, tmp_path: Path) -> None:
    said = C.direction_check(candidate, C.default_sizes(candidate), root=tmp_path)
    assert said == ["outp", "outn", "outp", "outn"]


def test_swapped_inputs_fail_the_direction_check(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    swap = {"inp": "inn", "inn": "inp"}
    slots = tuple(C.Slot(s.name, s.group, s.polarity, s.d, swap.get(s.g, s.g), s.s, s.b, s.role)
                  for s in C.TOPOLOGY["n"])
    monkeypatch.setitem(C.TOPOLOGY, "n", slots)
    with pytest.raises(SitlatchError, match="decides the wrong way"):
        C.direction_check("n", C.default_sizes("n"), root=tmp_path)


def test_no_decision_is_none(tmp_path: Path) -> None:
    out = C.delay("n", C.default_sizes("n"), "ss_cold", 0.6, tmp_path / "delay")
    assert out["delay_ps"] is None
    assert out["outcome"] == "no decision"


def test_c_pmos_preamp_sets_the_sign_at_low_vcm(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    """At ss -40 C, vcm 0.6 V the NMOS pair carries about 0.25 uA, so c decides through its PMOS preamp alone
    (designs/dtdc/study/spotcheck.csv: decided). With M1p and M2p's gates swapped it must decide the wrong way,
    which shows the helpers' polarity (M1p, gate inp, charges gn, the gate of fn's helper) is the right one."""
    swap = {"inp": "inn", "inn": "inp"}
    slots = tuple(C.Slot(s.name, s.group, s.polarity, s.d, swap.get(s.g, s.g) if s.name in ("M1p", "M2p") else s.g,
                         s.s, s.b, s.role) for s in C.TOPOLOGY["c"])
    monkeypatch.setitem(C.TOPOLOGY, "c", slots)
    out = C.delay("c", C.default_sizes("c"), "ss_cold", 0.6, tmp_path / "delay")
    assert out["outcome"] == "wrong decision"
    assert out["delay_cycles"] == ["outn", "outp", "outn", "outp"]
