from __future__ import annotations

from dataclasses import dataclass, field

from sitlatch.topologies import Equations, Figure, Part, Topology, Variable
from sitlatch.topologies.dtdc import Devices

C_LOAD = 10e-15


@dataclass(frozen=True)
class Condition:
    process: str = "tt"
    temp: float = 27
    vdd: float = 1.8
    vcm: float = 0.9
    wiring: dict[str, float] = field(default_factory=dict)


def member(group: str, k: int = 0) -> str:
    return TOPOLOGY.groups[group][k]


def delay_ps(dv: Devices, mismatch: object) -> float:
    """The winning output's fall to half the supply on half the tail current, or on the input device's
    own current where that is less."""
    vdd, vcm = dv.cond.vdd, dv.cond.vcm
    i_tail = dv.op(member("tail"), vgs=vdd, vds=0.2)["id"]
    i_pair = dv.op(member("pair"), vgs=vcm - 0.1, vds=vdd / 2, vsb=0.1)["id"]
    c_out = (C_LOAD + dv.cdrain(member("pair"), vgs=vcm - 0.1, vds=vdd / 2, vsb=0.1)
             + dv.cdrain(member("load"), vgs=vdd / 2, vds=vdd / 2) + dv.cgg(member("load", 1), vgs=vdd / 2, vds=vdd / 2)
             + dv.cond.wiring.get("outn", 0.0))
    return c_out * (vdd / 2) / min(i_tail / 2, i_pair) * 1e12


TOPOLOGY = Topology(
    name="cpair",
    title="made-up clocked input pair with a cross-coupled PMOS load, for the tests",
    origin="tests/cases/topology/clocked_pair.py",
    ports=("clk", "inp", "inn", "outp", "outn", "vdd", "vss"),
    devices=(
        Part("MT", "nfet_01v8", "tail", "clk", "vss", "tail, on while clk is high"),
        Part("M1", "nfet_01v8_lvt", "outn", "inp", "tail", "input device of inp"),
        Part("M2", "nfet_01v8_lvt", "outp", "inn", "tail", "input device of inn"),
        Part("MP1", "pfet_01v8", "outn", "outp", "vdd", "load of outn"),
        Part("MP2", "pfet_01v8", "outp", "outn", "vdd", "load of outp"),
    ),
    groups={"tail": ("MT",), "pair": ("M1", "M2"), "load": ("MP1", "MP2")},
    fixed={"MP1": (1.0, 0.15), "MP2": (1.0, 0.15)},
    variables=(
        Variable("pair_w_um", ("M1", "M2"), "w", 1.0, 8.0),
        Variable("tail_w_um", ("MT",), "w", 1.0, 8.0),
    ),
    lengths={"M1": 0.5, "M2": 0.5, "MT": 0.15},
    split=("MT",),
    rows={"n": ("MT/2", "M1|M2"), "p": ("MP1:MP2",)},
    equations=Equations(condition=Condition, devices=Devices, figures=(Figure("delay", "delay", delay_ps),),
                        objective="delay"),
)
TOPOLOGIES = (TOPOLOGY,)
