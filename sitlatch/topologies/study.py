from __future__ import annotations

import dataclasses
import datetime
import subprocess
import sys
from pathlib import Path

from sitlatch import SitlatchError, conditions, pelgrom
from sitlatch.design import Design, Device, load
from sitlatch.topologies import dtdc as eq

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = ROOT / "designs" / "dtdc" / "study" / "equations.md"
CORNERS = (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125))
MIRROR = {"nfet_01v8": "pfet_01v8", "pfet_01v8": "nfet_01v8", "nfet_01v8_lvt": "pfet_01v8_lvt",
          "pfet_01v8_lvt": "nfet_01v8_lvt"}


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    design: Design
    mirrored: bool = False


def resize(design: Design, **changes: dict) -> Design:
    devs = [dataclasses.replace(d, **changes[d.name]) if d.name in changes else d for d in design.devices]
    return dataclasses.replace(design, devices=tuple(devs))


def mirror(design: Design) -> Design:
    """Every device's polarity flipped (a pfet_01v8_lvt kept at its least L, 0.35 um)."""
    devs = []
    for d in design.devices:
        fl = MIRROR[d.flavour]
        devs.append(dataclasses.replace(d, flavour=fl, l=max(d.l, 0.35) if fl == "pfet_01v8_lvt" else d.l))
    return dataclasses.replace(design, devices=tuple(devs))


def complementary(base: Design, pair_w: float = 4.0, pair_l: float = 0.35, pair_nf: int = 2, tail_w: float = 4.0,
                  tail_nf: int = 2, helper_w: float = 1.0, reset_w: float = 0.5) -> Design:
    """The first cut plus a PMOS-input preamp whose nodes gn, gp gate NMOS helpers on xn, xp (the c
    candidate of sitlatch.topologies.candidates, its default sizes)."""
    def dev(name: str, flavour: str, d: str, g: str, s: str, w: float, l: float, nf: int, role: str) -> Device:
        b = "vdd" if flavour.startswith("pfet") else "vss"
        return Device(name, flavour, d, g, s, b, w, l, nf, role)

    extra = (
        dev("MT1p", "pfet_01v8", "tailp", "clkb", "vdd", tail_w, 0.25, tail_nf, "PMOS preamp tail, on while clk is high"),
        dev("M1p", "pfet_01v8_lvt", "gn", "inp", "tailp", pair_w, pair_l, pair_nf, "PMOS input of inp; charges gn"),
        dev("M2p", "pfet_01v8_lvt", "gp", "inn", "tailp", pair_w, pair_l, pair_nf, "PMOS input of inn; charges gp"),
        dev("MR1p", "nfet_01v8", "gn", "clkb", "vss", reset_w, 0.15, 1, "reset of gn while clk is low"),
        dev("MR2p", "nfet_01v8", "gp", "clkb", "vss", reset_w, 0.15, 1, "reset of gp while clk is low"),
        dev("MH1", "nfet_01v8", "xn", "gn", "vss", helper_w, 0.15, 1, "helper: pulls xn (fn) down as gn rises"),
        dev("MH2", "nfet_01v8", "xp", "gp", "vss", helper_w, 0.15, 1, "helper: pulls xp (fp) down as gp rises"),
    )
    return dataclasses.replace(base, devices=base.devices + extra)


def candidates(base: Design) -> list[Candidate]:
    out = [Candidate("first cut: nfet_01v8_lvt 8/0.5, MT1 8/0.15", base)]
    out.append(Candidate("nfet_01v8 8/0.5", resize(base, M1={"flavour": "nfet_01v8"}, M2={"flavour": "nfet_01v8"})))
    for w in (4.0, 16.0, 24.0):
        nf = max(2, int(w / 2))
        out.append(Candidate(f"nfet_01v8_lvt {w:g}/0.5", resize(base, M1={"w": w, "nf": nf}, M2={"w": w, "nf": nf})))
    out.append(Candidate("nfet_01v8_lvt 8/0.25", resize(base, M1={"l": 0.25}, M2={"l": 0.25})))
    out.append(Candidate("nfet_01v8_lvt 8/0.5, MT1 2/0.15", resize(base, MT1={"w": 2.0, "nf": 1})))
    out.append(Candidate("nfet_01v8_lvt 24/0.5, MT1 2/0.15",
                         resize(base, M1={"w": 24.0, "nf": 12}, M2={"w": 24.0, "nf": 12}, MT1={"w": 2.0, "nf": 1})))
    lvt_latch = {n: {"flavour": "pfet_01v8_lvt", "l": 0.35} for n in ("MRP1", "MRP2", "MLP1", "MLP2")}
    out.append(Candidate("first cut, latch PMOS pfet_01v8_lvt 2/0.35", resize(base, **lvt_latch)))
    out.append(Candidate("complementary: first cut + pfet_01v8_lvt 4/0.35 pair, helpers 1/0.15", complementary(base)))
    out.append(Candidate("complementary, MT1 2/0.15", resize(complementary(base), MT1={"w": 2.0, "nf": 1})))
    out.append(Candidate("complementary, PMOS pair 16/0.5, MT1 2/0.15",
                         resize(complementary(base, pair_w=16.0, pair_l=0.5, pair_nf=8), MT1={"w": 2.0, "nf": 1})))
    out.append(Candidate("complementary, both pairs 16/0.5, MT1 2/0.15, helpers 2/0.15",
                         resize(complementary(base, pair_w=16.0, pair_l=0.5, pair_nf=8, helper_w=2.0),
                                MT1={"w": 2.0, "nf": 1}, M1={"w": 16.0, "nf": 8}, M2={"w": 16.0, "nf": 8})))
    p_base = mirror(base)
    out.append(Candidate("mirror: pfet_01v8_lvt 8/0.5 input", p_base, mirrored=True))
    out.append(Candidate("mirror: pfet_01v8 8/0.5 input",
                         resize(p_base, M1={"flavour": "pfet_01v8"}, M2={"flavour": "pfet_01v8"}), mirrored=True))
    return out


