import re
from pathlib import Path

import klayout.db as kdb
import pytest

from cumulatecells import blocks, tech
from cumulatecells.blocks.firing_comparator import FiringComparator
from cumulatecells.blocks.lif_neuron import PORTS, cc_membrane, cc_one_shot
from cumulatecells.blocks.lif_neuron import layout
from cumulatecells.prims.cell import LayoutError

ROOT = Path(__file__).resolve().parents[1]
INSTANCES = {"xfc": "comparator", "xm": "membrane", "xo": "one_shot"}


@pytest.fixture(scope="module")
def neuron():
    return blocks.lif_neuron().layout()


def _subckt_ports(text, name):
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    return match.group(1).split()


def test_the_net_table_joins_what_the_schematic_joins():
    text = (ROOT / "netlist" / "lif_neuron.spice").read_text()
    expected = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in INSTANCES:
            owner = INSTANCES[fields[0]]
            for port, net in zip(_subckt_ports(text, fields[-1]), fields[1:-1]):
                expected.setdefault(net, set()).add(f"{owner}.{port}")
    drawn = {net: set(pins) for net, (_, pins) in layout.NETS.items()}
    assert drawn == expected
    assert set(layout.PORTS) == set(PORTS) == set(_subckt_ports(text, "lif_neuron"))


def test_every_port_is_labelled_on_metal_in_the_top_cell_only(neuron):
    assert sorted(neuron.terminals) == sorted(PORTS)
    assert all(terminal.layer == "met3" for terminal in neuron.terminals.values())
    texts = set()
    for index in neuron.top.called_cells():
        for name in layout.TEXTS:
            texts |= {shape.text.string for shape in neuron.layout.cell(index).shapes(neuron.layer(name)).each()}
    assert texts == set()
    top = {shape.text.string for name in layout.TEXTS for shape in neuron.top.shapes(neuron.layer(name)).each()}
    assert top == set(PORTS)


def _polygons(cell, index, layer, trans=kdb.ICplxTrans()):
    region = kdb.Region(cell.layout.cell(index).begin_shapes_rec(layer))
    return region.transformed(trans).merged()


def test_the_comparator_is_placed_as_its_own_generator_draws_it(neuron):
    alone = FiringComparator().layout()
    instances = [inst for inst in neuron.top.each_inst() if inst.cell.name == "firing_comparator"]
    assert len(instances) == 1
    placed = instances[0]
    assert placed.trans == kdb.Trans()
    for name, (number, datatype) in tech.LAYERS.items():
        if name in layout.TEXTS:
            continue
        mine = kdb.Region(placed.cell.begin_shapes_rec(neuron.layout.layer(number, datatype)))
        theirs = kdb.Region(alone.top.begin_shapes_rec(alone.layout.layer(number, datatype)))
        assert (mine ^ theirs).is_empty(), name


def test_vmem_runs_from_the_comparator_to_the_membrane_on_a_short_wire(neuron):
    # the link is the only top-level met3 of VMEM: from INP's via stack, which lies inside the
    # comparator, to the membrane's riser bank just past it
    x0, _, x1, _ = neuron.terminals["VMEM"].box
    comparator_right = FiringComparator().layout().bbox[2]
    assert x0 < comparator_right + layout.GAP < x1
    assert x1 - x0 < 8.0


def test_the_neuron_fits_the_area_row(neuron):
    # the stretch row area: 3500 um2 or less
    x0, y0, x1, y1 = neuron.bbox
    assert (x1 - x0) * (y1 - y0) <= 3500


def test_the_flat_device_list_names_the_neurons_nets(neuron):
    nets = {net for device in neuron.devices for net in (getattr(device, key, None) for key in
                                                         ("drain", "gate", "source", "bulk", "top", "bottom"))}
    assert {"VMEM", "ENI", "RST", "FIRE", "CBIAS", "o_D"} <= nets
    assert "EN" in nets and "INP" not in nets
    names = [device.name for device in neuron.devices]
    assert len(names) == len(set(names))


def _draw(nets):
    return layout.draw(FiringComparator().layout(), cc_membrane(), cc_one_shot(), nets=nets)


@pytest.mark.parametrize("change, words", [
    ({"RST": ("top", ("one_shot.RST", "membrane.RESET"))}, "no pin membrane.RESET"),
    ({"RST": ("top", ("one_shot.RST", "tile.RST"))}, "no pin tile.RST"),
    ({"RST": ("left", ("one_shot.RST", "membrane.RST"))}, "unknown route"),
    ({"RST": ("top", ("one_shot.RST",))}, "one pin and no port"),
])
def test_a_wrong_net_table_is_refused(change, words):
    with pytest.raises(LayoutError, match=words):
        _draw(dict(layout.NETS, **change))


def test_a_wire_down_through_the_vmem_link_is_refused():
    # the membrane's VSS riser lies between the link's ends, so it may not leave downwards
    nets = dict(layout.NETS)
    saved = dict(layout.CROSSED)
    layout.CROSSED.clear()
    try:
        with pytest.raises(LayoutError, match="cross VMEM's link"):
            _draw(nets)
    finally:
        layout.CROSSED.update(saved)


def test_two_wires_of_a_channel_closer_than_the_met3_spacing_are_refused(monkeypatch):
    # VDD's via stack looked for beside OUT's: both wires rise to the upper channel. The one-shot's
    # risers, 0.63 um apart, are exactly at the least pitch and pass in every other drawing
    out = FiringComparator().layout().terminals["OUT"].box
    monkeypatch.setitem(layout.GOALS, "VDD", lambda x0, y0, x1, y1: ((out[0] + out[2]) / 2 + 0.3, (y0 + y1) / 2))
    with pytest.raises(LayoutError, match="um apart"):
        _draw(dict(layout.NETS))
