import hashlib
import json

import pytest

from cumulatecells.blocks.firing_comparator import characterise, datasheet as ds
from cumulatecells.blocks.firing_comparator.datasheet import DatasheetError
from test_crossing import RAMP_OUT, ramp_waves, write_raw

SPEC = characterise.specification()
ROWS = ds.bench_rows(SPEC)
CORNERS = [corner["name"] for corner in SPEC["corners"]]
DELAY = {"name": "delay_rise", "max": 10}
HYSTERESIS = {"name": "hysteresis", "min": 5, "max": 40}
HEADER = "row,where,value,unit,netlist\n"


def _values(folder, rows=ROWS, corners=CORNERS, value="1.0", skip=None):
    spec = folder / "ramp_tt_cold" / "spec"
    spec.mkdir(parents=True)
    lines = [f"{row['name']},{corner},{value},{row.get('unit', '')},layout"
             for row in rows for corner in corners if (row["name"], corner) != skip]
    (spec / "values.csv").write_text(HEADER + "\n".join(lines) + "\n")
    return folder


# the values files

def test_every_row_at_every_corner_is_read(tmp_path):
    found = ds.read_values(_values(tmp_path), ROWS, CORNERS)
    assert set(found) == {row["name"] for row in ROWS}
    assert found["delay_rise"]["ss_hot"] == [1.0]


def test_a_row_missing_at_one_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="row wakeup has no value at fs_hot"):
        ds.read_values(_values(tmp_path, skip=("wakeup", "fs_hot")), ROWS, CORNERS)


@pytest.mark.parametrize("value", ["nan", "inf", "failed", ""])
def test_a_value_that_is_no_finite_number_fails(tmp_path, value):
    with pytest.raises(DatasheetError, match="delay_rise"):
        ds.read_values(_values(tmp_path, rows=[ROWS[0]], value=value), [ROWS[0]], CORNERS)


def test_a_garbled_values_file_fails(tmp_path):
    spec = tmp_path / "ramp_tt_cold" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("delay_rise;tt_cold;1.0\n")
    with pytest.raises(DatasheetError, match="columns"):
        ds.read_values(tmp_path, ROWS, CORNERS)


def test_a_run_that_measured_nothing_reads_none_and_fails_its_row(tmp_path):
    _values(tmp_path, skip=("icmr_high", "sf_cold"))
    (tmp_path / "icmr_high_sf_cold.log").write_text("row icmr_high, not measured: 1 of 1 runs gave no value\n")
    found = ds.read_values(tmp_path, ROWS, CORNERS)
    assert found["icmr_high"]["sf_cold"] == [None]
    row = next(row for row in ROWS if row["name"] == "icmr_high")
    shown = ds.summary(found["icmr_high"], row, ["sf_cold"])
    assert shown["typical"] == [None] and shown["least"] == 1.0
    assert ds.margin_text(shown) == "no value at sf_cold, fails"


def test_a_value_at_a_corner_the_run_has_not_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no corner of the run"):
        ds.read_values(_values(tmp_path, corners=CORNERS), ROWS, CORNERS[:2])


def test_no_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run holds"):
        ds.read_values(tmp_path, ROWS, CORNERS)


# margins and picks

def test_margins_by_hand():
    # 10 ns less the slower corner's 8.32 ns; the hysteresis nearer its upper bound, 40 - 25.41
    assert ds.margin([8.32, 6.5], DELAY) == pytest.approx(1.68)
    assert ds.margin([19.75, 25.41], HYSTERESIS) == pytest.approx(14.59)
    assert ds.margin([5.2, 25.0], HYSTERESIS) == pytest.approx(0.2)


def test_a_figure_over_its_limit_has_a_negative_margin_and_fails():
    assert ds.margin([11.0, 6.0], DELAY) == pytest.approx(-1.0)
    found = ds.summary({"tt_cold": [6.0], "tt_hot": [11.0]}, DELAY, ["tt_cold", "tt_hot"])
    assert found["margin"] == pytest.approx(-1.0) and found["worst_corner"] == "tt_hot"


@pytest.mark.parametrize("values", [[3.0, 9.0], [9.0, 3.0]])
def test_least_greatest_and_worst_in_either_order(values):
    found = ds.summary({"tt_cold": values}, DELAY, ["tt_cold"])
    assert (found["least"], found["greatest"], found["typical"]) == (3.0, 9.0, [9.0])
    assert ds.worst(values, {"min": 5}) == 3.0
    assert ds.worst(values, HYSTERESIS) == 3.0


def test_the_worst_corner_of_two_in_either_order():
    for order in (("tt_cold", "ss_hot"), ("ss_hot", "tt_cold")):
        by_corner = {corner: [8.3 if corner == "ss_hot" else 6.5] for corner in order}
        assert ds.summary(by_corner, DELAY, ["tt_cold"])["worst_corner"] == "ss_hot"


# the sign-off report

