from pathlib import Path

from cumulatecells.blocks.lif_neuron.cells import cc_membrane, cc_one_shot

HERE = Path(__file__).resolve().parent
SCHEMATICS = {"cc_membrane": HERE / "cc_membrane.sch", "cc_one_shot": HERE / "cc_one_shot.sch"}

__all__ = ["SCHEMATICS", "cc_membrane", "cc_one_shot"]
