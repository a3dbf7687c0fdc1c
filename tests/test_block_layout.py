import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from cumulatecells import blocks, tech
from cumulatecells.blocks.firing_comparator import layout, sizes
from cumulatecells.checks import layout as check
from cumulatecells.prims import LayoutError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "firing_comparator.spice"


@pytest.fixture(scope="module")
def block():
    return blocks.firing_comparator().layout()


def _connections(text):
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            found[fields[0][1:]] = tuple(fields[1:5])
    return found


def test_net_table_is_the_schematic():
    assert _connections(NETLIST.read_text()) == layout.NETS


def test_every_device_drawn_at_its_size(block):
    total = {}
    for device in block.devices:
        if device.dummy:
            continue
        name = device.name.split(".")[0]
        total.setdefault(name, []).append(device)
    derived = sizes.derive()
    assert set(total) == set(derived)
    for name, fingers in total.items():
        want = derived[name]
        assert len(fingers) == want.nf * want.mult, name
        assert sum(f.w for f in fingers) == pytest.approx(want.w * want.mult), name
        assert {f.l for f in fingers} == {want.l}, name
        assert {(f.drain, f.gate, f.source) for f in fingers} <= {
            layout.NETS[name][:3], (layout.NETS[name][2], layout.NETS[name][1], layout.NETS[name][0])}


def test_dummies_are_shorted(block):
    dummies = [d for d in block.devices if d.dummy]
    assert dummies
    assert all(d.drain == d.gate == d.source for d in dummies)


def test_every_port_is_labelled_on_metal(block):
    assert set(block.terminals) == set(layout.PINS)
    assert {block.terminals[name].layer for name in layout.PINS} <= {"met1", "met2"}


def test_half_width_input_changes_the_layout_too():
    # the pair draws units of two fingers, so a 4-finger input beside an 8-finger one is one unit to two
    half = dict(sizes.derive())
    half["MINP"] = sizes.Device("MINP", "nfet_01v8", 4.0, 1.0, nf=2, group="pair")
    assert layout._pair_fingers(half) == ("MINN",) * 2 + ("MINP",) * 2 + ("MINN",) * 2
    cell = layout.draw(half)
    widths = sum(d.w for d in cell.devices if d.name.startswith("MINP."))
    assert widths == pytest.approx(4.0)


def test_a_device_without_a_net_is_refused():
    nets = dict(layout.NETS)
    del nets["MKX"]
    with pytest.raises(LayoutError, match="MKX"):
        layout.draw(sizes.derive(), nets=nets)


def test_a_broken_chain_is_refused():
    nets = dict(layout.NETS)
    nets["MCLY"] = ("Y", "ENB", "T2", "VSS")
    with pytest.raises(LayoutError, match="does not join"):
        layout.draw(sizes.derive(), nets=nets)


def test_bad_ibias_builds_no_gds(tmp_path):
    target = tmp_path / "fc.gds"
    with pytest.raises(blocks.SizingError):
        blocks.firing_comparator(ibias=-1).write_gds(target)
    assert not target.exists()


def test_scaled_block_still_draws():
    cell = blocks.firing_comparator(ibias=5e-6).layout()
    # one finger for each of nf x mult: four for each input, the tails and the copies more than one
    assert len([d for d in cell.devices if not d.dummy]) == 45
    assert sum(d.nf * d.mult for d in sizes.derive(5e-6).values()) == 45


def test_layout_check_finds_the_pair_and_its_ring(tmp_path, block):
    path = block.write_gds(tmp_path / "firing_comparator.gds")
    report = check.check(path, "firing_comparator")
    assert report.passed, report.failures
    assert "closed p+ ring around the pair" in report.notes


# the second floorplan

FAST = ("P1", "P2", "X", "Y", "M", "Z", "ZB")
SLOW_ON_MET2 = ("T1", "T2", "EN", "ENB")


def _half_width():
    half = dict(sizes.derive())
    half["MINP"] = sizes.Device("MINP", "nfet_01v8", 4.0, 1.0, nf=2, group="pair")
    return half


def _extract(cell, tmp_path):
    path = cell.write_gds(tmp_path / "block.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    return check._Nets(layout, layout.top_cell())


def _probe(nets, layer, x, y):
    return nets.net(nets.l2n.layer_by_name(layer), kdb.Point(round(x / tech.DBU), round(y / tech.DBU)))


def _probes(rows):
    # a point on the li of every strip and on the poly of every gate, by the net the table gives it
    found = {}
    for row in rows.values():
        y = row.dy + row.w / 2
        for net in set(row.info["nets"]):
            found.setdefault(net, []).extend(("li", x, y) for x in row.cols(net))
        for net in row.info["bars"]:
            found.setdefault(net, []).extend(("poly", x, y) for x in row.licons(net))
    return found


def _switch_on_vdd():
    nets = dict(layout.NETS)
    nets["MSWR"] = ("IBIAS", "VDD", "NB", "VSS")
    return nets


def _assert_on_nets(chosen, table, tmp_path):
    rows, _ = layout.placed(chosen, table)
    nets = _extract(layout.draw(chosen, nets=table), tmp_path)
    ids = {}
    for name, points in _probes(rows).items():
        found = {_probe(nets, layer, x, y).cluster_id for layer, x, y in points}
        assert len(found) == 1, f"{name} is in {len(found)} pieces"
        ids[name] = found.pop()
    assert len(set(ids.values())) == len(ids), "two nets of the table are joined"


@pytest.mark.parametrize("which", ["ABBA", "BAB", "switch on VDD"])
def test_every_strip_and_gate_is_on_its_net(which, tmp_path):
    chosen = _half_width() if which == "BAB" else sizes.derive()
    table = _switch_on_vdd() if which == "switch on VDD" else layout.NETS
    _assert_on_nets(chosen, table, tmp_path)


# the planted spec faults that change the block's sizes or nets, each drawn from its own patch

FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff" / "firing_comparator.toml").read_text())["fault"]
          if fault.get("fails", "").startswith("spec:") and "make layout" in fault.get("build", "")]


