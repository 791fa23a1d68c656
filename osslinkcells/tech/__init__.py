from .layers import KIT, TechError, kit_root, layer, layer_map
from . import rules

__all__ = ["KIT", "TechError", "kit_root", "layer", "layer_map", "rules"]
