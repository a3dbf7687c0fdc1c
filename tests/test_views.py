import pytest

from cumulatecells import blocks
from cumulatecells.blocks.firing_comparator import views
from cumulatecells.blocks.firing_comparator.views import ViewError

SYMBOL = views.SYMBOL.read_text()
SCHEMATIC = views.SCHEMATIC.read_text()


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return blocks.firing_comparator().write_gds(tmp_path_factory.mktemp("views") / "firing_comparator.gds")


def test_the_symbol_matches_the_schematic_and_the_layout(gds):
    assert views.check(SYMBOL, SCHEMATIC, gds) == []


def test_the_committed_symbol_is_the_generated_one():
    assert views.symbol(views.schematic_pins(SCHEMATIC)) == SYMBOL


def test_the_pins_keep_the_schematic_order_and_directions():
    assert views.symbol_pins(SYMBOL) == [("INP", "in"), ("INN", "in"), ("EN", "in"), ("IBIAS", "in"),
                                         ("OUT", "out"), ("VDD", "inout"), ("VSS", "inout")]


def test_a_missing_pin_fails(gds):
    text = "".join(line for line in SYMBOL.splitlines(keepends=True) if "name=IBIAS" not in line)
    assert views.check(text, SCHEMATIC, gds) == ["port IBIAS is not on the symbol"]


def test_an_extra_pin_fails(gds):
    text = SYMBOL + "B 5 -82.5 57.5 -77.5 62.5 {name=TEST dir=in}\n"
    assert views.check(text, SCHEMATIC, gds) == ["symbol pin TEST is no port of the schematic",
                                                 "symbol pin TEST has no pin label in the layout"]


@pytest.mark.parametrize("old, new, problem", [
    ("name=OUT dir=out", "name=OUT dir=in", "symbol pin OUT is in, the schematic's port out"),
    ("name=EN dir=in", "name=EN dir=inout", "symbol pin EN is inout, the schematic's port in"),
    ("name=VDD dir=inout", "name=VDD dir=out", "symbol pin VDD is out, the schematic's port inout"),
])
def test_a_pin_of_another_direction_fails(gds, old, new, problem):
    assert views.check(SYMBOL.replace(old, new), SCHEMATIC, gds) == [problem]


def test_a_pin_that_the_layout_does_not_label_fails(tmp_path):
    cell = blocks.firing_comparator().layout()
    for index in cell.layout.layer_indexes():
        shapes = cell.top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "EN"]:
            shapes.erase(shape)
    path = cell.write_gds(tmp_path / "firing_comparator.gds")
    assert views.check(SYMBOL, SCHEMATIC, path) == ["symbol pin EN has no pin label in the layout"]


@pytest.mark.parametrize("text", ["B 5 -82.5 -42.5 -77.5 -37.5 {name=INP}\n", "B 5 0 0 1 1 {dir=in}\n",
                                  "B 5 0 0 1 1 {name=INP dir=sideways}\n", "v {xschem}\n"])
def test_a_garbled_symbol_fails(gds, text):
    with pytest.raises(ViewError):
        views.check(text, SCHEMATIC, gds)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(ViewError, match="no such file"):
        views.check(SYMBOL, SCHEMATIC, tmp_path / "none.gds")
    (tmp_path / "bad.gds").write_bytes(b"not a gds")
    with pytest.raises(ViewError):
        views.check(SYMBOL, SCHEMATIC, tmp_path / "bad.gds")


def test_a_schematic_without_pins_fails(gds):
    with pytest.raises(ViewError, match="no ipin"):
        views.check(SYMBOL, "v {xschem}\n", gds)


def test_the_lef_pins_give_the_supplies_their_use():
    words = views.lef_pins(views.schematic_pins(SCHEMATIC)).split()
    triples = dict((words[index], tuple(words[index + 1:index + 3])) for index in range(0, len(words), 3))
    assert triples["OUT"] == ("output", "signal") and triples["INP"] == ("input", "signal")
    assert triples["VDD"] == ("inout", "power") and triples["VSS"] == ("inout", "ground")
