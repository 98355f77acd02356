"""Candidate input stages of the dtdc, written as schematic subcircuits and spot-checked in ngspice.

The equations predict, and this module simulates the same candidates on schematic netlists, so that
the study table has a simulated figure beside each predicted one. Extraction roughly doubled the
first cut's delay, so a schematic figure here is a lower bound, not a row met.

Every candidate is `.subckt dtdc clk inp inn outp outn vdd vss`: outp and outn both low while clk
is low, and the winner rising to vdd while clk is high (outp when inp > inn), as the benches expect.

## Candidates

**n**: the first cut exactly (designs/dtdc/README.md, topology table; build/dtdc/dtdc.spice). Input
pair nfet_01v8_lvt (default) or nfet_01v8; preamp nodes fn, fp precharged to vdd and falling.

**p**: the mirror image of n. Every device's polarity flipped, vdd and vss swapped, clk and clkb
swapped where a device must keep its phase (reset while clk is low, evaluate while clk is high):

| n device (polarity, gate) | p device (polarity, gate) | job in p |
|---|---|---|
| MT1 (n, clk) | MT1 (p, clkb) | preamp tail from vdd, on while clk is high |
| M1, M2 (n) | M1 (inn), M2 (inp) (p) | input pair: the lower gate charges its node faster |
| MS1, MS2 (n) | MS1 (d fn, g fp), MS2 (d fp, g fn) (p) | switch pair under the input pair |
| MP1, MP2 (p, clk) | MN1, MN2 (n, clkb) | reset fn, fp to ground while clk is low |
| MC1, MC2 (p) | MC1 (g fp), MC2 (g fn) (n) | pull the losing node back to ground |
| MT2 (p, clkb) | MT2 (n, clk) | latch tail to vss, on while clk is high |
| MRP1, MRP2 (p) | MRN1 (g fn), MRN2 (g fp) (n) | latch input: pull outpb, outnb down as fn, fp rise |
| MLP, MLN | MLP, MLN | cross-coupled inverters; sources of MLN on the latch tail |
| MRN1, MRN2 (n) | MRP1 (g fn), MRP2 (g fp) (p) | hold outpb, outnb at vdd while fn, fp are low |
| MIP, MIN | MIP, MIN | clock inverter making clkb |
| | MOPP, MONP; MOPN, MONN | output inverters: outp = not outpb, outn = not outnb |

Polarity: when inp > inn, M1 (gate inn, the lower gate) conducts more, so fn rises first; MRN1
(gate fn) pulls the latch node outpb down, and outp = not outpb rises. The mirrored latch resets
its nodes to vdd and the winner falls; the output inverter pair makes outp and outn reset low with
the winner rising, as n's do (a swapped naming alone would leave both outputs high in reset, which
the benches do not expect). The inverters drive the benches' 20 fF; the latch nodes see only the
inverters' gates. So p's latch regenerates on a few fF, n's on 20 fF: the comparison is of the
candidates as built, not of the latches alone.

**c**: complementary input. The n preamp (NMOS pair, fn/fp falling) plus a PMOS-input preamp whose
nodes gn, gp gate NMOS helpers in parallel with the NMOS pair:

| device | d g s | job |
|---|---|---|
| MT1p | tailp clkb vdd | PMOS preamp tail, on while clk is high |
| M1p, M2p | gn inp tailp; gp inn tailp | pfet_01v8_lvt pair: the gate at inp charges gn (fn's helper) |
| MR1p, MR2p | gn clkb vss; gp clkb vss | reset gn, gp to ground while clk is low |
| MH1, MH2 | xn gn vss; xp gp vss | helpers: pull fn (through MS1), fp (through MS2) down as gn, gp rise |

Polarity: when inn > inp, M1p (gate inp, the lower gate) conducts more, gn rises first, MH1 opens
first and fn falls first: the same sense as M1 (gate inn) on fn. The helpers drain into xn, xp
under the switch pair, not onto fn, fp: once the winning node has fallen, the loser's switch opens
and cuts its helper as it cuts its input device, so the control PMOS that pulls the loser back to
vdd fights nothing (on fn itself a helper would hold a static path MC1-MH1 for the rest of the
phase). The helpers need no tail: they are off while gn, gp are reset to ground. The latch is n's.

Latch PMOS flavour: `default_sizes(..., latch_pfet="pfet_01v8_lvt")` sets the latch's PMOS that
a preamp node or the other output drives (n, c: MRP1/MRP2 and MLP1/MLP2; p: MLP1/MLP2 and
MRP1/MRP2) to that flavour, L at least 0.35 um (pfet_01v8_lvt's least). The latch tail MT2 stays
pfet_01v8 in n and c: its gate swings rail to rail, and it is the series device that holds the
latch's leakage down while the clock is stopped low. While the clock is stopped high MT2 is on,
and a pfet_01v8_lvt with its gate at vdd (the loser's MLP, and MRP on the node pulled back to
vdd) is off only in name: 2/0.35 um leaks about 1.6 uA at ff 125 C (table below) against the
standby limit of 100 nA. No standby bench was run here; this is the device figure only.

## Hand calculation of the new parts (defaults)

Device points from `device_points()` (python -m sitlatch.topologies.candidates --points), ngspice
45, each device alone, its source at its tail's estimated voltage:

| device | bias | tt 27 C | ss -40 C | ff 125 C |
|---|---|---|---|---|
| pfet_01v8_lvt 8/0.5 nf4 | Vs 1.7, Vg 0.6, Vd 0.9 V | 219 uA, gm 645 uS, cgg 24.7 fF | 142 uA, 600 uS | 286 uA |
| same | Vg 1.2 V (vcm 1.2) | 7.8 uA | 0.2 uA | 45 uA |
| pfet_01v8_lvt 4/0.35 nf2 | Vs 1.7, Vg 0.6, Vd 0.9 V | 176 uA, gm 446 uS, cgg 9.1 fF | 123 uA, 426 uS | 222 uA |
| pfet_01v8 8/0.5 nf4 | Vs 1.7, Vg 0.6, Vd 0.9 V | 11.9 uA | 1.4 uA | 46 uA |
| nfet_01v8_lvt 8/0.5 nf4 | Vs 0.1, Vg 0.6 (vcm 0.6) | 2.1 uA | 0.25 uA | 10 uA |
| same | Vg 1.2 V (vcm 1.2) | 568 uA | 574 uA | 547 uA |
| pfet_01v8 16/0.25 nf8 | Vsg 1.8, Vsd 0.1 V | 279 uA | 271 uA | 291 uA |
| nfet_01v8 1/0.15 | Vgs 1.8, Vds 0.9 V | 426 uA | 413 uA | 432 uA |
| nfet_01v8 1/0.15 | Vgs = Vds = 0.9 V | 33 uA, VT 0.77 V | 15 uA, VT 0.85 V | 51 uA |
| pfet_01v8 2/0.25 | Vsg = Vsd = 0.9 V | 1.8 uA, VT 0.88 V | 0.08 uA, VT 1.02 V | 14 uA |
| pfet_01v8_lvt 2/0.35 | Vsg = Vsd = 0.9 V | 53 uA, VT 0.29 V | 29 uA, VT 0.55 V | 79 uA, VT -0.03 V |
| pfet_01v8_lvt 2/0.35, off | Vsg 0, Vsd 1.8 V | 8.4 nA | 0.0015 nA | 1570 nA |
| pfet_01v8 2/0.25, off | Vsg 0, Vsd 1.8 V | 3e-6 nA | 5e-11 nA | 0.027 nA |

What they say, and the defaults taken (estimates, not measurements):

1. An NMOS pair at vcm 0.6 V carries 2.1 uA at tt and 0.25 uA at ss -40 C: fn (about 8 fF) falls
   1 V in 8 fF x 1 V / 0.25 uA = 32 ns, far beyond the 2.45 ns phase (n makes no decision there).
   A PMOS pair at vcm 1.2 V is as weak (0.2 uA at ss -40 C): p fails at the other end.
2. **p**: M1/M2 pfet_01v8_lvt 8/0.5 nf4 (the n pair's size; 142 to 286 uA at vcm 0.6 V). MT1
   pfet_01v8 16/0.25 nf8 (279 uA at 0.1 V drop, so about 0.15 V at the pair's 2 x 220 uA).
   L 0.25 um or more for every PMOS that is off in a stopped state (pfet_01v8 at L 0.15 um leaks
   160 nA/um at ff 125 C, designs/dtdc/README.md). Switch pair MS1/MS2 pfet_01v8_lvt 4/0.35 nf2;
   it was pfet_01v8 4/0.25 nf2 first (try p_ms_std, designs/dtdc/study/README.md), which decided
   the wrong way at ss -40 C, vcm 0.6 V and at ff 125 C, vcm 1.2 V. The waveform at ss -40 C,
   vcm 0.6 V shows why: with |VT| about 1 V both switches cut once fn and fp reach about 0.8 V,
   the preamp stalls there, the latch's NMOS inputs (VT 0.85 V) decide on the early difference,
   and the latch's swing, coupled back through MRN1/MRN2's gate-drain capacitance, turns the
   stalled preamp the other way, which then turns the latch. With the clock stopped low the
   switch is in series with the off tail MT1, which holds its leakage; with the clock stopped
   high the loser's switch (gate at vdd, source near vdd through the on tail and pair) leaks
   about 3 uA at ff 125 C by the off-current point below (4/0.35 um): p with this switch would
   fail the 100 nA standby row (no standby bench run). Reset MN1/MN2 and control MC1/MC2
   nfet_01v8 0.5/0.15 (about the strength of n's pfet 1/0.25). Latch: n's sizes mirrored (MT2
   nfet 2/0.15, MRN nfet 1/0.15, MLN nfet 1/0.15, MLP pfet 2/0.25, MRP pfet 1/0.25). Clock
   inverter MIP 4/0.25 nf2, MIN 4/0.15 nf2: clkb drives MT1 (16 x 0.25 um2, about 35 fF) and
   MN1/MN2. Output inverters pfet 2/0.25, nfet 1/0.15: about 300 uA takes 20 fF through half
   supply in 20 fF x 0.9 V / 300 uA = 60 ps.
3. **c**: M1p/M2p pfet_01v8_lvt 4/0.35 nf2. gn carries M1p's drain (about 2 fF), MR1p's drain and
   MH1's gate (0.8 fF): about 4 fF. At ss -40 C, vcm 0.6 V, 123 uA brings gn to the helper's VT
   (0.85 V) in 4 fF x 0.85 V / 123 uA = 28 ps, and the helper (413 uA at full gate) takes fn
   down 1 V in about 8 fF x 1 V / 400 uA = 20 ps. gm/ID of the pair is 426/123 = 3.5 /V, so
   1 mV in parts the two helper ramps by about 3.5e-3 of their rise time: a few mV at fn, fp,
   the order of n's 7 mV at tt. MT1p pfet_01v8 4/0.25 nf2 (about 70 uA at 0.1 V drop, scaled
   from the 16/0.25 point): it lets tailp fall until the pair runs at about its own current,
   which raises the pair's gm/ID and keeps the added energy small. MR1p/MR2p nfet_01v8 0.5/0.15
   (4 fF reset in 2.5 ns). MH1/MH2 nfet_01v8 1/0.15. Shared parts keep the first cut's sizes,
   the clock inverter included, though clkb now also drives MT1p and MR1p/MR2p (about 10 fF
   more). Simulated, these defaults decide at ss -40 C, vcm 0.6 V; the tries that followed are in
   designs/dtdc/study/README.md.

## Benches

The decks are the project's delay and energy benches in plain ngspice around the candidate's
subcircuit. A run with no decision is reported as no decision (None), never as a number. The
alternating benches cannot tell a comparator that decides by its input from one that reverses its
last decision, so each point also runs a follow check (+1, +1, -1, -1, +1 mV, read at the end of each
evaluation phase). A point where a measured cycle or any cycle of the follow check ends the wrong
way is reported as 'wrong decision'. This was seen where an input pair is nearly off (the input's
gate-drain coupling then outweighs its transconductance) and where the latch's kick turns a stalled
preamp.

c's polarity was checked by simulation: with M1p/M2p's gates swapped, c decides every cycle the
wrong way at ss -40 C, vcm 0.6 V, where only its PMOS preamp acts (tests/test_candidates.py).
"""

