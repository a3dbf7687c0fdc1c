import shutil
import subprocess

import numpy as np
import pytest

from cumulatecells.blocks.firing_comparator import model
from cumulatecells.blocks.firing_comparator.model import ModelError

RISE_AT = 0.09 / 1250          # the ramp from INN - 80 mV reaches INN + 10 mV
STEP_AT = 140e-6               # INP steps to INN - 50 mV
FALL_DELAY = 7e-9
# INP falls 130 mV in 10 ps and crosses INN 80 mV into it
STEP_CROSS = 1e-11 * 0.08 / 0.13


def _waves(rise_at=RISE_AT, fall_at=STEP_AT + STEP_CROSS + FALL_DELAY):
    # INP ramps from INN - 80 mV to INN + 80 mV in 128 us, holds, and steps down at 140 us; OUT
    # crosses 0.9 V rising at rise_at and falling at fall_at
    marks = [0, 128e-6, STEP_AT, STEP_AT + 1e-11, 150e-6, rise_at - 5e-10, rise_at + 5e-10, fall_at - 5e-10,
             fall_at + 5e-10]
    time = np.union1d(np.linspace(0, 150e-6, 15001), marks)
    inp = np.interp(time, [0, 128e-6, STEP_AT, STEP_AT + 1e-11, 150e-6], [0.82, 0.98, 0.98, 0.85, 0.85])
    out = np.interp(time, [0, rise_at - 5e-10, rise_at + 5e-10, fall_at - 5e-10, fall_at + 5e-10, 150e-6],
                    [0, 0, 1.8, 1.8, 0, 0])
    return {"time": time, "inp": inp, "inn": np.full_like(time, 0.9), "en": np.full_like(time, 1.8),
            "out": out, "vdd": np.full_like(time, 1.8)}


def _model(trip_shift_mv=0.0, delay=FALL_DELAY):
    return [(RISE_AT + trip_shift_mv * 1e-3 / 1250, "rise"), (STEP_AT + STEP_CROSS + delay, "fall")]


def test_the_same_edges_agree():
    lines, failures = model.compare(_waves(), _model())
    assert failures == []
    assert "trip point 10.000 mV, model 10.000 mV" in lines[0]
    assert "delay 7.000 ns, model 7.000 ns" in lines[1]


@pytest.mark.parametrize("shift", [1.01, -1.01])
def test_a_trip_point_just_past_1_mv_fails(shift):
    _, failures = model.compare(_waves(), _model(trip_shift_mv=shift))
    assert len(failures) == 1 and "past 1 mV" in failures[0]


@pytest.mark.parametrize("shift", [0.99, -0.99])
def test_a_trip_point_just_inside_1_mv_passes(shift):
    assert model.compare(_waves(), _model(trip_shift_mv=shift))[1] == []


@pytest.mark.parametrize("share, fails", [(1.101, True), (0.899, True), (1.099, False), (0.901, False)])
def test_a_delay_just_past_10_percent_fails(share, fails):
    delay = FALL_DELAY * share
    _, failures = model.compare(_waves(), _model(delay=delay))
    assert bool(failures) == fails
    if fails:
        assert "past 10%" in failures[0]


def test_a_missing_edge_fails():
    _, failures = model.compare(_waves(), _model()[:1])
    assert failures and failures[0].startswith("edges differ")


def test_an_edge_of_the_other_sense_fails():
    _, failures = model.compare(_waves(), [(RISE_AT, "fall"), (STEP_AT + FALL_DELAY, "rise")])
    assert failures and failures[0].startswith("edges differ")


def test_a_model_edge_on_the_hold_follows_the_wrong_change():
    # the model rises while the input holds, long after the ramp
    _, failures = model.compare(_waves(), [(135e-6, "rise"), (STEP_AT + FALL_DELAY, "fall")])
    assert failures and "follows" in failures[0]


def test_the_events_are_the_step_and_the_enable_edges_only():
    assert [kind for _, kind in model.events(_waves())] == ["step"]


def test_the_stimulus_has_a_line_for_each_point():
    waves = _waves()
    text = model.stimulus(waves)
    assert len(text.splitlines()) == len(waves["time"])
    assert text.splitlines()[0] == "0.000000 0.820000000 0.900000000 1.800000"


def test_edges_leave_out_the_first_level(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("0.0000 x\n0.0000 0\n72000.0000 1\n140007.0000 0\n")
    assert model.read_edges(path) == [(pytest.approx(72e-6), "rise"), (pytest.approx(140.007e-6), "fall")]


@pytest.mark.parametrize("text", ["0.0 0\n10.0 1 2\n", "0.0 0\nten 1\n", "0.0 0\n10.0\n", "0.0 0\n5.0 x\n",
                                  "0.0 0\n5.0 2\n"])
def test_garbled_edges_fail(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.read_edges(path)


def test_missing_edges_or_waves_fail(tmp_path):
    with pytest.raises(ModelError):
        model.read_edges(tmp_path / "none.txt")
    with pytest.raises(ModelError):
        model.read_waves(tmp_path / "none.raw")


@pytest.mark.skipif(not shutil.which("iverilog"), reason="iverilog is not on PATH")
def test_the_model_runs_on_a_stimulus_file(tmp_path):
    # a 50 mV step up at 100 ns and EN low from 300 ns: OUT rises one rise delay after the step
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("0 0.85 0.9 1.8\n100 0.95 0.9 1.8\n300 0.95 0.9 0\n")
    bench = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(bench)] + [str(model.ROOT / source) for source in model.SOURCES],
                   check=True)
    subprocess.run(["vvp", "-n", str(bench), f"+stimulus={stimulus}", f"+edges={tmp_path / 'edges.txt'}"], check=True,
                   capture_output=True)
    edges = model.read_edges(tmp_path / "edges.txt")
    assert edges == [(pytest.approx(106.495e-9), "rise"), (pytest.approx(300.56e-9), "fall")]
