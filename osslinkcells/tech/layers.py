from __future__ import annotations

import functools
import os
import re
import xml.etree.ElementTree as ET
from pathlib import Path

KIT = "sky130A"
LYP = Path("libs.tech/klayout/tech/sky130A.lyp")


class TechError(RuntimeError):
    """The kit cannot be found or read, or a layer name is not in it."""


def kit_root(kit: str = KIT) -> Path:
    """The folder of the kit under $PDK_ROOT; only sky130A is a kit of this project."""
    if kit != KIT:
        raise TechError(f"kit {kit!r} is not supported: osslinkcells draws for {KIT} only")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise TechError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    folder = Path(root) / kit
    if not folder.is_dir():
        raise TechError(f"PDK_ROOT={root} holds no {kit} folder")
    return folder


@functools.lru_cache(maxsize=4)
def _read(path: Path) -> dict[str, tuple[int, int]]:
    if not path.is_file():
        raise TechError(f"the kit's layer properties are missing: {path}")
    try:
        tree = ET.parse(path)
    except ET.ParseError as error:
        raise TechError(f"cannot parse the kit's layer properties {path}: {error}") from error
    found: dict[str, tuple[int, int]] = {}
    for props in tree.getroot().iter("properties"):
        name = (props.findtext("name") or "").strip()
        source = (props.findtext("source") or "").strip()
        named = re.fullmatch(r"(\w+\.\w+) - (\d+)/(\d+)", name)
        sourced = re.fullmatch(r"(\d+)/(\d+)@\d+", source)
        if not named or not sourced:
            continue
        pair = (int(sourced[1]), int(sourced[2]))
        if pair != (int(named[2]), int(named[3])):
            raise TechError(f"{path}: entry {name!r} disagrees with its source {source!r}")
        found.setdefault(named[1], pair)
    if not found:
        raise TechError(f"{path} names no layer of the form 'name.purpose - L/D'")
    return found


def layer_map(kit: str = KIT) -> dict[str, tuple[int, int]]:
    """name.purpose -> (layer, datatype), e.g. 'met1.drawing' -> the kit's pair."""
    return dict(_read(kit_root(kit) / LYP))


def layer(name: str, kit: str = KIT) -> tuple[int, int]:
    """One layer by its name.purpose; a bare name means its drawing purpose."""
    full = name if "." in name else f"{name}.drawing"
    table = _read(kit_root(kit) / LYP)
    if full not in table:
        raise TechError(f"layer {full!r} is not in the {kit} layer properties")
    return table[full]
