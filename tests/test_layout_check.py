import klayout.db as kdb
import pytest

from cumulatecells import prims, tech
from cumulatecells.checks import layout as check
from cumulatecells.library import cc_input_pair, cc_load_mirror
from cumulatecells.prims import Cell
from cumulatecells.prims.ring import draw_ring
from cumulatecells.prims.row import Finger, build_row


def _write(cell, tmp_path, name=None):
    return cell.write_gds(tmp_path / f"{name or cell.name}.gds")


def _edit(path, out, edit):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    edit(layout, top)
    layout.write(str(out))
    return out


def _layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def _cut(layer_name, width):
    """Cut a slot of the given width through the right side of the ring."""
    def edit(layout, top):
        layer = _layer(layout, layer_name)
        region = kdb.Region(top.shapes(layer))
        box = region.bbox().to_dtype(layout.dbu)
        y = (box.bottom + box.top) / 2
        slot = kdb.DBox(box.right - 2.0, y, box.right + 1.0, y + width)
        region -= kdb.Region(slot.to_itype(layout.dbu))
        top.shapes(layer).clear()
        top.shapes(layer).insert(region)
    return edit


def _fail_text(report):
    assert not report.passed
    return " | ".join(report.failures)


def test_intact_pair_passes(tmp_path):
    report = check.check(_write(cc_input_pair(), tmp_path))
    assert report.passed, report.failures
    assert "closed p+ ring around the pair" in report.notes
    assert "row 1: 8 fingers between dummies shorted to S" in report.notes


def test_ring_gap_of_10nm_fails(tmp_path):
    good = _write(cc_input_pair(), tmp_path)
    bad = _edit(good, tmp_path / "gap.gds", _cut("tap", 0.01))
    assert "not closed" in _fail_text(check.check(bad))


def test_ring_narrowed_but_closed_passes(tmp_path):
    # closure is what the check judges; a narrow ring is left to DRC
    def narrow(layout, top):
        layer = _layer(layout, "tap")
        region = kdb.Region(top.shapes(layer))
        box = region.bbox().to_dtype(layout.dbu)
        y = (box.bottom + box.top) / 2
        region -= kdb.Region(kdb.DBox(box.right - 2.0, y, box.right - 0.01, y + 0.2).to_itype(layout.dbu))
        top.shapes(layer).clear()
        top.shapes(layer).insert(region)
    bad = _edit(_write(cc_input_pair(), tmp_path), tmp_path / "narrow.gds", narrow)
    assert check.check(bad).passed


def test_ring_without_p_implant_fails(tmp_path):
    def strip(layout, top):
        top.shapes(_layer(layout, "psdm")).clear()
    bad = _edit(_write(cc_input_pair(), tmp_path), tmp_path / "nimp.gds", strip)
    assert "not p+" in _fail_text(check.check(bad))


def _pair_ending_on_drain():
    cell = Cell("diff_pair_ends_on_drain", ["DA", "DB", "GA", "GB", "S", "B"])
    gates = ["GA", "GA", "GB", "GB", "GB", "GB", "GA"]
    strips = ["S", "DA", "S", "DB", "S", "DB", "S", "DA"]
    fingers = [Finger(gate, False, f"M{index}") for index, gate in enumerate(gates)]
    fingers = [Finger("S", True, "DUM1")] + fingers + [Finger("DA", True, "DUM2")]
    strips = ["S"] + strips + ["DA"]
    build_row(cell, "nfet_01v8", 1.0, 0.5, fingers, strips, ["DA", "DB", "GA"], ["S", "GB"], "B")
    return prims.guard_ring(cell, "psub", name="ring_ends_on_drain")


def test_row_ending_on_drain_fails(tmp_path):
    text = _fail_text(check.check(_write(_pair_ending_on_drain(), tmp_path)))
    assert "ends on DA, not on the common source S" in text
    assert "begins" not in text


def test_row_without_dummies_fails(tmp_path):
    pair = prims.diff_pair("nfet_01v8", 1.0, 0.5, 4, "ABBA", dummies=False)
    cell = prims.guard_ring(pair, "psub", name="ring_no_dummies")
    text = _fail_text(check.check(_write(cell, tmp_path)))
    assert "begins without a dummy" in text and "ends without a dummy" in text


@pytest.mark.parametrize("bad_first", [True, False])
def test_one_bad_pair_of_two_fails_in_either_order(tmp_path, bad_first):
    good = cc_input_pair()
    bad = _pair_ending_on_drain()
    top = Cell("two_pairs", [])
    first, second = (bad, good) if bad_first else (good, bad)
    top.place(first)
    top.place(second, dx=first.bbox[2] - second.bbox[0] + 2.0)
    report = check.check(_write(top, tmp_path))
    assert len([f for f in report.failures if "ends on DA" in f]) == 1
    assert len([n for n in report.notes if "shorted to S" in n]) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="no such file"):
        check.check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream" * 4)
    with pytest.raises(check.CheckError, match="not a readable layout"):
        check.check(path)


def test_truncated_file_fails(tmp_path):
    whole = _write(cc_input_pair(), tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(check.CheckError):
        check.check(path)


def test_layout_with_no_pair_fails(tmp_path):
    text = _fail_text(check.check(_write(cc_load_mirror(), tmp_path)))
    assert "no input pair found" in text


def test_pair_with_no_ring_fails(tmp_path):
    pair = prims.diff_pair("nfet_01v8", w=4.0, l=1.0, fingers=4, pattern="ABBA", dummies=True)
    text = _fail_text(check.check(_write(pair, tmp_path, "bare")))
    assert "no guard ring found" in text


def test_command_line_exit_codes(tmp_path, capsys):
    good = _write(cc_input_pair(), tmp_path)
    assert check.main([str(good)]) == 0
    assert check.main([str(tmp_path / "absent.gds")]) == 1
    assert check.main([str(good), "--cell", "nocell"]) == 1
    assert "FAIL" in capsys.readouterr().out


def _open_ring_pair():
    cell = cc_input_pair()
    layer = cell.layer("tap")
    shapes = cell.top.shapes(layer)
    right = max(shapes.each(), key=lambda shape: shape.bbox().left)
    shapes.erase(right)
    return cell


def _outer_ring(cell, name):
    # a second p+ ring round a ringed pair, as the block draws one round its pair's own;
    # guard_ring refuses a ring round a ring, so the block's ring drawer makes it
    outer = Cell(name, list(cell.ports))
    outer.place(cell)
    draw_ring(outer, cell.bbox, "psub")
    return outer


def test_outer_ring_does_not_hide_an_open_pair_ring(tmp_path):
    outer = _outer_ring(_open_ring_pair(), "outer_closed")
    assert "not closed" in _fail_text(check.check(_write(outer, tmp_path)))


def test_open_pair_ring_alone_fails(tmp_path):
    assert "not closed" in _fail_text(check.check(_write(_open_ring_pair(), tmp_path, "open_ring")))


def test_closed_pair_ring_inside_a_ring_without_p_implant_passes(tmp_path):
    outer = _outer_ring(cc_input_pair(), "outer_bare")
    outer.top.shapes(outer.layer("psdm")).clear()
    report = check.check(_write(outer, tmp_path))
    assert report.passed, report.failures
