from cumulatecells.blocks.firing_comparator import FiringComparator, SizingError, firing_comparator

__all__ = ["FiringComparator", "SizingError", "firing_comparator"]
