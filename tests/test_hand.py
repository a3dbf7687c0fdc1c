from pathlib import Path

import pytest

from cumulatecells.blocks.lif_neuron import hand

CASES = Path(__file__).parent / "cases" / "lif_neuron"

# tt_hot, VDD 1.8 V. the membrane is the extracted cell's (python -m cumulatecells.blocks.lif_neuron.hand
# on signoff extract's netlist at commit 7e7c379); the upper trip point and the rising delay are the
# comparator's ramp and delay benches on its schematic; t_spike, the reset level, the rates, the
# energy and the static current are the neuron's benches on its schematic at commit 8510396
# (doc/lif_neuron.rst): t_spike the mean of rate100's two spikes, the reset level the mean of the rate
# bench's six
MEMBRANE = 1061.619e-15
VTRIP = 0.9128
TPD = 6.05e-9
VRESET = 0.58e-3
SPIKE = 42.14e-9
RATE_100N = 105.9897e3
RATE_LEAK50 = 53.86846e3
ENERGY = 364.8891e-12
# supply row at tt_hot, less the 50 nA that it sinks into ILEAK
STATIC = 21.3546e-6 - 50e-9
# the extracted cell carries 61 fF of wiring on VMEM that the schematic's run has not, and the run
# carries the comparator's input and the drains on VMEM that the formula leaves out: the hand rate
# reads 3% (100 nA) and 4% (100 nA less a 50 nA leak) under the run's
TOLERANCE = 0.07


def test_the_extracted_membrane_by_hand():
    # 10 um by 10 um: 206.582 fF by the kit's model, plus 2 fF to ENIB and 3.5 fF to VSS; the 9 fF
    # between two pieces of VMEM is no load, and the capacitor on ENI is not on VMEM
    farads = hand.membrane_capacitance((CASES / "membrane_extracted.spice").read_text())
    assert farads == pytest.approx(206.582e-15 + 5.5e-15, rel=1e-5)


@pytest.mark.parametrize("text, words", [
    ("Cw0 VMEM VSS 1e-15\n", "0 cap_mim_m3_1"),
    ("X1 VMEM VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nX2 VMEM__a VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n", "2 cap_mim"),
    ("X1 VMEM VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nCw0 VMEM VSS 1e-15x\n", "cannot read"),
    ("X1 VMEM VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nCw0 VMEM VSS\n", "two nodes and a value"),
    ("X1 VMEM VSS sky130_fd_pr__cap_mim_m3_1 w=10\n", "no w and l"),
])
def test_a_netlist_that_gives_no_membrane_is_refused(text, words):
    with pytest.raises(hand.HandError, match=words):
        hand.membrane_capacitance(text)


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert hand.main([str(tmp_path / "none.spice")]) == 1
    assert "FAIL hand" in capsys.readouterr().err


def rate(capacitance=MEMBRANE, iin=100e-9, ileak=0.0):
    return 1 / hand.period(capacitance, VTRIP, VRESET, iin, ileak, SPIKE, TPD)


def test_the_rate_by_hand_at_tt_hot():
    assert rate() == pytest.approx(RATE_100N, rel=TOLERANCE)
    assert rate(ileak=50e-9) == pytest.approx(RATE_LEAK50, rel=TOLERANCE)


@pytest.mark.parametrize("change", [{"capacitance": 2 * MEMBRANE}, {"capacitance": MEMBRANE / 2},
                                    {"iin": 200e-9}, {"iin": 50e-9}])
def test_a_factor_of_two_misses_the_run(change):
    assert rate(**change) != pytest.approx(RATE_100N, rel=TOLERANCE)


def test_swapped_input_and_leak_currents_charge_no_membrane():
    with pytest.raises(hand.HandError, match="charges no membrane"):
        rate(iin=50e-9, ileak=100e-9)
    with pytest.raises(hand.HandError, match="charges no membrane"):
        rate(iin=0.0, ileak=100e-9)


def test_a_trip_point_under_the_reset_level_is_refused():
    with pytest.raises(hand.HandError, match="not above the reset level"):
        hand.period(MEMBRANE, 0.0, VRESET, 100e-9, 0.0, SPIKE, TPD)


def test_the_energy_by_hand_at_tt_hot():
    # the membrane's 1.74 pJ is 0.5% of the whole, so this holds the static current and the period; the
    # rate above holds the capacitance
    joules = hand.energy(MEMBRANE, VTRIP, VRESET, 1.8, STATIC, 1 / RATE_100N)
    assert joules == pytest.approx(ENERGY, rel=0.02)
    assert hand.energy(MEMBRANE, VTRIP, VRESET, 1.8, 2 * STATIC, 1 / RATE_100N) != pytest.approx(ENERGY, rel=0.02)
    assert hand.energy(MEMBRANE, VTRIP, VRESET, 1.8, STATIC, 2 / RATE_100N) != pytest.approx(ENERGY, rel=0.02)


# the neuron after extraction at tt_hot (signoff run signoff/lif_neuron.toml at commit 8510396): VMEM
# carries 70.1 fF of wiring beside the 1000.3 fF capacitor (python -m cumulatecells.blocks.lif_neuron.hand
# on the extracted neuron), both spikes of rate100 are 61.8 ns wide, and the rates are rate100's and
# leak50's. The formula leaves out the comparator's input and the drains on VMEM, which the run has,
# so the hand rate reads 3% (100 nA) and 1.5% (100 nA less a 50 nA leak) over the run's
EXTRACTED = {"capacitance": 1070.414e-15, "spike": 61.79e-9, "rate": 98.59006e3, "leak": 50.22674e3}


def test_the_rate_by_hand_beside_the_extracted_neuron():
    c, spike = EXTRACTED["capacitance"], EXTRACTED["spike"]
    plain = 1 / hand.period(c, VTRIP, 0.0, 100e-9, 0.0, spike, TPD)
    leaky = 1 / hand.period(c, VTRIP, 0.0, 100e-9, 50e-9, spike, TPD)
    assert plain == pytest.approx(EXTRACTED["rate"], rel=TOLERANCE) and plain > EXTRACTED["rate"]
    assert leaky == pytest.approx(EXTRACTED["leak"], rel=TOLERANCE) and leaky > EXTRACTED["leak"]
    # half the membrane, or the leak's 50 nA taken as the input, is far off
    assert 1 / hand.period(c / 2, VTRIP, 0.0, 100e-9, 0.0, spike, TPD) != pytest.approx(EXTRACTED["rate"], rel=TOLERANCE)
    assert 1 / hand.period(c, VTRIP, 0.0, 50e-9, 0.0, spike, TPD) != pytest.approx(EXTRACTED["rate"], rel=TOLERANCE)