def _patched(fault, tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "cumulatecells", tree / "cumulatecells",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(tree), "-i", str(ROOT / fault["patch"])], check=True)
    found = []
    for name in ("sizes", "layout"):
        path = tree / "cumulatecells" / "blocks" / "firing_comparator" / f"{name}.py"
        spec = importlib.util.spec_from_file_location(f"fault_{name}", path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[spec.name] = module
        try:
            spec.loader.exec_module(module)
        finally:
            del sys.modules[spec.name]
        found.append(module)
    return found[0].derive(), found[1].NETS


def test_the_layout_faults_are_the_spec_faults_that_redraw_the_block():
    assert sorted(fault["name"] for fault in FAULTS) == ["doubled_cross_ratio", "enable_left_on", "half_width_input"]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_every_strip_and_gate_of_a_fault_copy_is_on_its_net(fault, tmp_path):
    chosen, table = _patched(fault, tmp_path)
    assert chosen != sizes.derive() or table != layout.NETS, "the patch changed nothing that the layout draws"
    _assert_on_nets(chosen, table, tmp_path)
    path = layout.draw(chosen, nets=table).write_gds(tmp_path / "firing_comparator.gds")
    report = check.check(path, "firing_comparator")
    assert report.passed, report.failures


def test_the_doubled_cross_ratio_copy_draws_the_wider_cross_pair(tmp_path):
    (fault,) = [fault for fault in FAULTS if fault["name"] == "doubled_cross_ratio"]
    chosen, _ = _patched(fault, tmp_path)
    assert chosen["MKX"].w == chosen["MKY"].w == pytest.approx(2 * sizes.derive()["MKX"].w, abs=sizes.GRID)
    cell = layout.draw(chosen)
    assert sum(d.w for d in cell.devices if d.name.startswith("MKX.")) == chosen["MKX"].w


@pytest.mark.parametrize("alpha", [1.0, 2.8, 4.0])
def test_the_cross_pair_is_on_its_nets_over_the_ratios_admitted(alpha, tmp_path):
    # the widest is drawn at the highest ibias that the budget admits
    point = replace(sizes.POINTS["e1"], name="edge", alpha=alpha)
    chosen = sizes.derive(10.5e-6, point)
    _assert_on_nets(chosen, layout.NETS, tmp_path)


def test_the_half_width_pair_is_drawn_as_bab(tmp_path):
    rows, _ = layout.placed(_half_width())
    assert rows["pair"].info["nets"] == ["T1", "T1", "P2", "T1", "P1", "T1", "P2", "T1", "T1"]
    path = layout.draw(_half_width()).write_gds(tmp_path / "firing_comparator.gds")
    assert check.check(path, "firing_comparator").passed


def test_fast_nodes_stay_off_met2(tmp_path):
    rows, _ = layout.placed(sizes.derive())
    nets = _extract(layout.draw(sizes.derive()), tmp_path)
    met2 = nets.l2n.layer_by_name("met2")
    probes = _probes(rows)
    for name in FAST + SLOW_ON_MET2:
        layer, x, y = probes[name][0]
        shapes = nets.l2n.shapes_of_net(_probe(nets, layer, x, y), met2, True)
        assert shapes.is_empty() == (name in FAST), name


def test_the_halves_mirror_about_the_axis():
    rows, _ = layout.placed(sizes.derive())
    for left, right in (("loads_x", "loads_y"), ("decision_x", "decision_y")):
        assert rows[left].left == pytest.approx(-rows[right].right)
        assert rows[left].col("P1" if left == "loads_x" else "X") == pytest.approx(
            -rows[right].col("P2" if right == "loads_y" else "Y"))
    for centred in ("pull", "cross", "pair"):
        assert rows[centred].left == pytest.approx(-rows[centred].right, abs=tech.GRID)
    # the pair's own mirror image is itself: its strips read the same from either end
    strips = rows["pair"].info["nets"]
    assert strips == strips[::-1]


def test_the_x_half_sits_under_the_copies_and_the_output_stage_beside_y():
    rows, _ = layout.placed(sizes.derive())
    assert rows["decision_x"].col("X") == pytest.approx(rows["loads_x"].col("X"))
    assert rows["out_pair"].left > rows["decision_y"].right
    assert rows["out_pair"].col("M") == pytest.approx(rows["out_mirror"].col("M"))


def test_the_build_draws_the_point_it_is_given(tmp_path):
    from cumulatecells import build
    assert build.main(["--out", str(tmp_path), "--point", "w2", "firing_comparator"]) == 0
    spice = (tmp_path / "firing_comparator.spice").read_text()
    # w2's preamp tail has four units and its output tail four; e1's have five and three
    assert spice.count("XMTAIL.") == 4 and spice.count("XMTO.") == 4


def test_an_unknown_point_builds_nothing(tmp_path):
    from cumulatecells import build
    with pytest.raises(SystemExit) as stop:
        build.main(["--out", str(tmp_path), "--point", "zz", "firing_comparator"])
    assert stop.value.code == 2
    assert not list(tmp_path.iterdir())


def test_a_bias_gate_on_a_net_with_no_line_along_the_edge_is_refused():
    nets = dict(layout.NETS)
    nets["MCLB"] = ("NB", "Z", "VSS", "VSS")
    with pytest.raises(LayoutError, match="no line along the bottom edge for Z"):
        layout.draw(sizes.derive(), nets=nets)
