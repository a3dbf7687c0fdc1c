from dataclasses import replace

import klayout.db as kdb
import pytest

from cumulatecells import tech
from cumulatecells.prims import LayoutError
from cumulatecells.prims.stack import Cap, Device, Group, Row, stack

N, P = "nfet_01v8", "pfet_01v8"
PORTS = ["INP", "INN", "BIAS", "OUT", "VDD", "VSS"]


def _devices():
    return [
        Device("M1", N, 1.0, 0.5, "X", "INP", "T", "VSS", fingers=2),
        Device("M2", N, 1.0, 0.5, "OUT", "INN", "T", "VSS", fingers=2),
        Device("M3", N, 0.84, 1.0, "T", "BIAS", "VSS", "VSS"),
        Device("M4", N, 0.84, 1.0, "BIAS", "BIAS", "VSS", "VSS"),
        Device("M5", P, 1.0, 1.0, "X", "X", "VDD", "VDD"),
        Device("M6", P, 1.0, 1.0, "OUT", "X", "VDD", "VDD"),
    ]


def _groups():
    return [
        Group("psub", "VSS", [Row("tail", ["M3", "M4"], "T", dummies="both"),
                              Row("pair", ["M1", "M2", "M2", "M1"], "X")]),
        Group("nwell", "VDD", [Row("load", ["M5", "M6"], "X")]),
    ]


def _caps():
    return [Cap("CC", 4.0, 4.0, "OUT", "X")]


def _draw(devices=None, groups=None, caps=None, ports=None):
    return stack("ota", PORTS if ports is None else ports, _devices() if devices is None else devices,
                 _groups() if groups is None else groups, _caps() if caps is None else caps)


@pytest.fixture(scope="module")
def ota():
    return _draw()


def _labels(cell):
    found = {}
    for child in cell.layout.each_cell():
        for name, (number, datatype) in tech.LAYERS.items():
            if name.endswith("_label"):
                index = cell.layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in child.shapes(index).each():
                    if shape.is_text():
                        found.setdefault(child.name, []).append((shape.text_string, name))
    return found


def test_a_two_group_cell_is_drawn(ota, tmp_path):
    path = ota.write_gds(tmp_path / "ota.gds")
    assert path.stat().st_size > 0
    x0, y0, x1, y1 = ota.bbox
    assert x1 > x0 and y1 > y0
    assert not kdb.Region(ota.top.begin_shapes_rec(ota.layer("nwell"))).is_empty()
    assert ota.netlist().startswith(".subckt ota INP INN BIAS OUT VDD VSS")


def test_ports_are_labelled_on_their_risers_in_the_top_cell_only(ota):
    labels = _labels(ota)
    assert list(labels) == ["ota"]
    assert sorted(labels["ota"]) == sorted((port, "met3_label") for port in PORTS)
    assert {terminal.layer for terminal in ota.terminals.values()} == {"met3"}


def test_every_device_is_listed_at_its_size(ota):
    active = [d for d in ota.devices if d.model.endswith("01v8") and not d.dummy]
    total = {}
    for device in active:
        total.setdefault(device.name.split(".")[0], []).append(device)
    for want in _devices():
        fingers = total[want.name]
        assert len(fingers) == want.fingers
        assert {(f.drain, f.gate, f.source, f.bulk) for f in fingers} == {want.nets}
        assert {(f.w, f.l) for f in fingers} == {(want.w, want.l)}
    dummies = [d for d in ota.devices if d.dummy and d.model.endswith("01v8")]
    assert len(dummies) == 2 and all(d.drain == d.gate == d.source for d in dummies)
    (cap,) = [d for d in ota.devices if d.model.endswith("cap_mim_m3_1")]
    assert (cap.top, cap.bottom, cap.w, cap.l) == ("OUT", "X", 4.0, 4.0)


def test_rows_side_by_side_share_a_tier():
    groups = _groups()
    groups[0] = Group("psub", "VSS", [(Row("tail", ["M3", "M4"], "T"), Row("pair", ["M1", "M2", "M2", "M1"], "X"))])
    cell = _draw(groups=groups)
    assert len([d for d in cell.devices if d.model.endswith("nfet_01v8")]) == 6


def _moved(name, **changes):
    return [replace(d, **changes) if d.name == name else d for d in _devices()]


PMOS = _groups()[1]


@pytest.mark.parametrize("change, words", [
    pytest.param({"groups": [_groups()[0], Group("nwell", "VDD", [Row("load", ["M5"], "X")])]},
                 "device M6 is in no row", id="no row"),
    pytest.param({"groups": [_groups()[0], Group("nwell", "VDD", [Row("load", ["M5", "M6"], "X"),
                                                                 Row("again", ["M6"], "OUT")])]},
                 "device M6 is in rows load and again", id="two rows"),
    pytest.param({"groups": [Group("psub", "VSS", [Row("tail", ["M3", "M4"], "T"),
                                                   Row("pair", ["M1", "M2", "M1"], "X")]), PMOS]},
                 "row pair draws 1 fingers of M2, which has 2", id="finger count"),
    pytest.param({"groups": [Group("psub", "VSS", [Row("tail", ["M4", "M3"], "T"),
                                                   Row("pair", ["M1", "M2", "M2", "M1"], "X")]), PMOS]},
                 "row tail: M4 shares no strip with the T strip", id="no shared strip"),
    pytest.param({"devices": _moved("M4", w=1.0)}, "row tail mixes widths", id="widths"),
    pytest.param({"devices": _moved("M4", kind=P)}, "row tail mixes kinds", id="kinds"),
    pytest.param({"groups": [_groups()[0], Group("psub", "VDD", [Row("load", ["M5", "M6"], "X")])]},
                 "a psub ring cannot hold M5", id="tap"),
    pytest.param({"devices": _moved("M5", bulk="X")}, "group VDD: M5 has its bulk on X", id="bulk"),
    pytest.param({"ports": PORTS + ["SPARE"]}, "port SPARE is used by no device or cap", id="unused port"),
    pytest.param({"caps": [Cap("CC", 4.0, 4.0, "OUT", "Y")]}, "cap CC: net Y is on no device and no port",
                 id="cap net"),
])
def test_a_bad_table_is_refused_by_name(change, words):
    with pytest.raises(LayoutError, match=words):
        _draw(**change)
