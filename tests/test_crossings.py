import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_each_crossing_row_repeats_its_locked_row():
    locked = {row["name"]: row for row in _load("firing_comparator.limits.toml")["spec"]}
    locked.update({row["name"]: row for row in _load("firing_comparator.toml").get("spec", [])})
    for row in _load("firing_comparator_crossings.toml")["spec"]:
        same = locked[row["name"]]
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == same.get(key), (row["name"], key)


def test_every_row_that_the_comparators_benches_print_is_judged():
    crossings = _load("firing_comparator_crossings.toml")
    benches = {bench["name"] for bench in crossings["bench"]}
    locked = _load("firing_comparator.limits.toml")["spec"] + _load("firing_comparator.toml").get("spec", [])
    wanted = {row["name"] for row in locked if row["figure"].split(".")[0] in benches and not row.get("samples")}
    assert {row["name"] for row in crossings["spec"]} == wanted


def test_the_crossings_are_those_of_the_study():
    names = [corner["name"] for corner in _load("firing_comparator_crossings.toml")["corner"]]
    assert names == ["typical", "ss_cold_1v62", "ss_cold_1v98", "ff_hot_1v62", "ff_hot_1v98", "sf_cold_1v62",
                     "sf_hot_1v62", "fs_cold_1v62", "fs_hot_1v62", "ff_hot_rc_high", "ss_hot_rc_low",
                     "ss_cold_inn0v8", "ss_cold_inn1v0"]


NEURON_CROSSINGS = ["typical", "ss_cold_1v62", "ss_cold_1v98", "ff_hot_1v62", "ff_hot_1v98", "sf_cold_1v62",
                    "sf_hot_1v62", "fs_cold_1v62", "fs_hot_1v62"]


def test_each_neuron_crossing_row_repeats_its_locked_row():
    locked = {row["name"]: row for row in _load("lif_neuron.limits.toml")["spec"]}
    for row in _load("lif_neuron_crossings.toml")["spec"]:
        same = locked[row["name"]]
        for key in ("figure", "min", "max", "unit", "stretch"):
            assert row.get(key) == same.get(key), (row["name"], key)


def test_every_row_that_the_neurons_benches_print_is_judged():
    crossings = _load("lif_neuron_crossings.toml")
    benches = {bench["name"] for bench in crossings["bench"]}
    assert benches == {bench["name"] for bench in _load("lif_neuron.toml")["bench"]}
    locked = _load("lif_neuron.limits.toml")["spec"]
    wanted = {row["name"] for row in locked if row["figure"].split(".")[0] in benches and not row.get("samples")}
    assert {row["name"] for row in crossings["spec"]} == wanted


def test_the_neurons_benches_are_run_as_in_its_signoff():
    own = {bench["name"]: bench for bench in _load("lif_neuron.toml")["bench"]}
    for bench in _load("lif_neuron_crossings.toml")["bench"]:
        assert bench == own[bench["name"]]


def test_the_neurons_crossings_are_the_supply_crossings_of_the_comparators():
    neuron = _load("lif_neuron_crossings.toml")["corner"]
    assert [corner["name"] for corner in neuron] == NEURON_CROSSINGS
    comparator = {corner["name"]: corner for corner in _load("firing_comparator_crossings.toml")["corner"]}
    for corner in neuron:
        assert corner == comparator[corner["name"]]
