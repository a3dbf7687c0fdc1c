from cumulatecells.blocks.firing_comparator import FiringComparator, SizingError, firing_comparator
from cumulatecells.blocks.lif_neuron import LifNeuron, lif_neuron

__all__ = ["FiringComparator", "LifNeuron", "SizingError", "firing_comparator", "lif_neuron"]
