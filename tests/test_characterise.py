import math

import pytest

from cumulatecells.blocks.firing_comparator import characterise as ch
from cumulatecells.blocks.firing_comparator.characterise import CharacteriseError


# make sim's corners

def test_processes_keep_their_order_once():
    assert ch.processes("ss tt,ss  ff") == ["ss", "tt", "ff"]


@pytest.mark.parametrize("text", ["xx", "tt xx", "TT", "", "  "])
def test_a_process_outside_the_five_is_refused(text):
    with pytest.raises(CharacteriseError, match="CORNERS"):
        ch.processes(text)


def test_each_process_takes_both_temperatures_of_the_specification_and_tt_the_typical_corner():
    spec = ch.specification()
    assert ch.corners_of(["sf", "tt"], spec) == ["sf_cold", "sf_hot", "tt_cold", "tt_hot", "typical"]
    assert len(ch.corners_of(list(ch.PROCESSES), spec)) == 11


def test_every_bench_that_a_row_reads_is_run():
    assert ch.specification()["benches"] == ["delay", "ramp", "supply", "wakeup", "icmr_low", "icmr_high", "step"]


@pytest.mark.parametrize("text", ["0", "-3", "4.5", "abc", "", "1e3", None])
def test_n_must_be_a_positive_whole_number(text):
    with pytest.raises(CharacteriseError, match="positive whole number"):
        ch.sample_count(text)


@pytest.mark.parametrize("text, count", [("1", 1), ("40", 40), (" 500 ", 500)])
def test_n_is_read(text, count):
    assert ch.sample_count(text) == count


def test_a_bad_corner_or_n_stops_before_any_run(capsys):
    assert ch.main(["check", "--corners", "tt xx"]) == 2
    assert ch.main(["check", "--samples", "0"]) == 2
    assert "positive whole number" in capsys.readouterr().err
    assert ch.main(["sim", "--corners", "xx", "--out", "/proc/nokit"]) == 2


# statistics

def test_statistics_by_hand():
    # 1, 2, 3, 6: mean 3, squares about the mean 4 + 1 + 0 + 9 = 14 over 3
    found = ch.statistics([1.0, 6.0, 2.0, 3.0])
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(math.sqrt(14 / 3))
    assert found["mean_3sigma"] == pytest.approx(3 + 3 * math.sqrt(14 / 3))
    assert (found["least"], found["greatest"]) == (1.0, 6.0)


def test_least_and_greatest_in_either_order():
    assert ch.statistics([-2.0, 5.0])["least"] == ch.statistics([5.0, -2.0])["least"] == -2.0
    assert ch.statistics([-2.0, 5.0])["greatest"] == ch.statistics([5.0, -2.0])["greatest"] == 5.0


def test_a_negative_mean_counts_by_its_size():
    assert ch.statistics([-4.0, -2.0])["mean_3sigma"] == pytest.approx(3 + 3 * math.sqrt(2))


@pytest.mark.parametrize("freedom, low, high", [(1, 0.000982, 5.024), (9, 2.700, 19.023), (39, 23.654, 58.120),
                                                 (99, 73.361, 128.422), (499, 438.998, 562.789)])
def test_chi_square_points_against_the_table(freedom, low, high):
    assert ch.chi2_quantile(0.025, freedom) == pytest.approx(low, rel=1e-3)
    assert ch.chi2_quantile(0.975, freedom) == pytest.approx(high, rel=1e-3)


def test_the_incomplete_gamma_by_hand():
    # with a = 1 it is 1 - exp(-x), on both sides of a + 1
    for x in (0.5, 1.9, 2.1, 30.0):
        assert ch._gamma_p(1.0, x) == pytest.approx(1 - math.exp(-x), rel=1e-12)


def test_the_interval_of_a_40_sample_sigma():
    # the known -18% and +28% of a sigma from 40 samples
    values = [float(index % 7) for index in range(40)]
    found = ch.statistics(values)
    low, high = found["sigma_95"]
    assert low / found["sigma"] == pytest.approx(0.819, abs=0.002)
    assert high / found["sigma"] == pytest.approx(1.284, abs=0.002)


def test_one_sample_has_no_sigma():
    found = ch.statistics([2.5])
    assert found["sigma"] is None and found["sigma_95"] is None


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_no_figure_or_one_not_finite_fails(values):
    with pytest.raises(CharacteriseError):
        ch.statistics(values)


# rows held by each sample

ROWS = [{"name": "hysteresis_mismatch", "figure": "ramp.hyst_mv", "min": 5, "max": 40, "samples": 40},
        {"name": "crossing_trip_up_mismatch", "figure": "ramp.xf_trip_up_diff_mv", "min": -0.2, "max": 0.2,
         "samples": 40}]


def _sample(hyst=20.0, up=0.0):
    return {"offset_mv": 0.0, "hyst_mv": hyst, "xf_trip_up_diff_mv": up, "xf_trip_dn_diff_mv": 0.0}


def test_the_rows_each_sample_holds_are_the_ramp_rows_without_a_statistic():
    names = [row["name"] for row in ch.sample_rows(ch.specification())]
    assert names == ["hysteresis_mismatch", "crossing_trip_up_mismatch", "crossing_trip_down_mismatch"]


