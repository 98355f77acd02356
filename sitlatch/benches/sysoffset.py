import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from sitlatch import SitlatchError, conditions, ngspice, xschem
from sitlatch.topologies import candidates

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "sysoffset"
SPAN_MV = 2.0
RESOLUTION_UV = 10.0
TSTEP = "5p"
# a warm-up cycle at the same input brings the nodes from the dc reset state into the clocked one: on
# layout v2's extraction at tt, vcm 1.2 V, a decision from the dc state crosses at +1.71 mV, one after a
# warm-up cycle at +1.29 mV
CYCLES = 2
REGENERATING_V = 0.01
SUBCKT = re.compile(r"^\.subckt\s+dtdc\b.*?^\.ends\b[^\n]*$", re.M | re.S | re.I)


@dataclass(frozen=True)
class Crossing:
    vos_mV: float  # input difference (inp - inn) at which the decision turns from outn to outp
    low_mV: float
    high_mV: float
    runs: int


def subckt_text(netlist: Path) -> str:
    try:
        text = netlist.read_text()
    except OSError as exc:
        raise SitlatchError(f"{netlist}: no netlist ({exc})") from None
    found = SUBCKT.findall(text)
    if len(found) != 1:
        raise SitlatchError(f"{netlist}: expected one .subckt dtdc, found {len(found)}")
    return found[0]


def deck(dut: str, corner_name: str, vcm: float, vin_mV: float) -> str:
    """CYCLES decisions at one fixed input difference, the last one read in its evaluation phase."""
    c = candidates.corner(corner_name)
    cond = conditions.load("dtdc")
    period = cond.period_ns
    cycles = CYCLES
    read_ns = (cycles - 1) * period + cond.half_ns - 0.05
    half = vin_mV / 2e3
    lines = [f"* dtdc systematic offset: {c.name} ({c.process}, {c.temp:g} C), vcm {vcm:g} V, vin {vin_mV:+.4f} mV",
             ngspice.header(c.process, c.temp).rstrip(),
             f".param vdd={c.vdd:g} vcm={vcm:g}",
             "Vdd vdd 0 vdd", "Vss vss 0 0",
             f"Vck ck0 0 {xschem.clock(period)}",
             f"Vinp inp 0 '{vcm:g}+{half:.9f}'", f"Vinn inn 0 '{vcm:g}-{half:.9f}'",
             *candidates.driver("ck0", "clk", "vdd", "vdd"), *candidates.dut_lines(cond),
             ".option klu",
             f".tran 2p {cycles * period:g}n 0 {TSTEP}",
             f".meas tran vp find v(outp) at={read_ns:g}n",
             f".meas tran vn find v(outn) at={read_ns:g}n",
             dut, ".end"]
    return "\n".join(lines) + "\n"


def decision(vp: float, vn: float, vdd: float) -> int:
    """+1 when outp won, -1 when outn won; an undecided pair of outputs fails."""
    if vp > vdd / 2 > vn:
        return +1
    if vn > vdd / 2 > vp:
        return -1
    # within a few uV of the crossing the latch may still be regenerating at the read time
    if abs(vp - vn) >= REGENERATING_V and max(vp, vn) > vdd / 4 and min(vp, vn) < vdd / 2:
        return +1 if vp > vn else -1
    raise SitlatchError(f"no decision: outp {vp:.3f} V, outn {vn:.3f} V against vdd/2 {vdd / 2:.3f} V")


def bisect(decide: Callable[[float], int], span_mV: float = SPAN_MV, resolution_uV: float = RESOLUTION_UV) -> Crossing:
    """The crossing of decide(vin) from -1 to +1 inside +-span, halved to the resolution; a fixed count of runs."""
    low, high = -span_mV, span_mV
    if decide(low) != -1 or decide(high) != +1:
        raise SitlatchError(f"the decision does not turn from outn at {low:+g} mV to outp at {high:+g} mV: "
                            "the offset is outside the span or the outputs do not follow the input")
    steps = math.ceil(math.log2(2 * span_mV * 1e3 / resolution_uV))
    for _ in range(steps):
        mid = (low + high) / 2
        if decide(mid) == +1:
            high = mid
        else:
            low = mid
    return Crossing((low + high) / 2, low, high, steps + 2)


def run(netlist: Path, corner_name: str, vcm: float, workdir: Path) -> Crossing:
    dut = subckt_text(netlist)
    vdd = candidates.corner(corner_name).vdd
    count = 0

    def decide(vin_mV: float) -> int:
        nonlocal count
        count += 1
        result = ngspice.run(deck(dut, corner_name, vcm, vin_mV), workdir, name=f"step{count:02d}", timeout_s=600)
        return decision(result.measures["vp"], result.measures["vn"], vdd)

    return bisect(decide)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sitlatch.benches.sysoffset",
                                     description="systematic offset of a dtdc netlist by a noise-free bisection")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vcm", type=float, action="append")
    args = parser.parse_args(argv)
    try:
        for vcm in args.vcm or [0.6, 0.9, 1.2]:
            workdir = WORK / f"{args.netlist.stem}_{args.corner}_vcm{vcm:g}"
            found = run(args.netlist, args.corner, vcm, workdir)
            print(f"{args.corner} vcm {vcm:g} V: vos {found.vos_mV * 1e3:+.1f} uV "
                  f"(between {found.low_mV * 1e3:+.1f} and {found.high_mV * 1e3:+.1f} uV, {found.runs} runs)")
    except SitlatchError as exc:
        print(f"sysoffset: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
