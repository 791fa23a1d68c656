from .cell import Box, Cell, LayoutError, Placed, new_layout, write_gds
from .vias import via_stack

__all__ = ["Box", "Cell", "LayoutError", "Placed", "new_layout", "via_stack", "write_gds"]
