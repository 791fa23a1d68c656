from __future__ import annotations

from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    """The check cannot run on its input."""


def read_gds(gds_path, cell_name: str | None = None, named_by: str = "") -> tuple[db.Layout, db.Cell]:
    """The layout of a GDS file and its cell cell_name, or its one top cell; named_by goes into the errors."""
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise CheckError(f"GDS {path} cannot be read: {str(err).splitlines()[0]}") from None
    if cell_name is not None:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"GDS {path} has no cell {cell_name!r}" + (f" ({named_by}'s top cell)" if named_by else ""))
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"GDS {path} has {len(tops)} top cells" + (f" and {named_by} names none" if named_by else ", not one"))
    return layout, tops[0]
