import re

import pytest

from cumulatecells import library
from cumulatecells.blocks.lif_neuron import SCHEMATICS
from cumulatecells.blocks.lif_neuron import cells
from cumulatecells.prims import mim


@pytest.fixture(scope="module", params=["cc_membrane", "cc_one_shot"])
def cell(request):
    return library.CELLS[request.param]()


def test_each_cell_labels_exactly_its_ports(cell):
    ports = cells.MEMBRANE_PORTS if cell.name == "cc_membrane" else cells.ONE_SHOT_PORTS
    assert list(cell.ports) == list(ports)
    assert sorted(cell.terminals) == sorted(ports)


def test_the_cells_fit_the_neuron_beside_the_comparator(cell):
    # the neuron's area row allows 3500 um2, and the comparator takes about 640 um2
    x0, y0, x1, y1 = cell.bbox
    assert (x1 - x0) * (y1 - y0) < 1000


def test_the_membrane_is_one_picofarad_by_hand():
    # 2.00 fF/um2 x 22.175^2 + 0.19 fF/um x 4 x 22.175 = 983.46 + 16.85 = 1000.31 fF
    assert mim.capacitance(cells.MEMBRANE_CAP.w, cells.MEMBRANE_CAP.l) == pytest.approx(1000.31e-15, rel=1e-4)


def test_the_delay_capacitor_sets_the_spike_by_hand():
    # D falls from VDD to about VDD / 2 on one bias copy of 1.25 uA: 53.28 fF x 0.9 V / 1.25 uA = 38.4 ns,
    # inside the 20 to 100 ns of spike_width with room for the inverter threshold's spread
    delay = mim.capacitance(cells.DELAY_CAP.w, cells.DELAY_CAP.l) * 0.9 / 1.25e-6
    assert delay == pytest.approx(38.4e-9, rel=0.01)


def _schematic_devices(path):
    found = {}
    for match in re.finditer(r"\{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \d \d \{name=(\w+)(.*?)\}", path.read_text(), re.S):
        symbol, name, body = match.groups()
        found[name] = symbol
    return found


@pytest.mark.parametrize("name, table, caps", [
    ("cc_membrane", cells.MEMBRANE, [cells.MEMBRANE_CAP]),
    ("cc_one_shot", cells.ONE_SHOT, [cells.DELAY_CAP]),
])
def test_schematic_and_layout_name_the_same_devices(name, table, caps):
    # sizes and nets are held to each other by lvs; the names keep the two readable side by side
    drawn = {device.name: device.kind for device in table}
    drawn.update({cap.name: "cap_mim_m3_1" for cap in caps})
    assert _schematic_devices(SCHEMATICS[name]) == drawn


@pytest.mark.parametrize("bad", [-1e-6, 0.0, float("nan"), "10u", None])
def test_the_neuron_refuses_a_bias_that_the_comparator_refuses(bad):
    from cumulatecells import blocks
    with pytest.raises(blocks.SizingError, match=re.escape(repr(bad))):
        blocks.lif_neuron(ibias=bad)


def test_the_neuron_refuses_an_unknown_point():
    from cumulatecells import blocks
    with pytest.raises(blocks.SizingError, match="no sizing point 'u9'"):
        blocks.lif_neuron(point="u9")


def test_the_neuron_netlist_is_the_committed_one():
    from pathlib import Path
    from cumulatecells import blocks
    text = blocks.lif_neuron().netlist()
    assert text == (Path(__file__).resolve().parents[1] / "netlist" / "lif_neuron.spice").read_text()
    top = text.split(".ends")[0]
    assert "xfc VMEM VTH ENI CBIAS FIRE VDD VSS firing_comparator" in top
    assert "xm VMEM ILEAK RST ENI ENIB VSS cc_membrane" in top
    assert "xo FIRE EN IBIAS CBIAS ENI ENIB SPIKE RST VDD VSS cc_one_shot" in top


def test_each_branch_of_the_bias_split_has_its_own_source_switch():
    # the pin is the diode's drain and gate, so it needs only the diode's VGS; every device on the
    # bias line reaches VSS through an ENI switch of one size at its source, so the branches match
    table = {device.name: device for device in cells.ONE_SHOT}
    on_line = [device for device in cells.ONE_SHOT if device.gate == "IBIAS"]
    assert sorted(device.name for device in on_line) == ["MBC", "MBN", "MNT"]
    assert (table["MBN"].drain, table["MBN"].gate) == ("IBIAS", "IBIAS")
    switches = []
    for device in on_line:
        below = [other for other in cells.ONE_SHOT if other.drain == device.source and other.name != device.name]
        assert len(below) == 1, device.name
        switch = below[0]
        assert (switch.gate, switch.source, switch.kind) == ("ENI", "VSS", cells.N), switch.name
        assert sum(device.source in other.nets[:3] for other in cells.ONE_SHOT) == 2, device.source
        switches.append((switch.w, switch.l, switch.fingers))
    assert len(set(switches)) == 1
    # nothing else touches the pin: no switch in series with it and no clamp on it
    assert [device.name for device in cells.ONE_SHOT if "IBIAS" in (device.drain, device.source)] == ["MBN"]