from __future__ import annotations

import argparse
import copy
import csv
import datetime as _dt
import io
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np

from sitlatch import SitlatchError, conditions, kit, ngspice, xschem

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dtdc.limits.toml"
RUNS = ROOT / "build" / "study"
STUDY = ROOT / "designs" / "dtdc" / "study"

CANDIDATES = ("n", "p", "c")
PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")
MAX_RUNS = 4  # ngspice runs at once
TIMEOUT_S = 900.0  # hang guard of one run

Sizes = dict[str, dict[str, Any]]  # device group -> {"flavour", "w" (total, um), "l" (um), "nf"}


@dataclass(frozen=True)
class Slot:
    """One device of a candidate: name, size group, polarity the group must have, d g s b, job."""

    name: str
    group: str
    polarity: str  # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    role: str


def _pair(names: tuple[str, str], pol: str, dgs1: str, dgs2: str, role: str) -> list[Slot]:
    """A matched pair, one size group named 'A/B'; its bulk on the rail of its polarity."""
    rail = "vss" if pol == "n" else "vdd"
    out = []
    for name, dgs in zip(names, (dgs1, dgs2)):
        d, g, s = dgs.split()
        out.append(Slot(name, "/".join(names), pol, d, g, s, rail, role))
    return out


def _one(name: str, pol: str, dgs: str, role: str) -> list[Slot]:
    d, g, s = dgs.split()
    return [Slot(name, name, pol, d, g, s, "vss" if pol == "n" else "vdd", role)]


