import math

import pytest

from cumulatecells.study import trade
from cumulatecells.study.trade import StudyError


def run(corner, sample=0, params=(), **figures):
    return trade.Run(corner, tuple(params), sample, {name: list(values) for name, values in figures.items()})


def delay(corner, rise, fall, vdd=None):
    return run(corner, params=(("vdd", vdd),) if vdd is not None else (), tpd_rise_ns=[rise], tpd_fall_ns=[fall])


# logs and folder names

def test_log_values_failed_and_other_names():
    text = "tpd_rise_ns = 7.5\nfalse_fire_v        =  3.4e-05 at=  3.1e-06\ntpd_fall_ns = failed\ntr = 1e-9\n"
    found = trade.parse_log(text, ("tpd_rise_ns", "tpd_fall_ns", "false_fire_v"))
    assert found == {"tpd_rise_ns": [7.5], "tpd_fall_ns": [None], "false_fire_v": [3.4e-05]}


def test_garbled_log_value_fails():
    with pytest.raises(StudyError, match="neither a number"):
        trade.parse_log("tpd_rise_ns = 7.5ns\n", ("tpd_rise_ns",))


@pytest.mark.parametrize("name, expected", [
    ("tt_cold", ("tt_cold", (), 0)),
    ("tt_hot_sample_12", ("tt_hot", (), 12)),
    ("sf_cold_vdd_1.62", ("sf_cold", (("vdd", 1.62),), 0)),
    ("ss_hot_cwire_2f", ("ss_hot", (("cwire", 2e-15),), 0)),
    ("sf_cold_vdd_1.5_vsource_1.8", ("sf_cold", (("vdd", 1.5), ("vsource", 1.8)), 0)),
])
def test_folder_names(name, expected):
    corner, params, sample = trade.parse_folder(name)
    assert (corner, sample) == (expected[0], expected[2])
    assert [key for key, _ in params] == [key for key, _ in expected[1]]
    assert all(math.isclose(a[1], b[1]) for a, b in zip(params, expected[1]))


@pytest.mark.parametrize("name", ["typical", "tt_cold_vdd_x1", "tt_warm"])
def test_garbled_folder_name_fails(name):
    with pytest.raises(StudyError):
        trade.parse_folder(name)


def write_run(root, bench, folder, text):
    place = root / "spec" / bench / folder
    place.mkdir(parents=True)
    (place / "run.log").write_text(text)


def test_read_runs(tmp_path):
    write_run(tmp_path, "delay", "tt_cold", "tpd_rise_ns = 6\ntpd_fall_ns = 7\n")
    write_run(tmp_path, "delay", "ss_hot_cwire_2f", "tpd_rise_ns = 8\ntpd_fall_ns = failed\n")
    runs = trade.read_runs(tmp_path, "delay", trade.EDGES)
    assert {(r.corner, r.figures["tpd_fall_ns"][0]) for r in runs} == {("tt_cold", 7.0), ("ss_hot", None)}


def test_missing_runs_fail(tmp_path):
    with pytest.raises(StudyError, match="no runs"):
        trade.read_runs(tmp_path, "delay", trade.EDGES)
    (tmp_path / "spec" / "delay" / "tt_cold").mkdir(parents=True)
    with pytest.raises(StudyError, match="no such file"):
        trade.read_runs(tmp_path, "delay", trade.EDGES)


def test_log_short_of_a_figure_fails(tmp_path):
    write_run(tmp_path, "delay", "tt_cold", "tpd_rise_ns = 6\n")
    with pytest.raises(StudyError, match="prints no tpd_fall_ns"):
        trade.read_runs(tmp_path, "delay", trade.EDGES)


# picking the worst, least and greatest

@pytest.mark.parametrize("pairs", [[(7.0, "a"), (9.0, "b")], [(9.0, "b"), (7.0, "a")]])
def test_greatest_in_either_order(pairs):
    assert trade.greatest(pairs) == trade.Worst(9.0, "b")


@pytest.mark.parametrize("pairs", [[(7.0, "a"), (9.0, "b")], [(9.0, "b"), (7.0, "a")]])
def test_least_in_either_order(pairs):
    assert trade.least(pairs) == trade.Worst(7.0, "a")


def test_a_missing_edge_is_the_worst_delay():
    worst = trade.greatest([(9.0, "ss_hot rise"), (None, "sf_cold rise")])
    assert math.isinf(worst.value) and worst.where == "sf_cold rise"


def test_nothing_to_pick_fails():
    with pytest.raises(StudyError):
        trade.greatest([])
    with pytest.raises(StudyError):
        trade.least([(1.0, "a"), (None, "b")])


@pytest.mark.parametrize("rise, fall, edge", [(7.9, 7.7, "rise"), (7.7, 7.9, "fall")])
def test_worst_delay_takes_the_slower_edge(rise, fall, edge):
    runs = [delay("tt_cold", 5.0, 5.5), delay("ss_hot", rise, fall)]
    assert trade.worst_delay(runs) == trade.Worst(7.9, f"ss_hot {edge}")


