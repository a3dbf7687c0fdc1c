import shutil
import tempfile
from pathlib import Path

from cumulatecells.blocks.firing_comparator import FiringComparator, run_xschem
from cumulatecells.blocks.firing_comparator import sizes as _comparator_sizes
from cumulatecells.blocks.lif_neuron import layout as _layout
from cumulatecells.blocks.lif_neuron.cells import cc_membrane, cc_one_shot

HERE = Path(__file__).resolve().parent
SCHEMATICS = {"cc_membrane": HERE / "cc_membrane.sch", "cc_one_shot": HERE / "cc_one_shot.sch",
              "lif_neuron": HERE / "lif_neuron.sch"}
PORTS = ("VMEM", "VTH", "ILEAK", "IBIAS", "EN", "SPIKE", "VDD", "VSS")


class LifNeuron:
    name = "lif_neuron"
    ports = PORTS

    def __init__(self, ibias=_comparator_sizes.IBIAS_NOMINAL, point=_comparator_sizes.DEFAULT_POINT):
        self.comparator = FiringComparator(ibias, point)

    def layout(self, name=None):
        """The neuron's cell: the comparator's own cell, the membrane and the one-shot, routed."""
        return _layout.draw(self.comparator.layout(), cc_membrane(), cc_one_shot(), name or self.name)

    def write_gds(self, path):
        return self.layout().write_gds(path)

    def netlist(self):
        # the neuron's schematic finds the comparator's symbol beside its own folder
        with tempfile.TemporaryDirectory() as work:
            work = Path(work)
            folder = work / "lif_neuron"
            folder.mkdir()
            for path in SCHEMATICS.values():
                shutil.copyfile(path, folder / path.name)
                if path.with_suffix(".sym").is_file():
                    shutil.copyfile(path.with_suffix(".sym"), folder / path.with_suffix(".sym").name)
            self.comparator.write_schematic(work / "firing_comparator" / "firing_comparator.sch")
            return run_xschem(folder / "lif_neuron.sch", work / "netlist").read_text()


def lif_neuron(ibias=_comparator_sizes.IBIAS_NOMINAL, point=_comparator_sizes.DEFAULT_POINT):
    return LifNeuron(ibias, point)


__all__ = ["LifNeuron", "PORTS", "SCHEMATICS", "cc_membrane", "cc_one_shot", "lif_neuron"]