# topologies

_N_PREAMP = [
    *_one("MT1", "n", "tail clk vss", "preamp tail, on while clk is high"),
    *_pair(("M1", "M2"), "n", "xn inn tail", "xp inp tail", "input pair: M1 (inn) discharges fn, M2 (inp) fp"),
    *_pair(("MS1", "MS2"), "n", "fn fp xn", "fp fn xp", "switch pair above the input pair"),
    *_pair(("MP1", "MP2"), "p", "fn clk vdd", "fp clk vdd", "reset of fn, fp to vdd while clk is low"),
    *_pair(("MC1", "MC2"), "p", "fn fp vdd", "fp fn vdd", "control pair: pulls the losing node back to vdd"),
]
_N_LATCH = [
    *_one("MT2", "p", "ltail clkb vdd", "latch tail, on while clk is high (gate clkb)"),
    *_pair(("MRP1", "MRP2"), "p", "outn fn ltail", "outp fp ltail",
           "latch input PMOS: lift outn, outp as fn, fp fall"),
    *_pair(("MLP1", "MLP2"), "p", "outn outp ltail", "outp outn ltail", "latch PMOS"),
    *_pair(("MLN1", "MLN2"), "n", "outn outp vss", "outp outn vss", "latch NMOS"),
    *_pair(("MRN1", "MRN2"), "n", "outn fn vss", "outp fp vss",
           "latch reset NMOS: hold outn, outp low while fn, fp are high"),
    *_one("MIP", "p", "clkb clk vdd", "clock inverter PMOS"),
    *_one("MIN", "n", "clkb clk vss", "clock inverter NMOS"),
]
_C_PMOS_PREAMP = [
    *_one("MT1p", "p", "tailp clkb vdd", "PMOS preamp tail, on while clk is high (gate clkb)"),
    *_pair(("M1p", "M2p"), "p", "gn inp tailp", "gp inn tailp",
           "PMOS input pair: M1p (inp) charges gn, the gate of fn's helper; M2p (inn) gp"),
    *_pair(("MR1p", "MR2p"), "n", "gn clkb vss", "gp clkb vss", "reset of gn, gp to ground while clk is low"),
    *_pair(("MH1", "MH2"), "n", "xn gn vss", "xp gp vss",
           "helpers in parallel with M1, M2 under the switch pair: pull fn, fp down as gn, gp rise"),
]
_P = [
    *_one("MT1", "p", "tail clkb vdd", "preamp tail from vdd, on while clk is high (gate clkb)"),
    *_pair(("M1", "M2"), "p", "xn inn tail", "xp inp tail", "input pair: M1 (inn) charges fn, M2 (inp) fp"),
    *_pair(("MS1", "MS2"), "p", "fn fp xn", "fp fn xp", "switch pair under the input pair"),
    *_pair(("MN1", "MN2"), "n", "fn clkb vss", "fp clkb vss", "reset of fn, fp to ground while clk is low"),
    *_pair(("MC1", "MC2"), "n", "fn fp vss", "fp fn vss", "control pair: pulls the losing node back to ground"),
    *_one("MT2", "n", "ltail clk vss", "latch tail to vss, on while clk is high"),
    *_pair(("MRN1", "MRN2"), "n", "outpb fn ltail", "outnb fp ltail",
           "latch input NMOS: pull outpb, outnb down as fn, fp rise"),
    *_pair(("MLN1", "MLN2"), "n", "outpb outnb ltail", "outnb outpb ltail", "latch NMOS"),
    *_pair(("MLP1", "MLP2"), "p", "outpb outnb vdd", "outnb outpb vdd", "latch PMOS"),
    *_pair(("MRP1", "MRP2"), "p", "outpb fn vdd", "outnb fp vdd",
           "latch reset PMOS: hold outpb, outnb at vdd while fn, fp are low"),
    *_one("MIP", "p", "clkb clk vdd", "clock inverter PMOS"),
    *_one("MIN", "n", "clkb clk vss", "clock inverter NMOS"),
    *_one("MOPP", "p", "outp outpb vdd", "output inverter of outp, PMOS"),
    *_one("MONP", "n", "outp outpb vss", "output inverter of outp, NMOS"),
    *_one("MOPN", "p", "outn outnb vdd", "output inverter of outn, PMOS"),
    *_one("MONN", "n", "outn outnb vss", "output inverter of outn, NMOS"),
]
TOPOLOGY: dict[str, tuple[Slot, ...]] = {
    "n": tuple(_N_PREAMP + _N_LATCH),
    "p": tuple(_P),
    "c": tuple(_N_PREAMP + _C_PMOS_PREAMP + _N_LATCH),
}


def _s(flavour: str, w: float, l: float, nf: int = 1) -> dict[str, Any]:
    return {"flavour": flavour, "w": w, "l": l, "nf": nf}


# the first cut's sizes
_FIRST_CUT: Sizes = {
    "MT1": _s("nfet_01v8", 8, 0.15, 4),
    "M1/M2": _s("nfet_01v8_lvt", 8, 0.5, 4),
    "MS1/MS2": _s("nfet_01v8", 4, 0.15, 2),
    "MP1/MP2": _s("pfet_01v8", 1, 0.25),
    "MC1/MC2": _s("pfet_01v8", 1, 0.25),
    "MT2": _s("pfet_01v8", 4, 0.25, 2),
    "MRP1/MRP2": _s("pfet_01v8", 2, 0.25),
    "MLP1/MLP2": _s("pfet_01v8", 2, 0.25),
    "MLN1/MLN2": _s("nfet_01v8", 1, 0.15),
    "MRN1/MRN2": _s("nfet_01v8", 1, 0.15),
    "MIP": _s("pfet_01v8", 2, 0.25),
    "MIN": _s("nfet_01v8", 1, 0.15),
}
# new parts, from the hand calculation above
_DEFAULTS: dict[str, Sizes] = {
    "n": _FIRST_CUT,
    "p": {
        "MT1": _s("pfet_01v8", 16, 0.25, 8),
        "M1/M2": _s("pfet_01v8_lvt", 8, 0.5, 4),
        "MS1/MS2": _s("pfet_01v8_lvt", 4, 0.35, 2),
        "MN1/MN2": _s("nfet_01v8", 0.5, 0.15),
        "MC1/MC2": _s("nfet_01v8", 0.5, 0.15),
        "MT2": _s("nfet_01v8", 2, 0.15),
        "MRN1/MRN2": _s("nfet_01v8", 1, 0.15),
        "MLN1/MLN2": _s("nfet_01v8", 1, 0.15),
        "MLP1/MLP2": _s("pfet_01v8", 2, 0.25),
        "MRP1/MRP2": _s("pfet_01v8", 1, 0.25),
        "MIP": _s("pfet_01v8", 4, 0.25, 2),
        "MIN": _s("nfet_01v8", 4, 0.15, 2),
        "MOPP": _s("pfet_01v8", 2, 0.25),
        "MONP": _s("nfet_01v8", 1, 0.15),
        "MOPN": _s("pfet_01v8", 2, 0.25),
        "MONN": _s("nfet_01v8", 1, 0.15),
    },
    "c": {
        **_FIRST_CUT,
        "MT1p": _s("pfet_01v8", 4, 0.25, 2),
        "M1p/M2p": _s("pfet_01v8_lvt", 4, 0.35, 2),
        "MR1p/MR2p": _s("nfet_01v8", 0.5, 0.15),
        "MH1/MH2": _s("nfet_01v8", 1, 0.15),
    },
}
# the latch PMOS that a preamp node or the other output drives
LATCH_PMOS = {"n": ("MRP1/MRP2", "MLP1/MLP2"), "c": ("MRP1/MRP2", "MLP1/MLP2"), "p": ("MLP1/MLP2", "MRP1/MRP2")}
INPUT_FLAVOURS = {"n": ("nfet_01v8_lvt", "nfet_01v8"), "c": ("nfet_01v8_lvt", "nfet_01v8"),
                  "p": ("pfet_01v8_lvt", "pfet_01v8")}
