from . import blocks, kit, prim, units

__all__ = ["blocks", "kit", "prim", "units"]