def test_currents_per_case_and_count():
    runs = [run("ff_hot", iactive_ua=[20.5, 15.7, 15.5, 20.8]), run("tt_cold", iactive_ua=[19.9, 15.8, 15.0, 20.2])]
    found = trade.currents(runs)
    assert found["INP at INN - 50 mV"] == trade.Worst(15.8, "tt_cold")
    assert found["INP at 1.4 V"] == trade.Worst(20.8, "ff_hot")
    with pytest.raises(StudyError, match="3 active currents"):
        trade.currents([run("ff_hot", iactive_ua=[20.5, 15.7, 15.5])])


# mismatch statistics, by hand: offsets 1, -1, 3 have mean 1 and sigma 2 (n - 1), so 1 + 3 * 2 = 7

def test_mismatch_by_hand():
    runs = [run("tt_cold", sample=i + 1, offset_mv=[o], hyst_mv=[h]) for i, (o, h) in enumerate([(1, 20), (-1, 16), (3, 24)])]
    runs.append(run("tt_cold", offset_mv=[50.0], hyst_mv=[99.0]))  # the nominal run is not a sample
    runs.append(run("tt_hot", sample=1, offset_mv=[50.0], hyst_mv=[99.0]))
    m = trade.mismatch(runs, "tt_cold")
    assert m.samples == 3
    assert m.offset_3sigma == pytest.approx(7.0)
    assert (m.vh_mean, m.vh_sigma, m.vh_least, m.vh_greatest) == pytest.approx((20.0, 4.0, 16.0, 24.0))


def test_mismatch_with_a_negative_mean_uses_its_magnitude():
    runs = [run("tt_hot", sample=i + 1, offset_mv=[o], hyst_mv=[20.0]) for i, o in enumerate([-1, 1, -3])]
    assert trade.mismatch(runs, "tt_hot").offset_3sigma == pytest.approx(7.0)


def test_mismatch_without_samples_fails():
    with pytest.raises(StudyError, match="no sigma"):
        trade.mismatch([run("tt_cold", sample=1, offset_mv=[1.0], hyst_mv=[20.0])], "tt_cold")


# lowest switching supply

def sweep(failing):
    """Two corners at 1.66 V down to 1.56 V; failing maps a vdd to the corners that miss."""
    corners = ["tt_cold", "sf_cold"]
    runs = []
    for vdd in (1.66, 1.64, 1.62, 1.6, 1.58, 1.56):
        for corner in corners:
            bad = corner in failing.get(vdd, ())
            runs.append(delay(corner, None if bad else 8.0, 7.0, vdd))
    return runs


def test_lowest_switching_supply_stops_at_the_first_miss():
    lowest, below = trade.lowest_switching_supply(sweep({1.6: ["sf_cold"], 1.56: ["tt_cold"]}))
    assert lowest == 1.62 and below == (1.6, ("sf_cold",))


def test_lowest_switching_supply_in_either_order():
    runs = sweep({1.58: ["tt_cold"]})
    assert trade.lowest_switching_supply(runs) == trade.lowest_switching_supply(runs[::-1]) == (1.6, (1.58, ("tt_cold",)))


def test_whole_sweep_switching():
    assert trade.lowest_switching_supply(sweep({})) == (1.56, ())


def test_top_step_failing_gives_none():
    assert trade.lowest_switching_supply(sweep({1.66: ["sf_cold"]})) == (None, (1.66, ("sf_cold",)))


@pytest.mark.parametrize("rise, ok", [(100.0, True), (100.01, False)])
def test_switching_window_just_past_the_limit(rise, ok):
    assert trade.switches(delay("ss_cold", rise, 40.0)) is ok


def test_sweep_missing_a_corner_fails():
    runs = [r for r in sweep({}) if not (r.corner == "sf_cold" and r.param("vdd") == 1.6)]
    with pytest.raises(StudyError, match="lacks corners"):
        trade.lowest_switching_supply(runs)


def test_row_lines():
    text = "delay tt_cold: tr=1\nrow delay_rise, met on the schematic: 7 ns\nNot a sign-off.\n"
    assert trade.row_lines(text) == ["row delay_rise, met on the schematic: 7 ns"]
    with pytest.raises(StudyError, match="no row lines"):
        trade.row_lines("delay tt_cold: tr=1\n")


def test_unknown_point_is_refused(capsys):
    assert trade.main(["summary", "u9"]) == 1
    assert "no sizing point 'u9'" in capsys.readouterr().err


def test_supply_step_missing_from_the_sweep_fails():
    runs = sweep({})
    assert [run.corner for run in trade.at_supply(runs, 1.62)] == ["tt_cold", "sf_cold"]
    with pytest.raises(StudyError, match="no delay run at 1.7 V"):
        trade.at_supply(runs, 1.7)