LATCH_PFETS = ("pfet_01v8", "pfet_01v8_lvt")


def _candidate(candidate: str) -> tuple[Slot, ...]:
    if candidate not in TOPOLOGY:
        raise SitlatchError(f"candidate '{candidate}': not one of {', '.join(CANDIDATES)}")
    return TOPOLOGY[candidate]


def groups(candidate: str) -> list[str]:
    """The size groups of a candidate, in netlist order."""
    return list(dict.fromkeys(slot.group for slot in _candidate(candidate)))


def default_sizes(candidate: str, input_flavour: str | None = None, latch_pfet: str = "pfet_01v8") -> Sizes:
    """A candidate's default sizes (a fresh copy), with the input pair's and the latch PMOS's flavour."""
    _candidate(candidate)
    sizes = copy.deepcopy(_DEFAULTS[candidate])
    if input_flavour is not None:
        if input_flavour not in INPUT_FLAVOURS[candidate]:
            raise SitlatchError(f"candidate {candidate}: input flavour '{input_flavour}' is not one of "
                                f"{', '.join(INPUT_FLAVOURS[candidate])}")
        sizes["M1/M2"]["flavour"] = input_flavour
    if latch_pfet not in LATCH_PFETS:
        raise SitlatchError(f"candidate {candidate}: latch PMOS flavour '{latch_pfet}' is not one of {', '.join(LATCH_PFETS)}")
    for group in LATCH_PMOS[candidate]:
        sizes[group]["flavour"] = latch_pfet
        sizes[group]["l"] = max(sizes[group]["l"], kit.flavour(latch_pfet).min_l)
    return sizes


def changed(sizes: Sizes, **groups_: dict[str, Any]) -> Sizes:
    """A copy of sizes with some groups' fields changed: changed(s, **{"MH1/MH2": {"w": 2}})."""
    out = copy.deepcopy(sizes)
    for group, fields in groups_.items():
        if group not in out:
            raise SitlatchError(f"sizes: no group '{group}' to change")
        out[group].update(fields)
    return out


def check_sizes(candidate: str, sizes: Sizes) -> None:
    """Refuse a sizes dict that does not size this candidate on the kit's grid and flavours."""
    want = groups(candidate)
    if not isinstance(sizes, dict):
        raise SitlatchError(f"candidate {candidate}: sizes must be a dict of device groups, not {type(sizes).__name__}")
    missing = [g for g in want if g not in sizes]
    if missing:
        raise SitlatchError(f"candidate {candidate}: sizes miss device group(s) {', '.join(missing)}")
    extra = [g for g in sizes if g not in want]
    if extra:
        raise SitlatchError(f"candidate {candidate}: sizes name group(s) {', '.join(map(str, extra))} "
                            f"that it does not have ({', '.join(want)})")
    polarity = {slot.group: slot.polarity for slot in _candidate(candidate)}
    for group in want:
        size = sizes[group]
        if not isinstance(size, dict) or set(size) != {"flavour", "w", "l", "nf"}:
            raise SitlatchError(f"candidate {candidate}: group {group}: needs exactly flavour, w, l, nf; got {size!r}")
        fl = kit.flavour(str(size["flavour"]))  # an unknown flavour raises here
        if fl.polarity != polarity[group]:
            raise SitlatchError(f"candidate {candidate}: group {group}: {fl.name} is {fl.polarity}-type; "
                                f"the slot needs a {polarity[group]}-type device")
        try:
            w, l, nf = float(size["w"]), float(size["l"]), size["nf"]
        except (TypeError, ValueError):
            raise SitlatchError(f"candidate {candidate}: group {group}: w and l must be numbers, got {size!r}") from None
        if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
            raise SitlatchError(f"candidate {candidate}: group {group}: nf must be a whole number >= 1, got {nf!r}")
        if not (math.isfinite(w) and math.isfinite(l)):
            raise SitlatchError(f"candidate {candidate}: group {group}: w, l must be finite")
        if w / nf < fl.min_w - 1e-9:
            raise SitlatchError(f"candidate {candidate}: group {group}: finger width {w / nf:g} um under "
                                f"{fl.name}'s least {fl.min_w:g} um")
        if l < fl.min_l - 1e-9:
            raise SitlatchError(f"candidate {candidate}: group {group}: L {l:g} um under {fl.name}'s least {fl.min_l:g} um")
        for what, value in (("finger width", w / nf), ("L", l)):
            if abs(kit.snap(value) - value) > 1e-9:
                raise SitlatchError(f"candidate {candidate}: group {group}: {what} {value:g} um is off the {kit.GRID_UM} um grid")


def subckt(candidate: str, sizes: Sizes) -> str:
    """The candidate as `.subckt dtdc clk inp inn outp outn vdd vss`, instance lines as xschem writes them."""
    slots = _candidate(candidate)
    check_sizes(candidate, sizes)
    lines = [f"* dtdc input-stage candidate '{candidate}' (sitlatch.topologies.candidates), schematic only",
             f".subckt dtdc {' '.join(PORTS)}"]
    for slot in slots:
        size = sizes[slot.group]
        lines.append(kit.mos_line(slot.name, slot.d, slot.g, slot.s, slot.b, size["flavour"], float(size["w"]),
                                  float(size["l"]), size["nf"]))
    lines.append(".ends")
    text = "\n".join(lines) + "\n"
    _check_nets(candidate, text)
    return text


