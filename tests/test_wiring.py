from pathlib import Path

import pytest

from cumulatecells.checks import wiring

CASES = Path(__file__).parent / "cases"


def test_hand_sum():
    # X: 1 fF to ground, 0.5 fF to Y, and 0.2 fF between its own pieces counted once
    totals = wiring.read(CASES / "wiring_hand.spice")
    assert totals["X"] == pytest.approx(1.7e-15)
    assert totals["Y"] == pytest.approx(2.5e-15)
    assert totals["A"] == pytest.approx(0.3e-15) and totals["B"] == pytest.approx(0.3e-15)
    assert totals["VSS"] == pytest.approx(3e-15)


def test_only_the_first_subcircuit_is_read():
    assert wiring.read(CASES / "wiring_hand.spice")["X"] < 1e-12


def test_continuation_line_is_joined():
    assert wiring.read(CASES / "wiring_continued.spice")["X"] == pytest.approx(4e-15)


@pytest.mark.parametrize("text, farads", [("1f", 1e-15), ("200a", 2e-16), ("2e-15", 2e-15),
                                         ("0.5fF", 5e-16), ("1p", 1e-12), (".3f", 3e-16),
                                         ("2meg", 2e6)])
def test_values_with_prefixes(text, farads):
    assert wiring.value_of(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["one", "", "nan", "-1f", "1x", "-1meg"])
def test_garbled_values_fail(text):
    with pytest.raises(wiring.WiringError):
        wiring.value_of(text)


@pytest.mark.parametrize("case, words", [("wiring_garbled.spice", "not a capacitance"),
                                         ("wiring_short.spice", "too short"),
                                         ("missing.spice", "no such file")])
def test_bad_netlists_fail(case, words):
    with pytest.raises(wiring.WiringError, match=words):
        wiring.read(CASES / case)


def test_a_netlist_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text("* no subcircuit\nC1 x 0 1f\n")
    with pytest.raises(wiring.WiringError, match="no subcircuit"):
        wiring.read(path)


def test_command_line_prints_and_fails_on_a_missing_node(capsys):
    assert wiring.main([str(CASES / "wiring_hand.spice"), "X", "Y"]) == 0
    assert capsys.readouterr().out.split() == ["X", "1.70", "fF", "Y", "2.50", "fF"]
    assert wiring.main([str(CASES / "wiring_hand.spice"), "X", "Z"]) == 1
    assert "no node Z" in capsys.readouterr().out


def test_aims_are_printed_beside_their_nodes(capsys):
    # X is 1.70 fF: just under an aim of 1.71, just over one of 1.69, and a node without an aim
    assert wiring.main([str(CASES / "wiring_hand.spice"), "X=1.71", "X=1.69", "Y"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["X", "1.70", "fF", "aim", "1.71", "fF,", "within"]
    assert lines[1].split() == ["X", "1.70", "fF", "aim", "1.69", "fF,", "over", "by", "0.01", "fF"]
    assert lines[2].split() == ["Y", "2.50", "fF"]


@pytest.mark.parametrize("text", ["X=", "=2", "X=two", "X=-1", "X=1f"])
def test_garbled_aims_fail(text, capsys):
    assert wiring.main([str(CASES / "wiring_hand.spice"), text]) == 1
    assert "FAIL wiring" in capsys.readouterr().out


def test_couplings_by_hand():
    # X to Y 0.5 fF and X to VSS 1 fF; X's own pieces (0.2 fF) couple nothing; A to B 0.3 fF
    pairs = wiring.couplings(CASES / "wiring_hand.spice")
    assert pairs[frozenset(("X", "Y"))] == pytest.approx(0.5e-15)
    assert pairs[frozenset(("X", "VSS"))] == pytest.approx(1e-15)
    assert pairs[frozenset(("A", "B"))] == pytest.approx(0.3e-15)
    assert frozenset(("X",)) not in pairs


@pytest.mark.parametrize("pair", ["X~Y", "Y~X", "x~y"])
def test_a_coupling_is_the_same_either_way_round(pair, capsys):
    assert wiring.main([str(CASES / "wiring_hand.spice"), pair]) == 0
    assert capsys.readouterr().out.split() == [pair, "0.500", "fF"]


def test_a_pair_that_never_couples_reads_zero(capsys):
    assert wiring.main([str(CASES / "wiring_hand.spice"), "A~VSS"]) == 0
    assert capsys.readouterr().out.split() == ["A~VSS", "0.000", "fF"]


def test_the_largest_couplings_come_first(capsys):
    # X couples 1 fF to VSS and 0.5 fF to Y; Y 2 fF to VSS and 0.5 fF to X: both orders
    assert wiring.main([str(CASES / "wiring_hand.spice"), "X~*", "Y~*"]) == 0
    lines = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert lines == [["X~VSS", "1.000", "fF"], ["X~Y", "0.500", "fF"],
                     ["Y~VSS", "2.000", "fF"], ["Y~X", "0.500", "fF"]]


@pytest.mark.parametrize("pair", ["X~Z", "Z~*", "X~"])
def test_a_pair_with_a_missing_node_fails(pair, capsys):
    assert wiring.main([str(CASES / "wiring_hand.spice"), pair]) == 1
    assert "FAIL wiring" in capsys.readouterr().out
