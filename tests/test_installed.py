import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CALLS = """
import sys
from pathlib import Path
import cumulatecells
from cumulatecells import blocks

assert Path(cumulatecells.__file__).resolve().is_relative_to(Path(sys.argv[1]).resolve()), cumulatecells.__file__
block = blocks.firing_comparator(ibias=10e-6)
block.write_schematic("fc/firing_comparator.sch")
Path("fc/firing_comparator.spice").write_text(block.netlist())

from cumulatecells import prims
try:
    prims.guard_ring(prims.mirror("pfet_01v8", w=2.0, l=2.0, ratio=(1, 1), dummies=True), tap="psub")
except prims.LayoutError as error:
    assert "PMOS" in str(error), error
else:
    raise AssertionError("a psub ring around a PMOS mirror was accepted")
try:
    blocks.firing_comparator(ibias="10e-6")
except blocks.SizingError as error:
    assert "not a number" in str(error), error
else:
    raise AssertionError("ibias given as a string was accepted")

refused = [
    (lambda: prims.diff_pair("nfet_01v8", w=1e6, l=1.0, fingers=4), "w = 1000000.0 um is above the maximum"),
    (lambda: prims.mos("nfet_01v8", w=1.0, l=100.005), "l = 100.005 um is above the maximum"),
    (lambda: prims.mos("nfet_01v8", w=1.0, l=1.0, fingers=101), "fingers = 101"),
    (lambda: prims.guard_ring(prims.guard_ring(prims.mos("nfet_01v8", 1.0, 0.15))), "guard ring round it already"),
    (lambda: prims.mos("nfet_01v8", 1.0, 0.15).write_gds("."), "does not end in .gds"),
    (lambda: prims.mos("nfet_01v8", 1.0, 0.15).write_gds("fc"), "does not end in .gds"),
    (lambda: prims.mos("nfet_01v8", 1.0, 0.15).write_gds("/proc/cell.gds"), "cannot write /proc/cell.gds"),
]
for call, words in refused:
    try:
        call()
    except prims.LayoutError as error:
        assert words in str(error), error
    else:
        raise AssertionError(f"accepted, where it should say {words!r}")
"""


def test_installed_copy_writes_its_schematic_and_netlist_and_refuses_bad_calls(tmp_path):
    # build from a copy, because pip builds a local tree in place and would leave build/ behind
    source = tmp_path / "source"
    shutil.copytree(ROOT, source, ignore=shutil.ignore_patterns(
        ".git", "build", "__pycache__", "*.egg-info", ".pytest_cache"))
    target = tmp_path / "site"
    subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                    "--no-deps", "--target", str(target), str(source)],
                   check=True, capture_output=True, text=True)
    shutil.rmtree(source)

    user = tmp_path / "user"
    user.mkdir()
    env = dict(os.environ, PYTHONPATH=str(target), HOME=str(user))
    result = subprocess.run([sys.executable, "-c", CALLS, str(target)], cwd=user, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    assert (user / "fc" / "firing_comparator.sym").is_file()
    netlist = (user / "fc" / "firing_comparator.spice").read_text()
    assert netlist == (ROOT / "netlist" / "firing_comparator.spice").read_text()