def evaluate(c: Candidate, fits: dict) -> dict[str, object]:
    """Worst delay, energy, offset sigma and noise over the corners and common modes, with where."""
    worst: dict[str, tuple[float, str]] = {}

    def mismatch(flavour: str, w: float, l: float) -> tuple[float, float]:
        return (pelgrom.sigma_vt_pair_mV(fits, flavour, w, l) * 1e-3,
                pelgrom.sigma_beta_pair_pct(fits, flavour, w, l) * 1e-2)

    notes: list[str] = []
    table = conditions.load("dtdc")
    for process, temp in CORNERS:
        for vcm in common_modes(table):
            where = f"{process} {temp} C, vcm {vcm}"
            cond = eq.Condition(process, temp, vcm=(table.vdd - vcm) if c.mirrored else vcm)
            dv = eq.Devices(c.design, cond, TABLES)
            figs: dict[str, float] = {}
            try:
                figs["delay_ps"] = eq.delay(dv).delay_ps
                figs["energy_fJ"] = eq.energy(dv).energy_fJ
                figs["vn_uV"] = eq.noise(dv).sigma_uV
            except SitlatchError as exc:
                notes.append(f"delay, energy, noise: {exc}")
                continue
            try:
                if vcm in table.offset.vcms:
                    figs["vos_sigma_mV"] = eq.offset(dv, mismatch).sigma_mV
            except SitlatchError as exc:
                notes.append(f"offset: {exc}")
            for k, v in figs.items():
                if k not in worst or v > worst[k][0]:
                    worst[k] = (v, where)
    return {"worst": worst, "notes": notes}


TABLES: dict = {}


def common_modes(table: conditions.Conditions) -> list[float]:
    """Every common mode of the rows, lowest first."""
    return sorted({vcm for bench in table.benches().values() for vcm in bench.vcms})


def fmt(worst: dict, key: str, unit_fmt: str = "{:.0f}") -> str:
    if key not in worst:
        return "no figure"
    v, where = worst[key]
    if key == "delay_ps" and v > 1e5:
        return f"none ({where})"
    return f"{unit_fmt.format(v)} ({where})"


def commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main() -> int:
    base = load(ROOT / "designs" / "dtdc" / "design.toml")
    vcms = common_modes(conditions.for_run("dtdc"))
    fits = pelgrom.ensure()
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "<!-- generated by `python -m sitlatch.topologies.study` (sitlatch/topologies/study.py); do not edit -->",
        "# dtdc input-stage study: the equations' worst figures",
        "",
        f"Run: `python -m sitlatch.topologies.study`, commit {commit()} with the working tree, {when}. "
        "Schematic figures (no wiring); the worst over tt 27 C, ss -40 and 125 C, ff -40 and 125 C and vcm 0.6, "
        "0.9 and 1.2 V (offset at 0.6 and 1.2 V), each with where it occurs. Limits (the specification): delay "
        "800 ps, energy 250 fJ, offset sigma 5 mV, noise 1000 uV.",
        "",
        "| candidate | delay ps | energy fJ | offset sigma mV | noise uV |",
        "|---|---|---|---|---|",
    ]
    all_notes: list[str] = []
    for c in candidates(base):
        r = evaluate(c, fits)
        w = r["worst"]
        lines.append(f"| {c.name} | {fmt(w, 'delay_ps')} | {fmt(w, 'energy_fJ')} | "
                     f"{fmt(w, 'vos_sigma_mV', '{:.1f}')} | {fmt(w, 'vn_uV')} |")
        for n in sorted(set(r["notes"])):
            all_notes.append(f"- {c.name}: {n} ({r['notes'].count(n)} of {len(CORNERS) * len(vcms)} conditions)")
    if all_notes:
        lines += ["", "What the equations could not serve (said, not skipped):", "", *all_notes]
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
