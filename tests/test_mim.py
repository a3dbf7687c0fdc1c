import klayout.db as kdb
import pytest

from cumulatecells import prims, tech
from cumulatecells.prims import LayoutError, mim


def _region(cell, layer):
    return kdb.Region(cell.top.begin_shapes_rec(cell.layer(layer))).merged()


def test_capacitance_by_hand_from_the_kit_model():
    # typical corner: camimc 2.00 fF/um2, cpmimc 0.19 fF/um, each side 0.025 um short (m3_dw)
    # 10 by 10 um: 2.00 x 9.975^2 + 0.19 x 2 x (9.975 + 9.975) = 199.001 + 7.581 = 206.582 fF
    assert mim.capacitance(10.0, 10.0) == pytest.approx(206.582e-15, rel=1e-5)
    # 2 by 30 um: 2.00 x 1.975 x 29.975 + 0.19 x 2 x (1.975 + 29.975) = 118.401 + 12.141 fF
    assert mim.capacitance(2.0, 30.0) == pytest.approx(130.542e-15, rel=1e-5)


@pytest.mark.parametrize("w, l", [(1.995, 10.0), (30.005, 10.0), (10.0, 1.995), (10.0, 30.005)])
def test_a_side_just_past_its_bound_is_refused(w, l):
    with pytest.raises(LayoutError, match="outside the 2 to 30 um"):
        prims.mim_cap(w, l)
    with pytest.raises(LayoutError, match="outside the 2 to 30 um"):
        mim.capacitance(w, l)


@pytest.mark.parametrize("w, l", [(2.0, 2.0), (30.0, 30.0), (2.0, 30.0)])
def test_sides_at_their_bounds_are_drawn(w, l):
    cell = prims.mim_cap(w, l)
    assert [(device.w, device.l) for device in cell.devices] == [(w, l)]


@pytest.mark.parametrize("value, words", [("2", "must be a number"), (float("nan"), "must be a number"),
                                          (True, "must be a number"), (2.001, "off the")])
def test_a_side_that_is_no_size_is_refused(value, words):
    with pytest.raises(LayoutError, match=words):
        prims.mim_cap(value, 4.0)


@pytest.mark.parametrize("w, l", [(2.0, 2.0), (10.0, 10.0), (2.0, 30.0), (22.17, 22.17)])
def test_the_plates_keep_the_kit_rules(w, l):
    cell = prims.mim_cap(w, l)
    capm, met3, met4 = _region(cell, "capm"), _region(cell, "met3"), _region(cell, "met4")
    vias = kdb.Region(cell.top.begin_shapes_rec(cell.layer("via3")))
    dbu = tech.DBU
    assert capm.count() == 1 and capm.bbox() == kdb.Box(0, 0, round(w / dbu), round(l / dbu))
    # met3 round the capm by capm.3, each via3 inside the capm by capm.4 or clear of it by capm.5
    assert (capm.sized(round(0.14 / dbu)) - met3).is_empty()
    on_top = vias & capm
    assert (on_top.sized(round(0.14 / dbu)) - capm).is_empty()
    beside = vias - capm
    assert not beside.is_empty() and beside.separation_check(capm, round(0.14 / dbu)).is_empty()
    # two met4 plates, the wide-metal spacing apart
    assert met4.count() == 2 and met4.space_check(round(0.4 / dbu)).is_empty()
    assert set(cell.terminals) == {"TOP", "BOT"} and {t.layer for t in cell.terminals.values()} == {"met4"}


def test_the_netlist_names_the_top_plate_first():
    assert prims.mim_cap(4.0, 6.0).netlist().splitlines()[1] == "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=4 L=6"


def test_no_ring_goes_round_a_capacitor():
    with pytest.raises(LayoutError, match="transistors only"):
        prims.guard_ring(prims.mim_cap(4.0, 4.0))


@pytest.mark.parametrize("text", ["+ camimc = 2e-15\n+ camimc = 3e-15\n", "+ cpmimc = 0.19e-15\n", "+ camimc = two\n"])
def test_a_kit_file_that_gives_a_parameter_other_than_once_or_garbled_fails(tmp_path, text):
    path = tmp_path / "params.spice"
    path.write_text(text)
    with pytest.raises(LayoutError):
        mim.kit_parameter(path, "camimc")


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(LayoutError, match="No such file"):
        mim.capacitance(10.0, 10.0, root=tmp_path)


@pytest.mark.parametrize("text, value", [("-0.025u", -0.025e-6), ("2.00e-15", 2e-15), ("0.0", 0.0), ("0.19f", 0.19e-15)])
def test_spice_numbers_take_their_scale(text, value):
    assert mim.spice_number(text) == pytest.approx(value)
