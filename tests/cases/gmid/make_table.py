"""Generated nfet_01v8_tt_27C.npz in this folder (the small gm/ID table of tests/test_gmid.py).

Rerun from the project root after a kit change (tests/test_gmid.py fails while the table's kit
version differs from the kit's):

    .venv/bin/python tests/cases/gmid/make_table.py

nfet_01v8, tt, 27 C; W 1 and 2 um, L 0.15 and 0.5 um, VDS 0.45 and 0.9 V, VSB 0 and 0.3 V, VGS 0 to
1.8 V in 50 mV steps, swept by sitlatch.gmid.build (one ngspice run, a few seconds).
"""

from __future__ import annotations

import tempfile
from pathlib import Path

from sitlatch import gmid

HERE = Path(__file__).resolve().parent
FLAVOUR, PROCESS, TEMP_C = "nfet_01v8", "tt", 27
GRID = gmid.Grid(w=(1.0, 2.0), l=(0.15, 0.5), vds=(0.45, 0.9), vsb=(0.0, 0.3), vgs_step=0.05)


def main() -> None:
    with tempfile.TemporaryDirectory() as work:
        path = gmid.build(FLAVOUR, PROCESS, TEMP_C, GRID, where=HERE, work=Path(work))
    print(f"wrote {path} ({path.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