def _check_nets(candidate: str, text: str) -> None:
    """Every port is used and every net reaches at least two terminals (nothing floats)."""
    count: dict[str, int] = {}
    for dev in parse_subckt(text).values():
        for net in dev["nets"]:
            count[net] = count.get(net, 0) + 1
    for port in PORTS:
        if port not in count:
            raise SitlatchError(f"candidate {candidate}: port {port} is connected to nothing")
    lone = [n for n, k in count.items() if k < 2 and n not in PORTS]
    if lone:
        raise SitlatchError(f"candidate {candidate}: net(s) {', '.join(lone)} reach only one terminal")


_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


def parse_subckt(text: str) -> dict[str, dict[str, Any]]:
    """The MOS instances of the first .subckt in a SPICE text: name -> nets (d g s b), model, W, L, nf."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    devices: dict[str, dict[str, Any]] = {}
    inside = False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = True
            continue
        if key.startswith(".ends"):
            break
        if not inside:
            continue
        if not key.startswith("x") or len(words) < 6:
            raise SitlatchError(f"subcircuit line not understood: {line.strip()}")
        head = line.split("=")[0].split()[:-1]  # name, nets, model (the words before the first key=value)
        name, nets, model = head[0][1:], tuple(head[1:5]), head[5]
        params = {k.lower(): v for k, v in _PARAM.findall(line[line.index(model) + len(model):])}
        try:
            devices[name] = {"nets": nets, "model": model, "w": float(params["w"]), "l": float(params["l"]),
                             "nf": int(params["nf"])}
        except (KeyError, ValueError) as exc:
            raise SitlatchError(f"subcircuit line without a plain W, L, nf ({exc}): {line.strip()}") from None
    if not devices:
        raise SitlatchError("no .subckt with MOS instances found")
    return devices


def summary(sizes: Sizes) -> str:
    """Sizes in one line: group flavour W/L xnf; ..."""
    return "; ".join(f"{g} {s['flavour']} {float(s['w']):g}/{float(s['l']):g}x{s['nf']}" for g, s in sizes.items())


# corners and benches

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str | None = None
    cap: str | None = None


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    """The specification's corners (signoff/dtdc.limits.toml)."""
    try:
        data = tomllib.loads(path.read_text())
        found = {str(c["name"]): Corner(str(c["name"]), str(c["process"]), float(c["temp"]), float(c["vdd"]),
                                        c.get("res"), c.get("cap"))
                 for c in data["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as exc:
        raise SitlatchError(f"{path}: corners unreadable ({exc})") from None
    if not found:
        raise SitlatchError(f"{path}: no corners")
    return found


def corner(name: str, path: Path = LIMITS) -> Corner:
    table = corners(path)
    if name not in table:
        raise SitlatchError(f"corner '{name}': not one of {', '.join(table)} ({path})")
    return table[name]


def _inverter(suffix: str, inp: str, out: str, supply: str, wp: float, wn: float) -> list[str]:
    """xschem._Bench.inverter: a kit-device inverter (L = 0.15 um) between supply and vss."""
    return [kit.mos_line(f"MPD{suffix}", out, inp, supply, supply, "pfet_01v8", wp, 0.15),
            kit.mos_line(f"MND{suffix}", out, inp, "vss", "vss", "nfet_01v8", wn, 0.15)]


def driver(ideal: str, clk: str, supply: str, first: str) -> list[str]:
    """xschem._Bench.driver: an ideal pulse into two kit-device inverters."""
    return _inverter("1", ideal, "ck1", first, 2, 1) + _inverter("2", "ck1", clk, supply, 4, 2)


def dut_lines(cond: conditions.Conditions) -> list[str]:
    load = xschem.spice_number(cond.load_f)
    return ["xdut clk inp inn outp outn vdd vss dtdc", f"Cp outp vss {load} m=1", f"Cn outn vss {load} m=1"]


def delay_deck(candidate: str, sizes: Sizes, corner_name: str, vcm: float) -> str:
    """The delay bench (build/dtdc/benches/delay.spice) around a candidate."""
    return delay_deck_around(subckt(candidate, sizes), f"dtdc candidate {candidate}", corner_name, vcm)


def delay_deck_around(dut: str, title: str, corner_name: str, vcm: float) -> str:
    """The delay bench around the block's subcircuit text dut."""
    c = corner(corner_name)
    cond = conditions.for_run("dtdc")
    per = cond.period_ns
    step = cond.delay.overdrive_v
    changes = [per * k + 0.75 * per for k in range(3)]
    lines = [f"* {title}: delay bench, {c.name} ({c.process}, {c.temp:g} C), vcm {vcm:g} V",
             ngspice.header(c.process, c.temp).rstrip(),
             "Vdd vdd 0 vdd", "Vss vss 0 0",
             f"Vck ck0 0 {xschem.clock(per)}",
             f"Vinp inp 0 {xschem.pwl_alternating(+1, step, changes, +1)}",
             f"Vinn inn 0 {xschem.pwl_alternating(+1, step, changes, -1)}",
             *driver("ck0", "clk", "vdd", "vdd"), *dut_lines(cond),
             xschem.measures("delay", cond=cond, vdd=c.vdd, vcm=vcm), dut, ".end"]
    return "\n".join(lines) + "\n"


def energy_deck(candidate: str, sizes: Sizes, corner_name: str, vcm: float) -> str:
    """The energy bench (build/dtdc/benches/energy.spice) around a candidate."""
    return energy_deck_around(subckt(candidate, sizes), f"dtdc candidate {candidate}", corner_name, vcm)


def energy_deck_around(dut: str, title: str, corner_name: str, vcm: float) -> str:
    """The energy bench around the block's subcircuit text dut."""
    c = corner(corner_name)
    cond = conditions.for_run("dtdc")
    per = cond.period_ns
    step = cond.energy.overdrive_v
    lines = [f"* {title}: energy bench, {c.name} ({c.process}, {c.temp:g} C), vcm {vcm:g} V",
             ngspice.header(c.process, c.temp).rstrip(),
             "Vdd vdd 0 vdd", "Vss vss 0 0", "Vaux vaux 0 vdd", "Vclk vclk 0 vdd", "Vref vref 0 vdd",
             f"Vck ck0 0 {xschem.clock(per)}",
             f"Vinp inp 0 {xschem.pulse_alternating(+1, step, per)}",
             f"Vinn inn 0 {xschem.pulse_alternating(-1, step, per)}",
             *driver("ck0", "clk", "vclk", "vaux"), *_inverter("3", "ck1", "ckref", "vref", 4, 2), *dut_lines(cond),
             xschem.measures("energy", cond=cond, vdd=c.vdd, vcm=vcm), dut, ".end"]
    return "\n".join(lines) + "\n"


# the follow check's inputs in mV, which tell a comparator that decides by its input from one that
# repeats or reverses its last decision
FOLLOW_SIGNS = (+1, +1, -1, -1, +1)


def _pwl_pattern(signs: tuple[int, ...], step_v: float, node_sign: int, per: float) -> str:
    """vcm +- step/2 with the sign of each cycle, changed at 0.75 of the period before it (clk low)."""

    def level(sign: int) -> str:
        return f"'vcm{'+' if sign * node_sign > 0 else '-'}{step_v / 2:g}'"

    pts = [f"0 {level(signs[0])}"]
    for k in range(1, len(signs)):
        t = (k - 1) * per + 0.75 * per
        pts += [f"{t:g}n {level(signs[k - 1])}", f"{t + 0.1:g}n {level(signs[k])}"]
    return "pwl(" + " ".join(pts) + ")"


def follow_deck(candidate: str, sizes: Sizes, corner_name: str, vcm: float) -> str:
    """The delay bench's circuit with the input pattern FOLLOW_SIGNS and no measures (read from the waveform)."""
    return follow_deck_around(subckt(candidate, sizes), f"dtdc candidate {candidate}", corner_name, vcm)


def follow_deck_around(dut: str, title: str, corner_name: str, vcm: float) -> str:
    """The follow check around the block's subcircuit text dut."""
    c = corner(corner_name)
    cond = conditions.for_run("dtdc")
    per = cond.period_ns
    step = cond.delay.overdrive_v
    lines = [f"* {title}: follow check, {c.name} ({c.process}, {c.temp:g} C), vcm {vcm:g} V",
             ngspice.header(c.process, c.temp).rstrip(),
             "Vdd vdd 0 vdd", "Vss vss 0 0",
             f"Vck ck0 0 {xschem.clock(per)}",
             f"Vinp inp 0 {_pwl_pattern(FOLLOW_SIGNS, step, +1, per)}",
             f"Vinn inn 0 {_pwl_pattern(FOLLOW_SIGNS, step, -1, per)}",
             *driver("ck0", "clk", "vdd", "vdd"), *dut_lines(cond),
             f".param vdd={c.vdd:g} vcm={vcm:g}",
             f".tran 2p {len(FOLLOW_SIGNS) * per:g}n",
             dut, ".end"]
    return "\n".join(lines) + "\n"


# running

_SLOTS = threading.BoundedSemaphore(MAX_RUNS)
DELAY_VOID = re.compile(r"measure '(tdec3|tdec4)' failed")


def _run(deck: str, workdir: Path, name: str) -> ngspice.Result:
    with _SLOTS:
        return ngspice.run(deck, workdir, name=name, timeout_s=TIMEOUT_S)


def decisions(waves: ngspice.Named[np.ndarray], vdd: float, ends_ns: list[float]) -> list[str]:
    """At each moment: 'outp' (outp above vdd/2, outn below), 'outn', or 'none'."""
    t = waves["time"]
    outp, outn = waves["v(outp)"], waves["v(outn)"]
    said = []
    for end in ends_ns:
        te = end * 1e-9
        if not t[0] <= te <= t[-1]:
            raise SitlatchError(f"waveform ends at {t[-1] * 1e9:g} ns, before {end:g} ns")
        p, n = float(np.interp(te, t, outp)), float(np.interp(te, t, outn))
        said.append("outp" if p > vdd / 2 > n else "outn" if n > vdd / 2 > p else "none")
    return said


def cycle_ends(cycles: int) -> list[float]:
    """The last moment of each evaluation phase that the benches read (clk falls at half a period)."""
    cond = conditions.load("dtdc")
    per, half = cond.period_ns, cond.half_ns
    return [k * per + half - 0.05 for k in range(cycles)]


def delay(candidate: str, sizes: Sizes, corner_name: str, vcm: float, workdir: Path) -> dict[str, Any]:
    """Run the delay bench: delay_ps (None unless both measured cycles decide the right way), the outcome
    ('decided', 'no decision', or 'wrong decision' when a measured cycle ends the wrong way) and how each
    of the four cycles (+1, -1, +1, -1 mV; the first two are the bench's warm-up) ended."""
    c = corner(corner_name)
    deck = delay_deck(candidate, sizes, corner_name, vcm)
    void = None
    try:
        result = _run(deck, workdir, "delay")
        value: float | None = result.measures["delay_ps"]
    except SitlatchError as exc:
        if not DELAY_VOID.search(str(exc)):
            raise
        void, value = str(exc), None
    waves = ngspice.read_raw(workdir / "delay.raw")
    said = decisions(waves, c.vdd, cycle_ends(4))
    want = ["outp", "outn", "outp", "outn"]
    if value is not None and value >= 1e6 - 1:  # the bench's mark of a decision lost before clk falls
        value = None
    if value is None and void is not None and said[2:] == want[2:]:
        raise SitlatchError(f"{workdir}/delay.sp: the measure voided the run but both measured cycles end decided "
                            f"({void}); measure and waveform disagree")
    if value is not None and said[2:] != want[2:]:
        raise SitlatchError(f"{workdir}/delay.sp: delay_ps {value:g} printed but the waveform ends {said[2:]}")
    wrong = [k for k in (2, 3) if said[k] not in ("none", want[k])]  # the measured cycles; warm-up is the bench's
    if wrong:
        outcome, value = "wrong decision", None
    else:
        outcome = "no decision" if value is None else "decided"
    return {"delay_ps": value, "outcome": outcome, "delay_cycles": said}


def follow(candidate: str, sizes: Sizes, corner_name: str, vcm: float, workdir: Path) -> list[str]:
    """Run the follow check: how each cycle of FOLLOW_SIGNS ended ('outp', 'outn' or 'none')."""
    c = corner(corner_name)
    result = _run(follow_deck(candidate, sizes, corner_name, vcm), workdir, "follow")
    return decisions(result.raw(), c.vdd, cycle_ends(len(FOLLOW_SIGNS)))


def _follows(said: list[str]) -> bool:
    """No cycle of the follow check ended the wrong way (an undecided cycle is the delay bench's to judge)."""
    return all(s in ("none", "outp" if k > 0 else "outn") for s, k in zip(said, FOLLOW_SIGNS))


def energy(candidate: str, sizes: Sizes, corner_name: str, vcm: float, workdir: Path) -> dict[str, Any]:
    """Run the energy bench: energy_fJ, its vdd and clock terms, and how many of its 8 measured decisions
    ended right and wrong."""
    c = corner(corner_name)
    n = conditions.load("dtdc").energy.decisions
    result = _run(energy_deck(candidate, sizes, corner_name, vcm), workdir, "energy")
    said = decisions(result.raw(), c.vdd, cycle_ends(2 + n))[2:]
    want = ["outp" if k % 2 == 0 else "outn" for k in range(n)]
    right = sum(s == w for s, w in zip(said, want))
    wrong = sum(s not in ("none", w) for s, w in zip(said, want))
    return {"energy_fJ": result.measures["energy_fJ"], "e_vdd_fJ": result.measures["e_vdd_fJ"],
            "e_clk_fJ": result.measures["e_clk_fJ"], "energy_right": right, "energy_wrong": wrong}


def vtag(vcm: float) -> str:
    return f"{vcm:g}".replace(".", "p")


def run_dir(tag: str, corner_name: str, vcm: float, root: Path = RUNS) -> Path:
    return root / tag / f"{corner_name}_vcm{vtag(vcm)}"


def spot_check(candidate: str, sizes: Sizes, corner: str, vcm: float, tag: str | None = None,
               root: Path = RUNS) -> dict[str, Any]:
    """Delay and energy of a candidate at one corner and vcm, on the schematic netlist.

    delay_ps is None unless the delay bench decides the right way in both measured cycles and the follow
    check (+1, +1, -1, -1, +1 mV) ends no cycle the wrong way; outcome says why not ('no decision',
    'wrong decision'). Runs in build/study/TAG/CORNER_vcmX/{delay,follow,energy}/."""
    vdd = conditions.load("dtdc").vdd
    if not 0 < vcm < vdd:
        raise SitlatchError(f"vcm {vcm:g} V: outside the supply")
    base = run_dir(tag or candidate, corner, vcm, root)
    out = delay(candidate, sizes, corner, vcm, base / "delay")
    out["follow_cycles"] = follow(candidate, sizes, corner, vcm, base / "follow")
    if out["outcome"] == "decided" and not _follows(out["follow_cycles"]):
        out["outcome"], out["delay_ps"] = "wrong decision", None
    out.update(energy(candidate, sizes, corner, vcm, base / "energy"))
    return out


def direction_check(candidate: str, sizes: Sizes, tag: str | None = None, root: Path = RUNS) -> list[str]:
    """The short runs before any figure is trusted, at tt and the table's vcm: every cycle of the delay
    bench (+1, -1, +1, -1 mV) and of the follow check (+1, +1, -1, -1, +1 mV) must decide, and the right
    way. Returns the delay bench's four decisions."""
    vcm = conditions.load("dtdc").vcm
    out = delay(candidate, sizes, "tt", vcm, root / (tag or candidate) / f"direction_tt_vcm{vtag(vcm)}")
    if out["delay_cycles"] != ["outp", "outn", "outp", "outn"]:
        raise SitlatchError(f"candidate {candidate}: direction check at tt, vcm {vcm:g} V: the cycles at +1, -1, +1, -1 mV "
                            f"ended {', '.join(out['delay_cycles'])}, not outp, outn, outp, outn"
                            + (" (the candidate decides the wrong way: a bug)"
                               if any(s not in ("none", w) for s, w in zip(out["delay_cycles"], ["outp", "outn"] * 2)) else ""))
    said = follow(candidate, sizes, "tt", vcm, root / (tag or candidate) / f"follow_tt_vcm{vtag(vcm)}")
    want = ["outp" if k > 0 else "outn" for k in FOLLOW_SIGNS]
    if said != want:
        raise SitlatchError(f"candidate {candidate}: follow check at tt, vcm {vcm:g} V: the cycles at "
                            f"{', '.join(f'{k:+d}' for k in FOLLOW_SIGNS)} mV ended {', '.join(said)}, not {', '.join(want)}"
                            + (" (the candidate decides the wrong way: a bug)" if not _follows(said) else ""))
    return out["delay_cycles"]


# the study runs

SPOTS = [("ss_cold", 0.6), ("ss_cold", 1.2), ("ff_hot", 0.6), ("ff_hot", 1.2), ("tt", 0.9)]


@dataclass(frozen=True)
class Variant:
    tag: str  # run folder and table name
    candidate: str
    sizes: Sizes
    note: str


def defaults() -> list[Variant]:
    return [Variant(f"{c}_default", c, default_sizes(c), "default sizes" + (" (first cut)" if c == "n" else ""))
            for c in CANDIDATES]


def tries() -> list[Variant]:
    """The sizing tries recorded in designs/dtdc/study/README.md, in the order they were made."""
    n_lvt = default_sizes("n", latch_pfet="pfet_01v8_lvt")
    c0 = default_sizes("c")
    c_lvt = default_sizes("c", latch_pfet="pfet_01v8_lvt")
    return [
        Variant("p_ms_std", "p", changed(default_sizes("p"), **{"MS1/MS2": {"flavour": "pfet_01v8", "l": 0.25}}),
                "p; switch pair pfet_01v8 4/0.25 nf2 (p's first default)"),
        Variant("n_latch_lvt", "n", n_lvt, "n; latch PMOS MRP/MLP pfet_01v8_lvt 2/0.35"),
        Variant("c_latch_lvt", "c", c_lvt, "c; latch PMOS MRP/MLP pfet_01v8_lvt 2/0.35"),
        Variant("c_min2", "c", changed(c0, MIN={"w": 2}), "c; clock inverter MIN 2/0.15"),
        Variant("c_helper2", "c", changed(c0, **{"MH1/MH2": {"w": 2}}), "c; helpers MH1/MH2 2/0.15"),
        Variant("c_pair8", "c", changed(c0, **{"M1p/M2p": {"w": 8, "l": 0.5, "nf": 4}}), "c; PMOS pair M1p/M2p 8/0.5 nf4"),
        Variant("c_tailp2", "c", changed(c0, MT1p={"w": 2, "nf": 1}), "c; PMOS preamp tail MT1p 2/0.25"),
        Variant("c_lvt_h2_min2", "c", changed(c_lvt, MIN={"w": 2}, **{"MH1/MH2": {"w": 2}}),
                "c; latch PMOS pfet_01v8_lvt 2/0.35; helpers 2/0.15; MIN 2/0.15"),
        Variant("c_lvt_h2_min2_tailp2", "c", changed(c_lvt, MIN={"w": 2}, MT1p={"w": 2, "nf": 1}, **{"MH1/MH2": {"w": 2}}),
                "c; as c_lvt_h2_min2 with MT1p 2/0.25"),
    ]


def _git_run() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise SitlatchError(f"git rev-parse in {ROOT}: {exc}") from None
    return f"{head} + working tree; {_dt.date.today().isoformat()}"


def study(variants: list[Variant], out_csv: Path, spots: list[tuple[str, float]] = SPOTS) -> list[dict[str, Any]]:
    """Direction check of each variant, then its spot checks, at most MAX_RUNS ngspice runs at once;
    write out_csv (atomically) and return the rows. Any failed run fails the whole study."""
    run = _git_run()
    energy_decisions = conditions.for_run("dtdc").energy.decisions
    with ThreadPoolExecutor(max_workers=MAX_RUNS) as pool:
        checks = {v.tag: pool.submit(direction_check, v.candidate, v.sizes, v.tag) for v in variants}
        for tag, fut in checks.items():
            fut.result()  # raises on a wrong or missing decision
        jobs = [(v, c, vcm, pool.submit(spot_check, v.candidate, v.sizes, c, vcm, v.tag))
                for v in variants for c, vcm in spots]
        errors, rows = [], []
        for v, c, vcm, fut in jobs:
            try:
                r = fut.result()
            except SitlatchError as exc:
                errors.append(f"{v.tag} {c} vcm {vcm:g}: {exc}")
                continue
            rows.append({
                "candidate": v.candidate, "variant": v.tag, "note": v.note, "sizes": summary(v.sizes),
                "corner": c, "vcm_V": f"{vcm:g}",
                "delay_ps": r["outcome"] if r["delay_ps"] is None else f"{r['delay_ps']:.0f}",
                "delay_cycles": " ".join(r["delay_cycles"]), "follow_cycles": " ".join(r["follow_cycles"]),
                "energy_fJ": f"{r['energy_fJ']:.0f}", "e_vdd_fJ": f"{r['e_vdd_fJ']:.0f}",
                "e_clk_fJ": f"{r['e_clk_fJ']:.0f}",
                "energy_right": f"{r['energy_right']}/{energy_decisions}",
                "energy_wrong": f"{r['energy_wrong']}/{energy_decisions}",
                "run": run})
    if errors or not rows:
        raise SitlatchError("study failed; nothing written:\n  " + ("\n  ".join(errors) or "no variants"))
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=list(rows[0]), lineterminator="\n")
    w.writeheader()
    w.writerows(rows)
    out_csv.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_csv.with_suffix(".tmp")
    tmp.write_text(buf.getvalue())
    os.replace(tmp, out_csv)
    return rows


def table(rows: list[dict[str, Any]]) -> str:
    """A Markdown table of study rows: one line a variant, delay / energy at each spot."""
    spots = list(dict.fromkeys((r["corner"], r["vcm_V"]) for r in rows))
    head = "| variant | " + " | ".join(f"{c} {v} V" for c, v in spots) + " |"
    lines = [head, "|" + "---|" * (len(spots) + 1)]
    for tag in dict.fromkeys(r["variant"] for r in rows):
        cells = []
        for c, v in spots:
            r = next(x for x in rows if x["variant"] == tag and x["corner"] == c and x["vcm_V"] == v)
            d = f"{r['delay_ps']} ps" if r["delay_ps"][:1].isdigit() else r["delay_ps"]
            cells.append(f"{d} / {r['energy_fJ']} fJ")
        lines.append(f"| {tag} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + f"\n\ndelay / energy a comparison, schematic; run {rows[0]['run']}\n"


def device_points() -> dict[str, dict[str, float]]:
    """The device points of the hand calculation in this module's docstring (tt 27, ss -40, ff 125 C)."""
    body = """Vdd vdd 0 1.8
Vtp tp 0 1.7
Vtn tn 0 0.1
Vg06 g06 0 0.6
Vg12 g12 0 1.2
Vmid mid 0 0.9
XPA mid g06 tp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=4
XPB mid g12 tp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=4
XPC mid g06 tp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2
XPD mid g06 tp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=4
XNA mid g06 tn 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4
XNB mid g12 tn 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4
XTP tp 0 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.25 nf=8
XH mid mid 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XHT mid vdd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XPL mid mid vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XPR mid mid vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1
XPLOFF 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
XPROFF 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1
.control
op
let pin_lvt_8_vcm0p6_id_uA = @m.xpa.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let pin_lvt_8_vcm0p6_gm_uS = @m.xpa.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let pin_lvt_8_cgg_fF = @m.xpa.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e15
let pin_lvt_8_vcm1p2_id_uA = @m.xpb.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let pin_lvt_4_vcm0p6_id_uA = @m.xpc.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let pin_lvt_4_vcm0p6_gm_uS = @m.xpc.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let pin_lvt_4_cgg_fF = @m.xpc.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e15
let pin_std_8_vcm0p6_id_uA = @m.xpd.msky130_fd_pr__pfet_01v8[id] * 1e6
let nin_lvt_8_vcm0p6_id_uA = @m.xna.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let nin_lvt_8_vcm1p2_id_uA = @m.xnb.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ptail_16_id_uA = @m.xtp.msky130_fd_pr__pfet_01v8[id] * 1e6
let helper_full_id_uA = @m.xht.msky130_fd_pr__nfet_01v8[id] * 1e6
let helper_mid_id_uA = @m.xh.msky130_fd_pr__nfet_01v8[id] * 1e6
let helper_vth_V = @m.xh.msky130_fd_pr__nfet_01v8[vth]
let latch_p_id_uA = @m.xpr.msky130_fd_pr__pfet_01v8[id] * 1e6
let latch_p_vth_V = @m.xpr.msky130_fd_pr__pfet_01v8[vth]
let latch_plvt_id_uA = @m.xpl.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let latch_plvt_vth_V = @m.xpl.msky130_fd_pr__pfet_01v8_lvt[vth]
print pin_lvt_8_vcm0p6_id_uA pin_lvt_8_vcm0p6_gm_uS pin_lvt_8_cgg_fF pin_lvt_8_vcm1p2_id_uA
print pin_lvt_4_vcm0p6_id_uA pin_lvt_4_vcm0p6_gm_uS pin_lvt_4_cgg_fF pin_std_8_vcm0p6_id_uA
print nin_lvt_8_vcm0p6_id_uA nin_lvt_8_vcm1p2_id_uA ptail_16_id_uA helper_full_id_uA helper_mid_id_uA helper_vth_V
let latch_plvt_off_nA = @m.xploff.msky130_fd_pr__pfet_01v8_lvt[id] * 1e9
let latch_p_off_nA = @m.xproff.msky130_fd_pr__pfet_01v8[id] * 1e9
print latch_p_id_uA latch_p_vth_V latch_plvt_id_uA latch_plvt_vth_V latch_plvt_off_nA latch_p_off_nA
.endc
.end
"""
    out = {}
    for name in ("tt", "ss_cold", "ff_hot"):
        c = corner(name)
        deck = f"* dtdc candidates: device points of the hand calculation, {name}\n{ngspice.header(c.process, c.temp)}{body}"
        out[name] = dict(_run(deck, RUNS / "points" / name, "points").measures)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m sitlatch.topologies.candidates", description=__doc__.split("\n")[0])
    ap.add_argument("--tries", action="store_true", help="run the sizing tries (designs/dtdc/study/tries.csv) "
                    "instead of the default candidates (designs/dtdc/study/spotcheck.csv)")
    ap.add_argument("--points", action="store_true", help="print the device points of the hand calculation")
    args = ap.parse_args(argv)
    t0 = _dt.datetime.now()
    try:
        if args.points:
            for name, values in device_points().items():
                print(name, " ".join(f"{k}={v:.4g}" for k, v in values.items()))
            return 0
        variants, out = (tries(), STUDY / "tries.csv") if args.tries else (defaults(), STUDY / "spotcheck.csv")
        rows = study(variants, out)
    except SitlatchError as exc:
        print(f"candidates: {exc}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"wrote {out.relative_to(ROOT)}; {len(rows)} spot checks in {(_dt.datetime.now() - t0).total_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
