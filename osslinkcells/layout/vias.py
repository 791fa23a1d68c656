from __future__ import annotations

from ..tech import rules
from .cell import Box, Cell, LayoutError, snap_up

# lower, cut, upper, cut size, enclosures by lower and upper (one-direction values, on all sides)
LEVELS = [
    ("li1", "mcon", "met1", rules.CT_1, 0.0, rules.M1_5),
    ("met1", "via", "met2", rules.VIA_1A, rules.VIA_5A, rules.M2_5),
    ("met2", "via2", "met3", rules.VIA2_1A, rules.VIA2_4A, rules.M3_4),
    ("met3", "via3", "met4", rules.VIA3_1, rules.VIA3_5, rules.M4_3),
]
ORDER = ["li1", "met1", "met2", "met3", "met4"]
MIN_AREA = {"li1": rules.LI_6, "met1": rules.M1_6, "met2": rules.M2_6}


def _pad(cell: Cell, metal: str, cx: float, cy: float, half: float) -> Box:
    """A square landing pad, grown until it meets the metal's least area."""
    side = 2 * half
    while side * side < MIN_AREA.get(metal, 0.0):
        side = round(side + 2 * 0.005, 6)
    half = side / 2
    return cell.box(metal, round(cx - half, 6), round(cy - half, 6), round(cx + half, 6), round(cy + half, 6))


def via_stack(cell: Cell, bottom: str, top: str, cx: float, cy: float) -> dict[str, Box]:
    """Cuts and pads from metal bottom up to metal top at (cx, cy); returns the pads by metal."""
    if bottom not in ORDER or top not in ORDER or ORDER.index(bottom) >= ORDER.index(top):
        raise LayoutError(f"no via stack from {bottom} to {top}")
    pads: dict[str, Box] = {}
    for lower, cut, upper, size, enc_low, enc_up in LEVELS[ORDER.index(bottom):ORDER.index(top)]:
        half = size / 2
        cell.box(cut, round(cx - half, 6), round(cy - half, 6), round(cx + half, 6), round(cy + half, 6))
        for metal, enc in ((lower, enc_low), (upper, enc_up)):
            width = snap_up(size + 2 * enc)
            if metal not in pads or pads[metal].width < width:
                pads[metal] = _pad(cell, metal, cx, cy, width / 2)
    return pads
