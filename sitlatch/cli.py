from __future__ import annotations

import argparse
import sys
from pathlib import Path

from sitlatch import SitlatchError, design, xschem

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("dtdc",)
BENCHES = {"dtdc": xschem.BENCHES}
USAGE = """`sitlatch COMMAND BLOCK`: the tool's steps, one command each.

    sitlatch schematic dtdc   write designs/dtdc/xschem/ (schematic, symbol, benches) from design.toml;
                              with --out DIR, write them there instead (make's fresh build, compared
                              with the committed views by signoff's rebuilt check)
    sitlatch netlist dtdc     netlist them with xschem into build/dtdc/
    sitlatch draw dtdc        draw build/dtdc/dtdc.gds from design.toml on the project's primitives
    sitlatch gmid [FLAVOUR]   build the missing or stale gm/ID tables into build/tables/ (sitlatch.gmid)
    sitlatch size dtdc        size the block from the locked specification into designs/dtdc/design.toml (sitlatch.size)
    sitlatch check-layout dtdc  the project's own structure check of build/dtdc/dtdc.gds (sitlatch.layoutcheck)
    sitlatch pelgrom [FLAVOUR]  fit the Pelgrom coefficients from a fixed-seed mismatch run into build/pelgrom/
    sitlatch energy dtdc      the energy bench's figure by device, on the schematic or an extracted netlist (sitlatch.energy)
"""


def _design(block: str) -> design.Design:
    if block not in BLOCKS:
        raise SitlatchError(f"block '{block}': unknown (blocks: {', '.join(BLOCKS)})")
    return design.load(ROOT / "designs" / block / "design.toml")


def cmd_schematic(block: str, out: Path | None = None) -> None:
    d = _design(block)
    outdir = out if out is not None else ROOT / "designs" / block / "xschem"
    for path in xschem.write_views(d, outdir):
        print(f"wrote {path}")
    for bench in BENCHES[block]:
        path = xschem.write_bench(d, bench, outdir / "benches")
        print(f"wrote {path}")


def cmd_netlist(block: str) -> None:
    _design(block)
    src = ROOT / "designs" / block / "xschem"
    out = ROOT / "build" / block
    path = xschem.netlist(src / f"{block}.sch", out / f"{block}.spice", subckt=True)
    print(f"wrote {path.relative_to(ROOT)}")
    for bench in BENCHES[block]:
        path = xschem.netlist(src / "benches" / f"{bench}.sch", out / "benches" / f"{bench}.spice", subckt=False)
        print(f"wrote {path.relative_to(ROOT)}")


def cmd_draw(block: str) -> None:
    d = _design(block)
    from sitlatch.layout import blocks  # klayout.db is loaded only for drawing

    path = blocks.draw(d, ROOT / "build" / block)
    print(f"wrote {path.relative_to(ROOT)}")


COMMANDS = {"schematic": cmd_schematic, "netlist": cmd_netlist, "draw": cmd_draw}


def main(argv: list[str] | None = None) -> int:
    args_in = sys.argv[1:] if argv is None else argv
    if args_in[:1] == ["gmid"]:
        from sitlatch import gmid

        return gmid.main(args_in[1:])
    if args_in[:1] == ["size"]:
        from sitlatch import size

        return size.main(args_in[1:])
    if args_in[:1] == ["check-layout"]:
        from sitlatch import layoutcheck

        return layoutcheck.main(args_in[1:])
    if args_in[:1] == ["energy"]:
        from sitlatch import energy

        return energy.main(args_in[1:])
    if args_in[:1] == ["pelgrom"]:
        from sitlatch import pelgrom

        return pelgrom.main(args_in[1:])
    parser = argparse.ArgumentParser(prog="sitlatch", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("block")
    parser.add_argument("--out", type=Path, help="schematic only: write the views into this folder")
    args = parser.parse_args(args_in)
    try:
        if args.out is not None and args.command != "schematic":
            raise SitlatchError("--out belongs to the schematic command only")
        if args.command == "schematic":
            cmd_schematic(args.block, args.out)
        else:
            COMMANDS[args.command](args.block)
    except SitlatchError as exc:
        print(f"sitlatch {args.command}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
