from cumulatecells import blocks, prims, tech

__all__ = ["blocks", "prims", "tech"]
