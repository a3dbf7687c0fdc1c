import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from cumulatecells import tech


class CheckError(Exception):
    pass


@dataclass
class Report:
    cell: str
    failures: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def _layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if layout.cells() == 0:
        raise CheckError(f"{path}: the layout holds no cell")
    return layout


def top_cell(layout, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"no cell {name} in the layout")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"the layout has {len(tops)} top cells; name one with --cell")
    return tops[0]


def _pairs(layout, top, prefix):
    found = []
    if top.name.startswith(prefix):
        found.append((top, kdb.ICplxTrans()))
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = layout.cell(iterator.inst_cell().cell_index())
        if child.name.startswith(prefix):
            found.append((child, iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return found


def _region(layout, cell, name, trans=None):
    region = kdb.Region(kdb.RecursiveShapeIterator(layout, cell, _layer(layout, name)))
    region.merged_semantics = True
    return region.transformed(trans) if trans is not None else region


def _point_inside(polygon):
    box = polygon.bbox()
    center = box.center()
    if polygon.inside(center):
        return center
    for fraction in (0.25, 0.75, 0.1, 0.9):
        point = kdb.Point(box.left + int(box.width() * fraction), center.y)
        if polygon.inside(point):
            return point
    raise CheckError(f"no point found inside the shape at {box}")


def _ring(report, tap, psdm, pair_box):
    # the innermost tap shape around the pair is its own ring, so an outer ring cannot stand in for it
    if tap.is_empty():
        report.failures.append("no guard ring found: the layout has no tap")
        return
    around = [polygon for polygon in tap.merged().each() if pair_box.inside(polygon.bbox())]
    if not around:
        report.failures.append("no guard ring found: no tap reaches round the pair")
        return
    ring = min(around, key=lambda polygon: polygon.bbox().area())
    target = kdb.Region(pair_box)
    closed = any((target - kdb.Region(kdb.Polygon(list(ring.each_point_hole(index))))).is_empty()
                 for index in range(ring.holes()))
    if not closed:
        report.failures.append("the guard ring around the pair is not closed")
    elif not (kdb.Region(ring) - psdm).is_empty():
        report.failures.append("the ring around the pair is not p+ tap all round")
    else:
        report.notes.append("closed p+ ring around the pair")


class _Nets:
    def __init__(self, layout, top):
        flat = kdb.Layout()
        flat.dbu = layout.dbu
        flat_top = flat.create_cell(top.name)
        flat_top.copy_tree(top)
        flat.flatten(flat_top.cell_index(), -1, True)
        self.dbu = flat.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, flat_top, []))
        make = lambda name: l2n.make_layer(_layer(flat, name), name)
        diff, poly = make("diff"), make("poly")
        self.sd = diff - poly
        l2n.register(self.sd, "sd")
        self.poly = poly
        tap, licon, li, mcon = make("tap"), make("licon"), make("li"), make("mcon")
        met1, via, met2 = make("met1"), make("via"), make("met2")
        labels = {name: l2n.make_text_layer(_layer(flat, name), name) for name in ("li_label", "met1_label", "met2_label")}
        for layer in (self.sd, poly, tap, licon, li, mcon, met1, via, met2):
            l2n.connect(layer)
        for lower, upper in ((self.sd, licon), (poly, licon), (tap, licon), (licon, li), (li, mcon),
                             (mcon, met1), (met1, via), (via, met2)):
            l2n.connect(lower, upper)
        for metal, name in ((li, "li_label"), (met1, "met1_label"), (met2, "met2_label")):
            l2n.connect(metal, labels[name])
        l2n.extract_netlist()
        self.l2n = l2n

    def net(self, layer, point):
        net = self.l2n.probe_net(layer, kdb.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None:
            raise CheckError(f"no net found at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})")
        return net


def _name(net):
    return net.expanded_name()


def _rows(report, nets, pair_diff):
    poly = nets.poly
    for number, row in enumerate(pair_diff.merged().each(), 1):
        row_region = kdb.Region(row)
        box = row.bbox()
        along = (lambda p: p.bbox().center().y) if box.height() > box.width() else (lambda p: p.bbox().center().x)
        gates = sorted((row_region & poly).each(), key=along)
        strips = sorted((row_region - poly).each(), key=along)
        if len(gates) < 3 or len(strips) != len(gates) + 1:
            report.failures.append(f"row {number}: {len(gates)} gates and {len(strips)} strips do not form a row of fingers")
            continue
        gate_nets = [nets.net(poly, _point_inside(g)) for g in gates]
        strip_nets = [nets.net(nets.sd, _point_inside(s)) for s in strips]
        source = _common_source(gate_nets, strip_nets)
        if source is None:
            report.failures.append(f"row {number}: no strip lies between gates of both devices, so no common source was found")
            continue
        label = _name(strip_nets[source])
        cid = strip_nets[source].cluster_id
        problems = []
        for end, strip, inner, gate in ((0, 0, 1, 0), (1, -1, -2, -1)):
            where = "begins" if end == 0 else "ends"
            if strip_nets[strip].cluster_id != cid:
                problems.append(f"{where} on {_name(strip_nets[strip])}, not on the common source {label}")
                continue
            if gate_nets[gate].cluster_id != cid or strip_nets[inner].cluster_id != cid:
                problems.append(f"{where} without a dummy shorted to the common source {label}")
        if problems:
            report.failures.append(f"row {number}: " + "; ".join(problems))
        else:
            report.notes.append(f"row {number}: {len(gates) - 2} fingers between dummies shorted to {label}")


def _common_source(gate_nets, strip_nets):
    for index in range(1, len(strip_nets) - 1):
        left, right = gate_nets[index - 1], gate_nets[index]
        if left.cluster_id == right.cluster_id:
            continue
        if strip_nets[index].cluster_id in (left.cluster_id, right.cluster_id):
            continue
        return index
    return None


def check(path, cell=None, prefix="diff_pair"):
    layout = read_layout(path)
    top = top_cell(layout, cell)
    report = Report(top.name)
    pairs = _pairs(layout, top, prefix)
    if not pairs:
        report.failures.append(f"no input pair found: no cell named {prefix}* in {top.name}")
        return report
    nets = _Nets(layout, top)
    tap = _region(layout, top, "tap")
    psdm = _region(layout, top, "psdm")
    for pair, trans in pairs:
        pair_diff = _region(layout, pair, "diff", trans)
        if pair_diff.is_empty():
            report.failures.append(f"{pair.name} has no diffusion")
            continue
        _ring(report, tap, psdm, pair_diff.bbox())
        _rows(report, nets, pair_diff)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.checks.layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--pair", default="diff_pair", help="name prefix of the pair cells")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.cell, args.pair)
    except CheckError as error:
        print(f"FAIL layout check: {error}")
        return 1
    for note in report.notes:
        print(f"  {note}")
    for failure in report.failures:
        print(f"  fail: {failure}")
    verdict = "PASS" if report.passed else "FAIL"
    print(f"{verdict} layout check {report.cell}")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
