import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from cumulatecells import tech


class LayoutError(ValueError):
    pass


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    dummy: bool = False

    def spice(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"{self.model} L={_num(self.l)} W={_num(self.w)}")


@dataclass
class Terminal:
    name: str
    layer: str
    box: tuple

    @property
    def center(self):
        x0, y0, x1, y1 = self.box
        return ((x0 + x1) / 2, (y0 + y1) / 2)


def _num(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def _key(value):
    return _num(value).replace(".", "p")


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)
    # the tap of a guard ring drawn round the whole cell, "" where there is none
    guard: str = ""

    def __post_init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(self.name)
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = tech.LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((tech.snap(x0), tech.snap(x1)))
        y0, y1 = sorted((tech.snap(y0), tech.snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {layer} box at ({x0}, {y0})")
        self.top.shapes(self.layer(layer)).insert(kdb.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, name, metal, box):
        x0, y0, x1, y1 = box
        self.top.shapes(self.layer(f"{metal}_pin")).insert(kdb.DBox(x0, y0, x1, y1))
        text = kdb.DText(name, kdb.DTrans((x0 + x1) / 2, (y0 + y1) / 2))
        self.top.shapes(self.layer(f"{metal}_label")).insert(text)
        self.terminals[name] = Terminal(name, metal, box)

    def place(self, child, dx=0.0, dy=0.0, trans=None):
        target = self.layout.create_cell(child.name)
        target.copy_tree(child.top)
        trans = kdb.DTrans(dx, dy) if trans is None else trans
        self.top.insert(kdb.DCellInstArray(target.cell_index(), trans))
        return target

    @property
    def bbox(self):
        box = self.top.dbbox()
        return (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write_gds(self, path):
        path = _target(path, GDS_SUFFIXES)
        # no timestamps, so the same cell writes the same bytes
        options = kdb.SaveLayoutOptions()
        options.set_format_from_filename(str(path))
        options.gds2_write_timestamps = False
        try:
            self.layout.write(str(path), options)
        except RuntimeError as error:
            raise LayoutError(f"cannot write {path}: {error}") from error
        return path

    def write_spice(self, path):
        path = _target(path)
        try:
            path.write_text(f"* {self.name}, written by cumulatecells from its device list\n" + self.netlist())
        except OSError as error:
            raise LayoutError(f"cannot write {path}: {error.strerror}") from error
        return path


# KLayout picks the format by the suffix, so anything else would not be GDS
GDS_SUFFIXES = (".gds", ".gds.gz")


def _target(path, suffixes=None):
    if not isinstance(path, (str, os.PathLike)):
        raise LayoutError(f"a file to write must be a path, not {path!r}")
    path = Path(path)
    if suffixes and not path.name.lower().endswith(suffixes):
        raise LayoutError(f"{path} does not end in {' or '.join(suffixes)}")
    if path.is_dir():
        raise LayoutError(f"{path} is a folder, not a file to write")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except FileExistsError as error:
        raise LayoutError(f"cannot write {path}: {path.parent} is a file, not a folder") from error
    except OSError as error:
        raise LayoutError(f"cannot write {path}: {error.strerror}") from error
    return path