def _report(root, gds=b"gds"):
    (root / "build").mkdir()
    (root / "build" / "fc.gds").write_bytes(gds)
    report = {"verdict": "PASS", "figures": {"firing_comparator.area_um2": 639.73}, "checks": {},
              "inputs": {"build/fc.gds": hashlib.sha256(b"gds").hexdigest()}}
    (root / "report.json").write_text(json.dumps(report))
    return root / "report.json"


def test_the_report_of_this_build_is_read(tmp_path):
    assert ds.read_report(_report(tmp_path), tmp_path)["verdict"] == "PASS"


def test_a_report_of_another_build_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not the file that the report judged"):
        ds.read_report(_report(tmp_path, gds=b"other"), tmp_path)


@pytest.mark.parametrize("text", ["{", '{"verdict": "PASS"}', ""])
def test_a_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(DatasheetError):
        ds.read_report(tmp_path / "report.json", tmp_path)


# the document and its plots

def _mismatch(count):
    corners = {}
    for corner in characterise.MC_CORNERS:
        corners[corner] = {}
        for figure, base in (("offset_mv", 0.0), ("hyst_mv", 20.0)):
            values = [base + (index % 5) - 2 for index in range(count)]
            corners[corner][figure] = dict(characterise.statistics(values), values=values)
    return {"samples": count, "commit": "abc1234", "command": "make mc", "corners": corners, "misses": []}


def _runs():
    return {kind: {"commit": "abc1234", "command": f"make sim {kind}", "netlist": kind, "corners": CORNERS}
            for kind in ("schematic", "layout")}


def _all_values(value=5.0, late=None):
    values = {}
    for kind in ("schematic", "layout"):
        values[kind] = {row["name"]: {corner: [value] for corner in CORNERS} for row in ROWS}
    values["layout"]["hysteresis"] = {corner: [20.0] for corner in CORNERS}
    if late:
        values["layout"]["delay_fall"]["ss_hot"] = [late]
    return values


def test_the_document_shows_a_failing_row_with_its_negative_margin():
    report = {"verdict": "FAIL", "figures": {"firing_comparator.area_um2": 2600.0}}
    text = ds.document(SPEC, _all_values(late=10.5), _runs(), [_mismatch(40)], report, [("x.png", "a plot")],
                       "abc1234")
    assert text.splitlines()[0].startswith(".. generated by make datasheet")
    assert "-0.5 ns at ss_hot, fails" in text
    assert "15 mV at tt_cold, met" in text
    assert "area (stretch): 2600 um2 from the sign-off run's area_um2 of firing_comparator, at most 2500, margin -100, fails." in text
    for row in ROWS:
        assert f"   * - {row['name']}" in text
    assert text.count("Extracted: commit abc1234, ``make sim layout``.") == 2
    assert "40 samples: commit abc1234, ``make mc``." in text
    assert ".. figure:: images/x.png" in text


def test_the_plots_are_drawn_from_the_runs(tmp_path):
    for corner in ("tt_cold", "tt_hot"):
        folder = tmp_path / "layout" / f"ramp_{corner}" / "spec" / "ramp" / corner
        folder.mkdir(parents=True)
        write_raw(folder / "ramp.raw", ramp_waves(RAMP_OUT))
    made = ds.plots(_all_values(), _runs(), [_mismatch(40), _mismatch(100)], tmp_path, tmp_path / "images")
    assert [name for name, _ in made] == ["fc_hysteresis_loop.png", "fc_delay.png", "fc_supply.png", "fc_mismatch.png"]
    assert all((tmp_path / "images" / name).stat().st_size > 1000 for name, _ in made)
    assert "100 mismatch samples" in made[-1][1]


def test_a_missing_waveform_fails_the_plots(tmp_path):
    with pytest.raises(DatasheetError, match="ramp.raw"):
        ds.plots(_all_values(), _runs(), [_mismatch(40)], tmp_path, tmp_path / "images")


def test_the_typical_column_reads_the_typical_corner():
    assert "typical" in CORNERS
    values = _all_values()
    values["layout"]["delay_rise"]["typical"] = [7.25]
    report = {"verdict": "PASS", "figures": {"firing_comparator.area_um2": 639.73}}
    text = ds.document(SPEC, values, _runs(), [_mismatch(40)], report, [], "abc1234")
    assert "Typical is the value at typical (tt, 27 C, 1.8 V)." in text
    assert "     - 5 / 7.25 / 7.25" in text


def test_the_area_is_read_from_the_report_and_a_missing_one_fails():
    assert "area" not in [row["name"] for row in ROWS]
    with pytest.raises(DatasheetError, match="no firing_comparator.area_um2"):
        ds.document(SPEC, _all_values(), _runs(), [_mismatch(40)], {"verdict": "PASS", "figures": {}}, [], "x")


def test_every_port_is_described():
    assert set(ds.PORT_TABLE) == set(ds.PORTS)
