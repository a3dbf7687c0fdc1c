import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


SUPPLY_CROSSINGS = ["typical", "ss_cold_1v62", "ss_cold_1v98", "ff_hot_1v62", "ff_hot_1v98", "sf_cold_1v62",
                    "sf_hot_1v62", "fs_cold_1v62", "fs_hot_1v62"]


def _merged(name):
    """A configuration with the lists of the files that it includes put before its own."""
    config = _load(name)
    merged = {key: list(value) if isinstance(value, list) else value for key, value in config.items()}
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        for key, value in tomllib.loads((ROOT / path).read_text()).items():
            if isinstance(value, list):
                merged[key] = value + merged.get(key, [])
            else:
                assert key not in merged, (name, path, key)
                merged[key] = value
    return merged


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
    names = [corner["name"] for corner in _merged("firing_comparator_crossings.toml")["corner"]]
    assert names == SUPPLY_CROSSINGS + ["ff_hot_rc_high", "ss_hot_rc_low", "ss_cold_inn0v8", "ss_cold_inn1v0"]


def test_each_neuron_crossing_row_repeats_its_locked_row():
    locked = {row["name"]: row for row in _load("lif_neuron.limits.toml")["spec"]}
    for row in _load("lif_neuron_crossings.toml")["spec"]:
        same = locked[row["name"]]
        for key in ("figure", "min", "max", "unit", "stretch"):
            assert row.get(key) == same.get(key), (row["name"], key)


def test_every_row_that_the_neurons_benches_print_is_judged():
    crossings = _merged("lif_neuron_crossings.toml")
    benches = {bench["name"] for bench in crossings["bench"]}
    locked = _load("lif_neuron.limits.toml")["spec"]
    wanted = {row["name"] for row in locked if row["figure"].split(".")[0] in benches and not row.get("samples")}
    assert {row["name"] for row in crossings["spec"]} == wanted


def test_the_neuron_runs_the_benches_of_its_signoff_at_the_supply_crossings():
    # both configurations take their benches from one file and define none of their own
    for name in ("lif_neuron.toml", "lif_neuron_crossings.toml"):
        assert "signoff/lif_neuron_benches.toml" in _load(name)["include"]
        assert "bench" not in _load(name)
    assert len(_merged("lif_neuron.toml")["bench"]) == 7
    crossings = _merged("lif_neuron_crossings.toml")
    assert [corner["name"] for corner in crossings["corner"]] == SUPPLY_CROSSINGS
    assert "corner" not in _load("lif_neuron_crossings.toml")
