import os
import subprocess
import sys
from pathlib import Path

import pytest

from cumulatecells.library import CELLS

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the pictures need the kit's layer properties")
def test_the_committed_pictures_are_what_make_images_draws(tmp_path):
    build = tmp_path / "build"
    for name, make in CELLS.items():
        make().write_gds(build / f"{name}.gds")
    subprocess.run([sys.executable, str(ROOT / "doc/images/draw.py"), str(build), str(tmp_path / "images"), *CELLS],
                   check=True, capture_output=True)
    for name in CELLS:
        drawn = (tmp_path / "images" / f"{name}.png").read_bytes()
        assert drawn == (ROOT / "doc" / "images" / f"{name}.png").read_bytes(), f"{name}.png differs; run make images"
