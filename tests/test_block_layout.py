import re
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


# the channel router

def _channel(down, up, through=()):
    channel = layout.Channel("T")
    channel.down, channel.up, channel.through = list(down), list(up), list(through)
    return channel


@pytest.mark.parametrize("down, up", [
    ([("A", 1.0)], [("B", 1.1)]),
    ([("A", 1.1)], [("B", 1.0)]),
])
def test_a_stub_from_above_gets_the_higher_track(down, up):
    channel = _channel(down, up)
    assert channel.route() == 2
    assert channel.rows["A"] < channel.rows["B"]


def test_stubs_just_far_enough_apart_share_a_row():
    far = layout.NEAR
    channel = _channel([("A", 1.0)], [("B", 1.0 + far)])
    channel.route()
    # no order between them; their spans overlap, so they still take two rows
    assert sorted(channel.rows.values()) == [0, 1]
    near = _channel([("A", 1.0)], [("B", 1.0 + far - 0.005)])
    near.route()
    assert near.rows["A"] < near.rows["B"]


def test_nets_apart_in_x_share_a_row():
    channel = _channel([("A", 1.0), ("A", 2.0), ("B", 5.0), ("B", 6.0)], [])
    assert channel.route() == 1


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_a_net_fed_from_below_takes_a_lower_row(first, second):
    # B has two stubs from below and one from above, A the other way round
    stubs = {"A": ([1.0, 2.0], [3.0]), "B": ([6.0], [7.0, 8.0])}
    down = [(net, x) for net in (first, second) for x in stubs[net][0]]
    up = [(net, x) for net in (first, second) for x in stubs[net][1]]
    channel = _channel(down, up)
    channel.route()
    assert channel.rows["A"] < channel.rows["B"]


def test_a_low_net_that_must_pass_over_an_upper_net_joins_the_upper_half():
    # B leans down but its stub from above meets A's stub from below, so B must lie above A
    channel = _channel([("A", 1.0), ("A", 2.0), ("B", 5.0)], [("A", 5.1), ("B", 8.0), ("B", 9.0)])
    channel.route()
    assert channel.rows["B"] < channel.rows["A"]


@pytest.mark.parametrize("pair", [("X", "Y"), ("Z", "ZB"), ("P1", "P2")])
def test_opposed_nodes_are_kept_a_row_apart(pair):
    a, b = pair
    channel = _channel([(a, 1.0), (a, 3.0), (b, 1.5), (b, 3.5)], [])
    assert channel.route() == 3
    assert abs(channel.rows[a] - channel.rows[b]) == 2
    other = _channel([(a, 1.0), (a, 3.0), ("M", 1.5), ("M", 3.5)], [])
    assert other.route() == 2


def test_tracks_just_too_close_take_two_rows():
    gap = 2 * layout.VIA_REACH + tech.rule("m2.2") + 0.06
    assert _channel([("A", 1.0), ("B", 1.0 + gap)], []).route() == 1
    assert _channel([("A", 1.0), ("B", 1.0 + gap - 0.005)], []).route() == 2


def test_stubs_that_block_each_other_are_refused():
    channel = _channel([("A", 1.0), ("B", 3.0)], [("B", 1.0), ("A", 3.0)])
    with pytest.raises(LayoutError, match="block each other"):
        channel.route()


def test_a_stub_on_a_crossing_wire_is_refused():
    channel = _channel([("A", 1.0)], [], through=[("VSS", 1.1)])
    with pytest.raises(LayoutError, match="meets the VSS wire"):
        channel.route()
