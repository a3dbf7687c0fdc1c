import tomllib

import pytest

from cumulatecells.study import cross_widths


def test_widths_run_from_the_least_to_the_most_in_steps():
    assert cross_widths.widths(0.42, 0.44, 0.005) == [0.42, 0.425, 0.43, 0.435, 0.44]


def test_each_width_gets_a_cell_and_the_configuration_lists_them(tmp_path):
    config = cross_widths.build(tmp_path, [0.42, 1.175])
    parsed = tomllib.loads(config.read_text())
    assert parsed["library"]["cells"] == ["cw_0p420", "cw_1p175"]
    assert {corner["name"] for corner in parsed["corner"]} == {"tt", "ss_hot", "ff_cold"}
    spice = (tmp_path / "cw_1p175.spice").read_text()
    assert spice.count("W=1.175") == 2 and (tmp_path / "cw_1p175.gds").is_file()


@pytest.mark.parametrize("argv", [["--step", "0"], ["--least", "1.0", "--most", "0.5"]])
def test_an_empty_range_is_refused(tmp_path, argv):
    with pytest.raises(SystemExit) as stop:
        cross_widths.main(["--out", str(tmp_path)] + argv)
    assert stop.value.code == 2
    assert not list(tmp_path.iterdir())
