import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from cumulatecells import blocks
from cumulatecells.blocks.firing_comparator import sizes

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlist" / "firing_comparator.spice"


def _instances(netlist_text):
    text = re.sub(r"\n\+", " ", netlist_text)
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        values = dict(re.findall(r"\b(W|L|nf|mult)=(\S+)", line))
        devices[fields[0][1:]] = (fields[5].replace("sky130_fd_pr__", ""), float(values["W"]),
                                  float(values["L"]), int(values["nf"]), int(values["mult"]))
    return devices


# bias scale

@pytest.mark.parametrize("bad", [0, 0.0, -10e-6, math.nan, math.inf, -math.inf, "ten", "10e-6", None, True])
def test_bad_ibias_is_refused_and_named(bad):
    with pytest.raises(blocks.SizingError, match=re.escape(repr(bad))) as error:
        blocks.firing_comparator(ibias=bad)
    if bad is True or isinstance(bad, str) or bad is None:
        assert "is not a number" in str(error.value)


def test_ibias_just_past_the_active_current_row():
    # 19 units of ibias / 8 reach 25 uA at ibias = 10.53 uA
    limit = 25e-6 / 2.375
    assert blocks.firing_comparator(ibias=limit * 0.999).active_current <= 25e-6
    with pytest.raises(blocks.SizingError, match="active-current row"):
        blocks.firing_comparator(ibias=limit * 1.001)


def test_ibias_just_past_the_modelled_length():
    # the decision devices stretch first: L = 1.25 um * 10 uA / ibias reaches 20 um at 0.625 uA
    assert blocks.firing_comparator(ibias=0.63e-6).sizes["MDX"].l <= 20.0
    with pytest.raises(blocks.SizingError, match="MDX"):
        blocks.firing_comparator(ibias=0.62e-6)


@pytest.mark.parametrize("alpha", [1.0, 4.0])
def test_alpha_at_either_bound_is_drawn_at_its_ratio(alpha):
    point = replace(sizes.POINTS["e1"], name="edge", alpha=alpha)
    found = blocks.firing_comparator(point=point).sizes
    assert found["MKX"].w == pytest.approx(0.42 * alpha, abs=sizes.GRID)


@pytest.mark.parametrize("alpha", [0.999, 4.001, float("nan"), "1.4", True])
def test_alpha_past_its_bounds_is_refused(alpha):
    point = replace(sizes.POINTS["e1"], name="edge", alpha=alpha)
    with pytest.raises(blocks.SizingError, match=re.escape(f"alpha = {alpha!r} is outside 1 to 4")):
        blocks.firing_comparator(point=point)


def test_budget_by_hand():
    # 1 reference + 5 tail + 2 x 5 copies + 3 output units of ibias / 8
    block = blocks.firing_comparator()
    assert block.unit_current == pytest.approx(1.25e-6)
    assert block.active_current == pytest.approx(23.75e-6)


def test_default_point_e1():
    found = blocks.firing_comparator().sizes
    assert (found["MLP"].w, found["MLP"].l) == (1.2, 1.1)
    assert found["MCPX"].mult == 2 and found["MCPX"].w == found["MLP"].w
    assert found["MTAIL"].mult == 5 and found["MTO"].mult == 3 and found["MREF"].mult == 1
    assert found["MKX"].w / found["MDX"].w == pytest.approx(1.4, abs=0.01)
    assert (found["MOX"].w, found["MOX"].l) == (0.84, 0.5)
    assert found["MI2P"].l == 0.25


def test_named_points_differ_only_in_their_tails():
    u1, u2, u3 = (blocks.firing_comparator(point=name) for name in ("u1", "u2", "u3"))
    assert (u2.sizes["MTO"].mult, u3.sizes["MTAIL"].mult) == (3, 5)
    for other, changed in ((u2, "MTO"), (u3, "MTAIL")):
        assert [name for name in u1.sizes if u1.sizes[name] != other.sizes[name]] == [changed]


def test_e1_is_w2_with_one_output_unit_moved_to_the_preamp():
    w2, e1 = blocks.firing_comparator(point="w2"), blocks.firing_comparator(point="e1")
    assert (e1.sizes["MTAIL"].mult, e1.sizes["MTO"].mult) == (5, 3)
    assert [name for name in w2.sizes if w2.sizes[name] != e1.sizes[name]] == ["MTAIL", "MTO"]


@pytest.mark.parametrize("point, units", [("u1", 17), ("u2", 16), ("u3", 20), ("w2", 17), ("e1", 19)])
def test_point_budget_by_hand(point, units):
    # 1 reference + tail + 2 x tail copies + output tail, in units of ibias / 8
    assert blocks.firing_comparator(point=point).active_current == pytest.approx(units * 1.25e-6)