@pytest.mark.parametrize("sample, row", [
    (_sample(hyst=40.001), "hysteresis_mismatch"),
    (_sample(hyst=4.999), "hysteresis_mismatch"),
    (_sample(up=0.2001), "crossing_trip_up_mismatch"),
    (_sample(up=-0.2001), "crossing_trip_up_mismatch"),
    (_sample(up=None), "crossing_trip_up_mismatch"),
])
def test_a_sample_just_past_a_row_is_listed(sample, row):
    found = ch.misses({"tt_cold": [_sample(), sample]}, ROWS)
    assert [(miss["sample"], miss["row"]) for miss in found] == [(2, row)]


def test_samples_just_inside_the_rows_miss_none():
    assert ch.misses({"tt_hot": [_sample(hyst=40.0, up=0.2), _sample(hyst=5.0, up=-0.2)]}, ROWS) == []


def test_a_row_whose_figure_no_log_prints_fails():
    with pytest.raises(CharacteriseError, match="which no sample log prints"):
        ch.misses({"tt_cold": [{"hyst_mv": 20.0}]}, ROWS)


# the logs and signoff's own row

def _run(folder, offset="1.5e-01", hyst="2.0e+01", post="xf_trip_up_diff_mv = 1e-06\nxf_trip_dn_diff_mv = -2e-06\n"):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"offset_mv           =  {offset}\nhyst_mv             =  {hyst}\n")
    (folder / "post.log").write_text(post)


def test_samples_are_read_from_each_run_folder(tmp_path):
    for corner in ch.MC_CORNERS:
        for index in (1, 2):
            _run(tmp_path / f"{corner}_sample_{index}", offset=f"{index}.0")
    found = ch.read_samples(tmp_path, 2)
    assert [run["offset_mv"] for run in found["tt_hot"]] == [1.0, 2.0]
    assert found["tt_cold"][0]["xf_trip_dn_diff_mv"] == -2e-06


@pytest.mark.parametrize("broken", ["missing", "garbled", "twice", "post"])
def test_a_missing_or_garbled_sample_fails(tmp_path, broken):
    for corner in ch.MC_CORNERS:
        _run(tmp_path / f"{corner}_sample_1")
    run = tmp_path / "tt_hot_sample_1"
    if broken == "missing":
        (run / "run.log").unlink()
    elif broken == "garbled":
        (run / "run.log").write_text("offset_mv = 1.2.3\nhyst_mv = 20\n")
    elif broken == "twice":
        (run / "run.log").write_text("offset_mv = 1\noffset_mv = 2\nhyst_mv = 20\n")
    else:
        (run / "post.log").write_text("xf_trip_up_diff_mv = 1e-6\nsomething else\n")
    with pytest.raises(CharacteriseError):
        ch.read_samples(tmp_path, 1)


def test_signoff_offset_row_is_read_and_a_missing_one_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\n'
                      'offset,"tt_cold, 3sigma of 2 samples",1.79,mV,layout\n'
                      'offset,"tt_cold, 3sigma of 2 samples",-0.59,mV,layout\n')
    assert ch.signoff_offset(values, "tt_cold", 2) == [-0.59, 1.79]
    with pytest.raises(CharacteriseError, match="0 offset values"):
        ch.signoff_offset(values, "tt_hot", 2)


def test_the_report_lists_each_miss():
    report = {"samples": 2, "commit": "abc1234", "corners": {"tt_cold": {
        "offset_mv": dict(ch.statistics([1.0, 2.0])), "hyst_mv": dict(ch.statistics([20.0, 41.0]))}},
        "misses": [{"corner": "tt_cold", "sample": 2, "row": "hysteresis_mismatch", "figure": "hyst_mv",
                    "value": 41.0, "min": 5, "max": 40}]}
    lines = ch.report_lines(report)
    assert "abs(mean) + 3 sigma 3.621 mV" in lines[2]
    assert lines[-1] == "  tt_cold sample 2: hysteresis_mismatch hyst_mv = 41.000 (5.000 to 40.000)"


# make sim's runs, with a stand-in for signoff that writes what signoff writes

FAKE = """#!/bin/sh
bench=$3; corner=$5; shift 5
while [ "$1" != "--out" ]; do shift; done
mkdir -p "$2/spec"
echo "row,where,value,unit,netlist" > "$2/spec/values.csv"
echo "$bench $corner: x=1"
case "$bench.$corner" in
  delay.tt_hot) echo "row delay_rise, missed: 11 ns (at most 10) at tt_hot"; exit 1;;
  ramp.tt_cold) echo "error: ngspice failed"; exit 2;;
esac
"""


def test_a_missed_row_is_a_figure_and_a_failed_run_fails(tmp_path, monkeypatch, capsys):
    tool = tmp_path / "bin" / "signoff"
    tool.parent.mkdir()
    tool.write_text(FAKE)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{__import__('os').environ['PATH']}")
    assert ch.sim(["tt"], False, 2, tmp_path / "sim", "test") is False
    printed = capsys.readouterr().out
    assert "delay tt_hot: x=1 (a binding row missed)" in printed
    assert "ramp tt_cold: failed" in printed
    assert printed.count(" done, ") == 3 * len(ch.specification()["benches"])
    assert "20 of 21 runs" in printed
