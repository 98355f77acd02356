from __future__ import annotations

import re
import resource
import sys
from pathlib import Path

from sitlatch import SitlatchError, conditions, ngspice, xschem
from sitlatch.conditions import Conditions

ROOT = Path(__file__).resolve().parent.parent


def bench_body(deck: str, block: str, cond: Conditions) -> str:
    """The delay bench's sources and loads, with alternating inputs every cycle and no measures."""
    lines = []
    for line in deck.splitlines():
        low = line.strip().lower()
        if low.startswith(("* expanding", f".subckt {block}")):
            break
        if low.startswith((".tran", ".meas", ".param", "bok", ".end", "**.")):
            continue
        if low.startswith("vinp ") or low.startswith("vinn "):
            continue
        lines.append(line)
    if not any(re.match(rf"^x\S*\s.*\b{block}\s*$", ln.strip(), re.I) for ln in lines):
        raise SitlatchError(f"delay bench of {block}: no instance of {block} found")
    # inputs alternating every cycle
    step = cond.delay.overdrive_v
    lines.append(f"Vinp inp 0 {xschem.pulse_alternating(+1, step, cond.period_ns)}")
    lines.append(f"Vinn inn 0 {xschem.pulse_alternating(-1, step, cond.period_ns)}")
    return "\n".join(lines)


def deck_for(netlist: Path, body: str, cond: Conditions) -> str:
    decisions = cond.budget.decisions
    stop_ns = decisions * cond.period_ns
    return "\n".join([
        f"* budget run: {decisions} decisions, {netlist}",
        ngspice.header("tt", 27),
        f".param vdd={cond.vdd:g} vcm={cond.vcm:g}",
        f".include {netlist.resolve()}",
        body,
        ".save v(outp) v(outn) v(clk)",
        f".tran 10p {stop_ns:g}n",
        ".end",
    ])


def time_run(deck: str, workdir: Path) -> float:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(deck, workdir, name="budget", timeout_s=3600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def count_elements(netlist: Path) -> dict[str, int]:
    counts = {"devices": 0, "resistors": 0, "capacitors": 0}
    for line in netlist.read_text().splitlines():
        c = line[:1].lower()
        if c == "x":
            counts["devices"] += 1
        elif c == "r":
            counts["resistors"] += 1
        elif c == "c":
            counts["capacitors"] += 1
    return counts


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m sitlatch.budget BLOCK", file=sys.stderr)
        return 2
    block = args[0]
    netlists = {
        "schematic": ROOT / "build" / block / f"{block}.spice",
        "extracted": ROOT / "build" / "signoff" / block / "netlists" / f"{block}.spice",
    }
    bench = ROOT / "build" / block / "benches" / "delay.spice"
    try:
        for what, path in list(netlists.items()) + [("bench", bench)]:
            if not path.is_file():
                raise SitlatchError(f"{path}: missing ({what}); run make, and signoff run --only pex")
        cond = conditions.for_run(block)
        body = bench_body(bench.read_text(), block, cond)
        rows = ["netlist,devices,resistors,capacitors,decisions,core_s"]
        for what, path in netlists.items():
            seconds = time_run(deck_for(path, body, cond), ROOT / "build" / "budget" / block / what)
            n = count_elements(path)
            rows.append(f"{what},{n['devices']},{n['resistors']},{n['capacitors']},{cond.budget.decisions},{seconds:.1f}")
            print(rows[-1], flush=True)
    except SitlatchError as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    out = ROOT / "build" / "budget" / f"{block}.csv"
    out.write_text("\n".join(rows) + "\n")
    print(f"wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
