import klayout.db as kdb
import pytest

from cumulatecells import blocks, prims, tech
from cumulatecells.library import cc_input_pair, cc_load_mirror
from cumulatecells.prims import LayoutError
from cumulatecells.prims.row import Finger, build_row


def _region(cell, name):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layer(name)))


def test_package_imports():
    assert hasattr(blocks, "__all__")
    assert {"mos", "diff_pair", "mirror", "guard_ring"} <= set(prims.__all__)


def test_diff_pair_call(tmp_path):
    pair = prims.diff_pair("nfet_01v8", w=4.0, l=1.0, fingers=4, pattern="ABBA", dummies=True)
    path = pair.write_gds(tmp_path / "p.gds")
    assert path.stat().st_size > 0
    assert set(pair.terminals) == {"DA", "DB", "GA", "GB", "S"}
    x0, y0, x1, y1 = pair.bbox
    assert x1 > x0 and y1 > y0
    active = [d for d in pair.devices if not d.dummy]
    assert sorted(d.name for d in active) == ["A1", "A2", "A3", "A4", "B1", "B2", "B3", "B4"]
    assert all(d.model == "sky130_fd_pr__nfet_01v8" and d.w == 4.0 and d.l == 1.0 for d in pair.devices)
    dummies = [d for d in pair.devices if d.dummy]
    assert len(dummies) == 2
    assert all(d.drain == d.gate == d.source == "S" for d in dummies)


def test_pair_rows_begin_and_end_on_source():
    pair = prims.diff_pair("nfet_01v8", w=1.0, l=0.5, fingers=8, pattern="ABBA", dummies=True)
    order = [d.name for d in pair.devices]
    assert order[0] == "DUM1" and order[-1] == "DUM2"
    assert [name[0] for name in order[1:-1]] == list("AABBBBAAAABBBBAA")


def test_pair_drains_see_equal_strips():
    pair = prims.diff_pair("nfet_01v8", w=1.0, l=0.5, fingers=4, pattern="ABBA", dummies=True)
    spice = pair.netlist()
    assert spice.count(" DA GA S B ") == 4
    assert spice.count(" DB GB S B ") == 4
    assert spice.startswith(".subckt diff_pair_nfet_01v8_w1_l0p5_f4_ABBA_d DA DB GA GB S B")


def test_mirror_call():
    load = prims.mirror("pfet_01v8", w=2.0, l=2.0, ratio=(1, 1), dummies=True)
    active = [d for d in load.devices if not d.dummy]
    assert [d.drain for d in active] == ["DIN", "DIN", "DOUT", "DOUT"]
    assert all(d.gate == "DIN" and d.source == "S" for d in active)
    assert all(d.model == "sky130_fd_pr__pfet_01v8" for d in load.devices)
    assert not _region(load, "nwell").is_empty()


def test_mirror_ratio_counts_units():
    load = prims.mirror("nfet_01v8", w=1.0, l=1.0, ratio=(1, 3), dummies=False)
    drains = [d.drain for d in load.devices]
    assert drains.count("DIN") == 2 and drains.count("DOUT") == 6
    assert drains[2:4] == ["DIN", "DIN"]


def test_mos_call():
    device = prims.mos("nfet_01v8", 0.42, 0.15, 3, True)
    active = [d for d in device.devices if not d.dummy]
    assert len(active) == 3
    assert {d.gate for d in active} == {"G"}
    assert device.devices[-1].dummy and device.devices[-1].gate == "D"


def test_guard_ring_adds_bulk_terminal():
    cell = cc_input_pair()
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    assert cell.terminals["B"].layer == "met1"
    assert all(cell.terminals[name].layer == "met2" for name in ("DA", "DB", "GA", "GB", "S"))
    tap = _region(cell, "tap").merged()
    assert tap.count() == 1 and next(tap.each()).holes() == 1


def test_nwell_ring_covers_the_ring():
    cell = cc_load_mirror()
    well = _region(cell, "nwell").merged()
    tap = _region(cell, "tap")
    assert (tap - well).is_empty()


@pytest.mark.parametrize("make", [cc_input_pair, cc_load_mirror, lambda: blocks.firing_comparator().layout()],
                         ids=["cc_input_pair", "cc_load_mirror", "firing_comparator"])
def test_geometry_on_grid(make):
    cell = make()
    grid = round(tech.GRID / tech.DBU)
    for index in cell.layout.layer_indexes():
        iterator = cell.top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                box = shape.bbox().transformed(iterator.trans())
                assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top))
            iterator.next()