def test_point_u3_at_the_active_current_row():
    # 20 units of ibias / 8 reach 25 uA at ibias = 10 uA
    assert sizes.check_ibias(10e-6, "u3") == 10e-6
    with pytest.raises(blocks.SizingError, match="over the 25 uA"):
        sizes.check_ibias(10.01e-6, "u3")


def test_default_point_is_the_committed_one():
    assert sizes.DEFAULT_POINT in sizes.POINTS
    assert blocks.firing_comparator().point == sizes.POINTS[sizes.DEFAULT_POINT]


def test_unknown_point_is_refused():
    with pytest.raises(blocks.SizingError, match="no sizing point 'u9'"):
        blocks.firing_comparator(point="u9")


@pytest.mark.parametrize("ibias", [5e-6, 8e-6, 10.5e-6])
def test_scaled_groups_keep_their_ratios(ibias):
    nominal = blocks.firing_comparator().sizes
    scaled = blocks.firing_comparator(ibias=ibias).sizes
    scale = ibias / 10e-6
    for a, b in [("MKX", "MDX"), ("MCPX", "MLP"), ("MTAIL", "MREF"), ("MPZ", "MPM")]:
        assert scaled[a].l == scaled[b].l
        assert scaled[a].w / scaled[b].w == pytest.approx(nominal[a].w / nominal[b].w, rel=0.02)
    for name in ["MINP", "MLP", "MDX", "MOX", "MREF"]:
        ratio = (scaled[name].w / scaled[name].l) / (nominal[name].w / nominal[name].l)
        assert ratio == pytest.approx(scale, rel=0.02)
        assert scaled[name].w / scaled[name].nf >= sizes.W_LEAST
    for name in ["MSWR", "MI2P"]:
        assert scaled[name] == nominal[name]
    # the clamps and the pull-up share a diffusion with a scaled device, so they follow its width
    for name, beside in [("MCLX", "MDX"), ("MCLY", "MDY"), ("MUPM", "MPM")]:
        assert scaled[name].l == nominal[name].l
        assert scaled[name].w == max(nominal[name].w, scaled[beside].w)


def test_sizes_lie_on_the_grid():
    for ibias in (10e-6, 7.3e-6, 10.4e-6):
        for device in blocks.firing_comparator(ibias=ibias).sizes.values():
            for value in (device.w, device.l):
                assert abs(value / sizes.GRID - round(value / sizes.GRID)) < 1e-6


# schematic and netlist

def test_committed_schematic_carries_the_sizes():
    text = sizes.SCHEMATIC.read_text()
    assert sizes.write_attributes(text, sizes.derive()) == text


def test_committed_netlist_matches_the_sizes():
    found = _instances(NETLIST.read_text())
    expected = sizes.derive()
    assert set(found) == set(expected)
    for name, device in expected.items():
        assert found[name] == (device.model, device.w, device.l, device.nf, device.mult), name


def test_netlist_ports_in_order():
    header = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["firing_comparator", *blocks.FiringComparator.ports]


def test_writer_refuses_a_device_without_size():
    text = sizes.SCHEMATIC.read_text().replace("name=MDX\n", "name=MDQ\n")
    with pytest.raises(blocks.SizingError, match="MDQ has no size"):
        sizes.write_attributes(text, sizes.derive())


@pytest.mark.parametrize("name, old, new, message", [
    ("MOX", "W=", "X=", "MOX has 0 W="),
    ("MI2P", "model=pfet_01v8", "model=nfet_01v8", "MI2P is not a pfet_01v8"),
])
def test_writer_refuses_a_garbled_instance(name, old, new, message):
    text = sizes.SCHEMATIC.read_text()
    start = text.index(f"name={name}\n")
    text = text[:start] + text[start:].replace(old, new, 1)
    with pytest.raises(blocks.SizingError, match=message):
        sizes.write_attributes(text, sizes.derive())


def test_writer_refuses_a_schematic_short_of_devices():
    sized = sizes.derive()
    sized["MEXTRA"] = sized["MDX"]
    with pytest.raises(blocks.SizingError, match="MEXTRA"):
        sizes.write_attributes(sizes.SCHEMATIC.read_text(), sized)


def test_command_line_refuses_bad_ibias(capsys):
    assert sizes.main(["--ibias=-1e-6"]) == 1
    assert "ibias" in capsys.readouterr().err


def test_scaled_netlist_from_xschem():
    block = blocks.firing_comparator(ibias=8e-6)
    found = _instances(block.netlist())
    assert found["MDX"] == ("nfet_01v8", 0.42, block.sizes["MDX"].l, 1, 1)
    assert block.sizes["MDX"].l > 1.25
    assert found["MINP"][1] == pytest.approx(6.4)
