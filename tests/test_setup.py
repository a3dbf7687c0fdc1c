import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _make(tmp_path, target, pythonpath):
    # a python that runs everything but pip, whose install calls it only writes down
    calls = tmp_path / "pip_calls"
    python = tmp_path / "python"
    python.write_text(f'#!/bin/sh\nif [ "$1" = "-m" ] && [ "$2" = "pip" ]; then echo "$@" >> "{calls}"; exit 0; fi\n'
                      f'exec "{sys.executable}" "$@"\n')
    python.chmod(0o755)
    env = dict(os.environ, PYTHONPATH=str(pythonpath))
    result = subprocess.run(["make", "-s", "-C", str(ROOT), target, f"PYTHON={python}"], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return calls.read_text() if calls.exists() else ""


def _other_tree(tmp_path):
    package = tmp_path / "other" / "cumulatecells"
    package.mkdir(parents=True)
    (package / "__init__.py").write_text("")
    return package.parent


def test_setup_installs_this_tree_where_python_imports_another(tmp_path):
    calls = _make(tmp_path, "setup", _other_tree(tmp_path))
    assert "install" in calls and f"{ROOT}[test]" in calls


def test_setup_leaves_this_tree_installed(tmp_path):
    assert _make(tmp_path, "setup", ROOT) == ""


def test_builds_in_a_copy_leave_the_installed_package_alone(tmp_path):
    assert _make(tmp_path, "deps", _other_tree(tmp_path)) == ""


def test_make_help_names_every_target():
    import re
    phony = re.search(r"^\.PHONY: (.*)$", (ROOT / "Makefile").read_text(), re.M)[1].split()
    shown = subprocess.run(["make", "-s", "-C", str(ROOT), "help"], capture_output=True, text=True, check=True).stdout
    missing = [name for name in phony if name not in ("all", "deps", "help") and f"make {name}" not in shown]
    assert missing == []