def test_netlist_names_kit_devices(tmp_path):
    path = cc_load_mirror().write_spice(tmp_path / "m.spice")
    text = path.read_text()
    assert ".subckt cc_load_mirror DIN DOUT S B" in text
    assert text.count("sky130_fd_pr__pfet_01v8 L=2 W=2") == 6


@pytest.mark.parametrize("call, words", [
    (lambda: prims.mos("nokit", 1.0, 0.15), "unknown device kind"),
    (lambda: prims.diff_pair("nokit", 4.0, 1.0, 4), "unknown device kind"),
    (lambda: prims.mirror("nokit", 2.0, 2.0), "unknown device kind"),
    (lambda: prims.mos("nfet_01v8", 0.415, 0.15), "below the minimum"),
    (lambda: prims.mos("pfet_01v8", 0.42, 0.145), "below the minimum"),
    (lambda: prims.mos("nfet_01v8", 0.421, 0.15), "off the"),
    (lambda: prims.mos("nfet_01v8", float("nan"), 0.15), "must be a number"),
    (lambda: prims.mos("nfet_01v8", "1", 0.15), "must be a number"),
    (lambda: prims.mos("nfet_01v8", 1.0, 0.15, fingers=0), "fingers"),
    (lambda: prims.diff_pair("nfet_01v8", 4.0, 1.0, 4, pattern="AAB"), "unequal numbers"),
    (lambda: prims.diff_pair("nfet_01v8", 4.0, 1.0, 4, pattern="ABBB"), "unequal numbers"),
    (lambda: prims.diff_pair("nfet_01v8", 4.0, 1.0, 4, pattern="ACCA"), "letters A and B"),
    (lambda: prims.diff_pair("nfet_01v8", 4.0, 1.0, 4, pattern=""), "letters A and B"),
    (lambda: prims.diff_pair("nfet_01v8", 4.0, 1.0, 2, pattern="ABBA"), "cannot tile"),
    (lambda: prims.diff_pair("nfet_01v8", 4.0, 1.0, 6, pattern="ABBA"), "cannot tile"),
    (lambda: prims.diff_pair("nfet_01v8", 4.0, 1.0, 3, pattern="AB"), "cannot tile"),
    (lambda: prims.mirror("pfet_01v8", 2.0, 2.0, ratio=(0, 1)), "two positive whole numbers"),
    (lambda: prims.mirror("pfet_01v8", 2.0, 2.0, ratio=(1, -2)), "two positive whole numbers"),
    (lambda: prims.mirror("pfet_01v8", 2.0, 2.0, ratio=(1.5, 1)), "two positive whole numbers"),
    (lambda: prims.mirror("pfet_01v8", 2.0, 2.0, ratio=(1, 1, 1)), "two positive whole numbers"),
    (lambda: prims.mirror("pfet_01v8", 2.0, 2.0, ratio=3), "two positive whole numbers"),
    (lambda: prims.guard_ring(prims.mos("nfet_01v8", 1.0, 0.15), tap="deep"), "unknown tap"),
    (lambda: prims.guard_ring(prims.mos("nfet_01v8", 1.0, 0.15), tap="nwell"), "NMOS"),
    (lambda: prims.guard_ring(prims.mirror("pfet_01v8", w=2.0, l=2.0, ratio=(1, 1), dummies=True),
                              tap="psub"), "PMOS"),
    (lambda: prims.guard_ring(prims.mos("pfet_01v8", 0.42, 0.15), tap="psub"), "PMOS"),
    # upper bounds: the kit's models end at 100 um, and a row holds at most 100 fingers
    (lambda: prims.diff_pair("nfet_01v8", w=1e6, l=1.0, fingers=4), "w = 1000000.0 um is above the maximum"),
    (lambda: prims.mos("nfet_01v8", 1000, 1.0), "w = 1000 um is above the maximum"),
    (lambda: prims.mos("nfet_01v8", 100.005, 0.15), "w = 100.005 um is above the maximum"),
    (lambda: prims.mos("pfet_01v8", 0.42, 100.005), "l = 100.005 um is above the maximum"),
    (lambda: prims.mirror("nfet_01v8", 1.0, 100.005), "l = 100.005 um is above the maximum"),
    (lambda: prims.mos("nfet_01v8", 0.42, 0.15, fingers=101), "fingers = 101 draws 101 fingers"),
    (lambda: prims.diff_pair("nfet_01v8", 0.42, 0.15, 51, pattern="AB"), "fingers = 51 draws 102 fingers"),
    (lambda: prims.mirror("nfet_01v8", 0.42, 0.15, ratio=(25, 26)), r"ratio = \(25, 26\) draws 102 fingers"),
    (lambda: prims.mirror("nfet_01v8", 0.42, 0.15, ratio=(26, 25)), r"ratio = \(26, 25\) draws 102 fingers"),
    # a ring round a ring
    (lambda: prims.guard_ring(cc_input_pair()), "cc_input_pair has a psub guard ring round it already"),
    (lambda: prims.guard_ring(cc_load_mirror(), tap="nwell"), "has a nwell guard ring round it already"),
    (lambda: prims.guard_ring(blocks.firing_comparator().layout()), "has a psub guard ring round it already"),
])
def test_bad_input_is_refused_and_writes_nothing(tmp_path, call, words):
    target = tmp_path / "bad.gds"
    with pytest.raises(LayoutError, match=words):
        call().write_gds(target)
    assert not target.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("w, l", [(0.42, 0.15), (4.0, 1.0), (100.0, 0.15), (0.42, 100.0)])
