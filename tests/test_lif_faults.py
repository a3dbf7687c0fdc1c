import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "lif_neuron.toml").read_text())["fault"]
NAMES = [fault["name"] for fault in FAULTS]

# what each copy must draw, read back from the patched package
PROBE = """
import json
from cumulatecells import library
from cumulatecells.blocks.lif_neuron import cells, layout
cell = library.CELLS["lif_neuron"]()
devices = {d.name: [getattr(d, k, None) for k in ("drain", "gate", "source", "w", "l", "top")] for d in cell.devices}
print(json.dumps({"devices": devices, "ports": list(cells.MEMBRANE_PORTS), "nets": sorted(layout.NETS),
                  "terminals": sorted(cell.terminals)}))
"""


def _patched(fault, tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "cumulatecells", tree / "cumulatecells", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", tree / "signoff")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tree), "-i", str(ROOT / fault["patch"])], check=True)
    result = subprocess.run([sys.executable, "-c", PROBE], capture_output=True, text=True, cwd=tree,
                            env=dict(os.environ, PYTHONPATH=str(tree)))
    assert result.returncode == 0, result.stderr[-2000:]
    return json.loads(result.stdout)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean")
    result = subprocess.run([sys.executable, "-c", PROBE], capture_output=True, text=True, cwd=tree,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr[-2000:]
    return json.loads(result.stdout)


def test_the_neuron_has_the_architectures_six_faults():
    assert sorted(NAMES) == sorted(["membrane_halved", "leak_ratio_doubled", "reset_gate_grounded",
                                    "leak_enable_left_on", "open_membrane", "mim_via_spacing"])
    fails = {fault["name"]: fault["fails"] for fault in FAULTS}
    assert fails == {"membrane_halved": "spec:rate_100n", "leak_ratio_doubled": "spec:leak_rate",
                     "reset_gate_grounded": "spec:reset_level", "leak_enable_left_on": "spec:hold_droop",
                     "open_membrane": "lvs:lif_neuron", "mim_via_spacing": "drc:lif_neuron"}


@pytest.mark.parametrize("fault", FAULTS, ids=NAMES)
def test_each_patch_says_that_it_is_a_deliberate_test_bug(fault):
    assert (ROOT / fault["patch"]).read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("fault", FAULTS, ids=NAMES)
def test_each_fault_copy_draws_the_neuron(fault, tmp_path, clean):
    drawn = _patched(fault, tmp_path)
    devices, before = drawn["devices"], clean["devices"]
    name = fault["name"]
    assert drawn["terminals"] == clean["terminals"]
    if name == "membrane_halved":
        assert devices["m_C1"][3:5] == [15.7, 15.7] and before["m_C1"][3:5] == [22.2, 22.2]
    elif name == "leak_ratio_doubled":
        fingers = [key for key in devices if key.startswith("m_MLO")]
        assert sum(devices[key][3] for key in fingers) == 2 * before["m_MLO"][3]
    elif name == "reset_gate_grounded":
        assert devices["m_MRST"][1] == "VSS" and before["m_MRST"][1] == "RST"
        assert "RST" not in drawn["ports"] and "RST" not in drawn["nets"]
    elif name == "leak_enable_left_on":
        assert devices["m_MLSW"][1] == "ILEAK" and devices["m_MLCL"][1] == "VSS"
        assert not {"ENI", "ENIB"} & set(drawn["ports"])
    else:
        # the lvs and drc faults redraw geometry only
        assert devices == before
