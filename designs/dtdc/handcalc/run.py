"""Run the hand-check decks through sitlatch.ngspice, each in build/dtdc/handcalc/NAME/.

    .venv/bin/python designs/dtdc/handcalc/run.py [DECK ...]

With no deck named, every deck of this folder is run. A deck that cannot run fails with exit 1.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

from sitlatch import SitlatchError, ngspice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
INCLUDE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def decks() -> list[Path]:
    return sorted(HERE.glob("*.sp"))


def text(deck: Path) -> str:
    """The deck with each .include path that is relative to the project's root made absolute."""
    try:
        source = deck.read_text()
    except OSError as exc:
        raise SitlatchError(f"{deck}: unreadable ({exc})") from None

    def resolve(match: re.Match[str]) -> str:
        name = match[2].strip("'\"")
        if name.startswith("$") or Path(name).is_absolute():
            return match[0]
        target = ROOT / name
        if not target.is_file():
            raise SitlatchError(f"{deck.name}: includes {name}, which is not in the project")
        return f"{match[1]}{target}"

    return INCLUDE.sub(resolve, source)


def run(deck: Path, workdir: Path) -> ngspice.Result:
    return ngspice.run(text(deck), workdir, name=deck.stem, timeout_s=300)


def printed(result: ngspice.Result) -> list[tuple[str, str]]:
    """What the deck printed, in order, as name and value."""
    return [(m[1], m[2]) for m in map(PRINTED.match, result.log.splitlines()) if m]


def main(argv: list[str] | None = None) -> int:
    names = sys.argv[1:] if argv is None else argv
    chosen = [HERE / Path(n).name for n in names] if names else decks()
    failed = 0
    for deck in chosen:
        workdir = ROOT / "build" / "dtdc" / "handcalc" / deck.stem
        try:
            result = run(deck, workdir)
        except SitlatchError as exc:
            print(f"{deck.name}: {exc}")
            failed += 1
            continue
        print(f"{deck.name} (log in {workdir.relative_to(ROOT)}):")
        for name, value in printed(result):
            print(f"  {name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
