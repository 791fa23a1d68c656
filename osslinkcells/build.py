from __future__ import annotations

import sys
from pathlib import Path

from .cells import CELLS
from .layout import new_layout, write_gds
from .netlist import render
from .sizes import ROOT, load

BUILD = ROOT / "build"


def netlists(names: list[str], sizes: dict, out: Path = BUILD / "netlist") -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        path = out / f"{name}.spice"
        path.write_text(render.render(name, sizes))
        written.append(path)
    (out / "sizing.spice").write_text(render.params(sizes))
    return written


def gds(names: list[str], sizes: dict, out: Path = BUILD / "gds") -> list[Path]:
    written = []
    for name in names:
        layout = new_layout()
        top = CELLS[name].draw(layout, sizes[name])
        top.label_ports()
        top.boundary()
        written.append(write_gds(top, out / f"{name}.gds"))
    return written


def main(argv: list[str]) -> int:
    if argv and argv[0] == "primitives" and len(argv) == 1:
        from .primitives import library
        for path in library.build(BUILD / "gds", BUILD / "netlist", BUILD / "benches"):
            print(f"wrote {path.relative_to(ROOT)}")
        return 0
    if not argv or argv[0] not in ("netlists", "gds"):
        print("usage: python3 -m osslinkcells.build netlists|gds [CELL ...] | primitives", file=sys.stderr)
        return 2
    names = argv[1:] or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"unknown cell(s): {', '.join(unknown)}; cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    sizes = load()
    for path in (netlists if argv[0] == "netlists" else gds)(names, sizes):
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