def test_sizes_at_either_bound_are_accepted(w, l):
    device = prims.mos("nfet_01v8", w, l).devices[0]
    assert (device.w, device.l) == (w, l)


@pytest.mark.parametrize("call, fingers", [
    (lambda: prims.mos("nfet_01v8", 0.42, 0.15, fingers=100), 100),
    (lambda: prims.diff_pair("nfet_01v8", 0.42, 0.15, 50, pattern="AB", dummies=False), 100),
    (lambda: prims.mirror("pfet_01v8", 0.42, 0.15, ratio=(25, 25), dummies=False), 100),
    (lambda: prims.mirror("pfet_01v8", 0.42, 0.15, ratio=(1, 49), dummies=False), 100),
])
def test_a_row_of_the_most_fingers_is_drawn(call, fingers):
    assert len(call().devices) == fingers


def test_a_ring_goes_round_a_cell_once():
    ring = prims.guard_ring(prims.mos("nfet_01v8", 1.0, 0.15))
    assert ring.guard == "psub"
    assert prims.mos("nfet_01v8", 1.0, 0.15).guard == ""


# writing the views

@pytest.fixture
def small():
    return prims.mos("nfet_01v8", 0.42, 0.15)


@pytest.mark.parametrize("name", ["cell.gds", "cell.GDS", "cell.gds.gz", "deeper/cell.gds"])
def test_gds_is_written_where_asked(tmp_path, small, name):
    path = small.write_gds(tmp_path / name)
    assert path.is_file() and path.stat().st_size > 0


@pytest.mark.parametrize("name, words", [
    ("cell.oas", "does not end in .gds or .gds.gz"),
    ("cell", "does not end in .gds or .gds.gz"),
    ("cell.gds.txt", "does not end in .gds or .gds.gz"),
    ("made.gds", "is a folder"),
    ("plain/cell.gds", "plain is a file, not a folder"),
])
def test_gds_to_a_place_it_cannot_be_written_is_refused(tmp_path, small, name, words):
    (tmp_path / "made.gds").mkdir()
    (tmp_path / "plain").write_text("")
    with pytest.raises(LayoutError, match=words) as error:
        small.write_gds(tmp_path / name)
    assert str(tmp_path / name) in str(error.value)


def test_gds_where_the_system_refuses_is_refused(small):
    # /proc takes no new files, even for root
    with pytest.raises(LayoutError, match="cannot write /proc/cell.gds"):
        small.write_gds("/proc/cell.gds")
    with pytest.raises(LayoutError, match="cannot write /proc/nokit/cell.gds"):
        small.write_gds("/proc/nokit/cell.gds")


@pytest.mark.parametrize("path", [None, 3, b"cell.gds"])
def test_gds_to_something_that_is_no_path_is_refused(small, path):
    with pytest.raises(LayoutError, match="must be a path"):
        small.write_gds(path)


def test_spice_to_a_folder_is_refused(tmp_path, small):
    with pytest.raises(LayoutError, match="is a folder"):
        small.write_spice(tmp_path)
    with pytest.raises(LayoutError, match="cannot write /proc/cell.spice"):
        small.write_spice("/proc/cell.spice")


