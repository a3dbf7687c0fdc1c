import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("neuron_rows", ROOT / "doc" / "neuron_rows.py")
neuron_rows = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(neuron_rows)


@pytest.mark.parametrize("values", [[88.5, 110.8], [110.8, 88.5]])
def test_the_worst_of_a_band_is_the_least_margin_in_either_order(values):
    # 88.5 kHz is 8.5 kHz inside 80, 110.8 kHz is 29.2 kHz inside 140
    assert neuron_rows.worst({"min": 80, "max": 140}, values) == 88.5


@pytest.mark.parametrize("values", [[5.2, 0.07], [0.07, 5.2]])
def test_the_worst_under_a_ceiling_is_the_greatest(values):
    assert neuron_rows.worst({"max": 60}, values) == 5.2


@pytest.mark.parametrize("values", [[9.3, 9.5], [9.5, 9.3]])
def test_the_worst_over_a_floor_is_the_least(values):
    assert neuron_rows.worst({"min": 9}, values) == 9.3


def _folder(tmp_path, name, lines):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return folder


def test_a_run_without_values_or_without_a_row_stops_the_script(tmp_path):
    rows = [{"name": "rate_100n"}, {"name": "leak_rate"}]
    with pytest.raises(SystemExit, match="no such file"):
        neuron_rows.read(tmp_path / "none", rows)
    folder = _folder(tmp_path, "some", ["rate_100n,tt_cold,98.9,kHz,layout"])
    with pytest.raises(SystemExit, match="no figure of leak_rate"):
        neuron_rows.read(folder, rows)


def test_every_figure_of_a_row_is_kept_at_its_corner(tmp_path):
    folder = _folder(tmp_path, "both", ["spike_width,tt_cold,71.7,ns,layout", "spike_width,tt_cold,71.8,ns,layout",
                                        "spike_width,tt_hot,62.8,ns,layout"])
    table = neuron_rows.read(folder, [{"name": "spike_width"}])
    assert table["spike_width"] == {"tt_cold": [71.7, 71.8], "tt_hot": [62.8]}
