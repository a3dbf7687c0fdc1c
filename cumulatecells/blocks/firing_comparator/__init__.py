import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from cumulatecells.blocks.firing_comparator import layout as _layout
from cumulatecells.blocks.firing_comparator import sizes as _sizes
from cumulatecells.blocks.firing_comparator.sizes import SizingError
from cumulatecells.tech import kit_file

PORTS = ("INP", "INN", "EN", "IBIAS", "OUT", "VDD", "VSS")


class FiringComparator:
    name = "firing_comparator"
    ports = PORTS

    def __init__(self, ibias=_sizes.IBIAS_NOMINAL, point=_sizes.DEFAULT_POINT):
        self.point = _sizes.point_named(point)
        self.sizes = _sizes.derive(ibias, self.point)
        self.ibias = float(ibias)

    @property
    def unit_current(self):
        return _sizes.unit_current(self.ibias)

    @property
    def active_current(self):
        return _sizes.active_current(self.ibias, self.point)

    def layout(self, name=None):
        """The block's cell, drawn from the net table and these sizes."""
        return _layout.draw(self.sizes, name or self.name)

    def write_gds(self, path):
        return self.layout().write_gds(path)

    def write_schematic(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(_sizes.write_attributes(_sizes.SCHEMATIC.read_text(), self.sizes))
        shutil.copyfile(_sizes.SCHEMATIC.with_suffix(".sym"), path.with_suffix(".sym"))
        return path

    def netlist(self):
        with tempfile.TemporaryDirectory() as work:
            work = Path(work)
            schematic = self.write_schematic(work / f"{self.name}.sch")
            return run_xschem(schematic, work / "netlist").read_text()


def run_xschem(schematic, out_dir):
    """Netlist one schematic with the kit's xschemrc; returns the netlist's path."""
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rcfile = kit_file("xschem", "xschemrc")
    if not rcfile.is_file():
        raise FileNotFoundError(f"no kit xschemrc at {rcfile}")
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(out_dir.resolve()), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=schematic.parent)
    netlist = out_dir / f"{schematic.stem}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"xschem did not netlist {schematic}: {result.stderr.strip()}")
    # path comments name absolute paths; keep them relative to the schematic so builds compare
    lines = netlist.read_text().splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.startswith(("** sch_path:", "** sym_path:")):
            key, path = line.split(":", 1)
            path = Path(path.strip())
            lines[index] = f"{key}: {os.path.relpath(path, schematic.parent) if path.is_absolute() else path}\n"
    netlist.write_text("".join(lines))
    return netlist


def firing_comparator(ibias=_sizes.IBIAS_NOMINAL, point=_sizes.DEFAULT_POINT):
    return FiringComparator(ibias, point)


__all__ = ["FiringComparator", "PORTS", "SizingError", "firing_comparator", "run_xschem"]