def test_input_pair_width_matches_hand_sum():
    # two outer strips, ten gates of 1 um, nine inner strips, then implant, margin, ring and ring implant each side
    row = 2 * 0.285 + 10 * 1.0 + 9 * 0.28
    ring = 0.125 + 0.3 + 0.34 + 0.125
    x0, y0, x1, y1 = cc_input_pair().bbox
    assert x1 - x0 == pytest.approx(row + 2 * ring, abs=1e-6)


def test_sweep_configuration_lists_every_variant():
    import tomllib
    from pathlib import Path
    from cumulatecells.library import VARIANTS
    config = tomllib.loads((Path(__file__).parent.parent / "signoff/primitive_sweep.toml").read_text())
    assert config["library"]["cells"] == list(VARIANTS)


def _row(gates, strips, top, bottom, l=1.1):
    from cumulatecells.prims.row import Finger, build_row
    cell = prims.Cell("row_under_test", [])
    fingers = [Finger(gate, False, f"M{index}") for index, gate in enumerate(gates)]
    return cell, build_row(cell, "pfet_01v8", 1.2, l, fingers, strips, top, bottom, "B", local=False)


def test_two_gate_bars_on_one_side_join_their_own_drains():
    # diode loads P1 and P2 side by side: each bar reaches out to its own outer drain
    cell, info = _row(["P1", "P2"], ["P1", "S", "P2"], ["P1", "P2"], ["S"])
    gate_pins = [pin for pin in info["pins"] if pin.y > 1.2]
    assert gate_pins == []
    assert {pin.net for pin in info["pins"]} == {"P1", "P2", "S"}


def test_gate_bars_whose_fingers_interleave_are_refused():
    with pytest.raises(LayoutError, match="cross each other's fingers"):
        _row(["A", "B", "A"], ["S", "D", "S", "D"], ["D", "A", "B"], ["S"])


def test_gate_bars_too_close_are_refused():
    # at 0.15 um the bars of two nets meet across one 0.28 um strip
    with pytest.raises(LayoutError, match="too close"):
        _row(["A", "B"], ["D", "S", "E"], ["D", "E", "A", "B"], ["S"], l=0.15)


def test_a_gate_with_no_column_leaving_the_other_way_reaches_past_the_row():
    # drain and source both leave on top, so the gate's stub goes beyond the last strip
    cell, info = _row(["G"], ["D", "S"], ["D", "S", "G"], [], l=0.15)
    gate = [pin for pin in info["pins"] if pin.net == "G"]
    assert len(gate) == 1 and gate[0].x > max(info["columns"])


def test_each_finger_takes_its_own_length():
    # a clamp of 0.15 um beside a diode of 1.25 um, sharing the drain strip between them
    cell, info = _row(["E", "D"], ["S", "D", "S"], ["D"], ["S", "E"], l=[0.15, 1.25])
    assert [round(g1 - g0, 6) for g0, g1 in info["gates"]] == [0.15, 1.25]
    assert [device.l for device in cell.devices] == [0.15, 1.25]


def test_a_length_for_each_finger_or_none():
    with pytest.raises(LayoutError, match="one length for each finger"):
        _row(["E", "D"], ["S", "D", "S"], ["D"], ["S", "E"], l=[0.15])


@pytest.mark.parametrize("end", ["left", "right"])
def test_a_bar_runs_out_past_the_end_it_names(end):
    cell = prims.Cell("t", [])
    fingers = [Finger("G", False, "M0"), Finger("G", False, "M1")]
    info = build_row(cell, "nfet_01v8", 0.42, 0.15, fingers, ["S", "D", "S"], ["D"], ["S", "G"], "B",
                     local=False, ends={"G": end})
    access = info["bars"]["G"]["access"]
    pins = [pin for pin in info["pins"] if pin.net == "G"]
    assert len(access) == 1 and [pin.x for pin in pins] == access
    if end == "left":
        assert access[0] < min(info["columns"]) and info["bars"]["G"]["strap"][0] <= access[0]
    else:
        assert access[0] > max(info["columns"]) and info["bars"]["G"]["strap"][2] >= access[0]


def test_a_bar_cannot_run_out_upwards():
    cell = prims.Cell("t", [])
    with pytest.raises(LayoutError, match="left or the right"):
        build_row(cell, "nfet_01v8", 0.42, 0.15, [Finger("G", False, "M0")], ["S", "D"], ["D"], ["S", "G"],
                  "B", local=False, ends={"G": "up"})
