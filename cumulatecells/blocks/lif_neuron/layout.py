"""The neuron's floorplan: the one-shot, the comparator and the membrane side by side, joined by two
channels of met2 tracks above and below them and met3 wires from each pin, all from the net table."""

import math
from dataclasses import replace
from itertools import combinations

import klayout.db as kdb

from cumulatecells import tech
from cumulatecells.prims.cell import Cell, LayoutError
from cumulatecells.prims.ring import draw_ring
from cumulatecells.prims.stack import CUT2, LANDING, LEVEL, RISER, landing

R = tech.rule

# a pin is CELL.PIN; each net names its pins and the channel that joins them: "top" or "bottom", or
# "link" for VMEM, a short met3 wire from the comparator's INP to the membrane. A net that is a port
# leaves the block at the side its port names.
NETS = {
    "VMEM": ("link", ("comparator.INP", "membrane.VMEM")),
    "VTH": ("bottom", ("comparator.INN",)),
    "ILEAK": ("top", ("membrane.ILEAK",)),
    "IBIAS": ("top", ("one_shot.IBIAS",)),
    "EN": ("top", ("one_shot.EN",)),
    "SPIKE": ("top", ("one_shot.SPIKE",)),
    "VDD": ("top", ("one_shot.VDD", "comparator.VDD")),
    "VSS": ("bottom", ("one_shot.VSS", "comparator.VSS", "membrane.VSS")),
    "FIRE": ("top", ("comparator.OUT", "one_shot.FIRE")),
    "CBIAS": ("bottom", ("one_shot.CBIAS", "comparator.IBIAS")),
    "ENI": ("top", ("one_shot.ENI", "comparator.EN", "membrane.ENI")),
    "ENIB": ("top", ("one_shot.ENIB", "membrane.ENIB")),
    "RST": ("top", ("one_shot.RST", "membrane.RST")),
}
# where each port leaves the block; VMEM's pin is its link, which a level above reaches from met4
PORTS = {"VMEM": "link", "VTH": "bottom", "ILEAK": "top", "IBIAS": "top", "EN": "top", "SPIKE": "top",
         "VDD": "top", "VSS": "bottom"}
# pins of the membrane that reach the other channel than their net's, as the VMEM link runs below
# the membrane's riser bank; the block's ring joins VSS of both channels
CROSSED = {"membrane.VSS": "top"}

GAP = 1.0                       # between the cells
CLEAR = 0.6                     # from the cells to the first track of a channel
EDGE = 0.3                      # port wires past the ring
PAD = LANDING[0]                # met2 pad of a via1 and via2 stack, square
M3_SPACE = R("m3.2")
M2_SPACE = R("m2.2")
VIA1 = R("via.1a_a")
TEXTS = ("li_label", "met1_label", "met2_label", "met3_label", "met4_label")


def _box(box, dx=0.0, dy=0.0):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


def _mirrored(box):
    return (-box[2], box[1], -box[0], box[3])


def _drop_texts(layout, cell_index, layers):
    # the cells' own labels would name nets that the neuron names otherwise (the comparator's EN is
    # the neuron's ENI); their pin shapes stay, so every polygon is placed as the cell drew it
    cell = layout.cell(cell_index)
    for index in [cell_index] + list(cell.called_cells()):
        for layer in layers:
            layout.cell(index).shapes(layer).clear()


class _Access:
    """Places via stacks on the comparator's pins clear of its own met2."""

    def __init__(self, comparator):
        # the comparator is placed where it was drawn, so its own coordinates are the neuron's
        self.met2 = kdb.Region(comparator.top.begin_shapes_rec(comparator.layer("met2")))
        self.dbu = comparator.layout.dbu

    def _clear(self, pad, pin_box):
        scale = 1 / self.dbu
        own = kdb.Region(kdb.DBox(*pin_box).to_itype(self.dbu)) if pin_box else kdb.Region()
        others = self.met2.dup()
        if pin_box:
            others = others.not_interacting(own)
        probe = kdb.Region(kdb.Box(*(round(v * scale) for v in pad))).sized(round(M2_SPACE * scale) - 1)
        return probe.interacting(others).is_empty()

    def find(self, terminal, prefer):
        """A point on the pin for a via2 (and a via1 first on met1) whose met2 pad keeps clear."""
        x0, y0, x1, y1 = terminal.box
        on_met1 = terminal.layer == "met1"
        inset = (VIA1 / 2 + R("via.5a")) if on_met1 else 0.0
        xs = [tech.snap(x) for x in _steps(x0 + inset, x1 - inset)]
        ys = [tech.snap(y) for y in _steps(y0 + inset, y1 - inset)]
        points = sorted(((x, y) for x in xs for y in ys), key=lambda p: math.hypot(p[0] - prefer[0], p[1] - prefer[1]))
        for x, y in points:
            for w, h in ((PAD, PAD), (PAD, LANDING[1]), (LANDING[1], PAD)):
                pad = (tech.snap(x - w / 2), tech.snap(y - h / 2), tech.snap(x + w / 2), tech.snap(y + h / 2))
                if self._clear(pad, None if on_met1 else terminal.box):
                    return x, y, pad
        raise LayoutError(f"no room for a via on the comparator's {terminal.name}")


PREFIX = {"comparator": "fc", "membrane": "m", "one_shot": "o"}


def _renamed(devices, owner, nets):
    # the flat device list: a child's pins take the neuron's nets, its inner nets the child's prefix
    outer = {pin.partition(".")[2]: net for net, (_, pins) in nets.items() for pin in pins
             if pin.startswith(owner + ".")}
    prefix = PREFIX[owner]
    renamed = []
    for device in devices:
        fields = {"name": f"{prefix}_{device.name}"}
        for key in ("drain", "gate", "source", "bulk", "top", "bottom"):
            if hasattr(device, key):
                net = getattr(device, key)
                fields[key] = outer.get(net, f"{prefix}_{net}")
        renamed.append(replace(device, **fields))
    return renamed


def _steps(low, high, step=0.05):
    if high < low:
        middle = (low + high) / 2
        return [middle]
    count = int((high - low) / step + 1e-9)
    return [low + index * step for index in range(count + 1)]


def _stack(cell, x, y, pad, on_met1):
    if on_met1:
        cell.box("via", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
    cell.box("met2", *pad)
    cell.box("via2", x - CUT2 / 2, y - CUT2 / 2, x + CUT2 / 2, y + CUT2 / 2)
    cell.box("met3", x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)


def _ring_tie(cell, x, y):
    # a via1 and via2 stack from the ring's met1 to a met3 wire
    _stack(cell, x, y, (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2), True)


def _tracks(wanted, base, sign):
    """Left-edge packing of (low x, high x, net) into levels; returns net to y."""
    levels, ys = [], {}
    for low, high, net in sorted(wanted):
        for index, last in enumerate(levels):
            if last + M2_SPACE <= low:
                levels[index] = high
                break
        else:
            index = len(levels)
            levels.append(high)
        ys[net] = tech.snap(base + sign * (index * LEVEL + LANDING[1] / 2))
    return ys, len(levels)


def draw(comparator, membrane, one_shot, name="lif_neuron", nets=None):
    """The neuron: the comparator's cell as drawn, the one-shot left of it, the membrane mirrored right."""
    nets = NETS if nets is None else nets
    cell = Cell(name, list(PORTS))
    cells = {"comparator": comparator, "membrane": membrane, "one_shot": one_shot}
    for net, (route, pins) in nets.items():
        for pin in pins:
            owner, _, port = pin.partition(".")
            if owner not in cells or port not in cells[owner].terminals:
                raise LayoutError(f"net {net}: no pin {pin}")
        if route not in ("top", "bottom", "link"):
            raise LayoutError(f"net {net}: unknown route {route!r}")

    # placement: the comparator where it was drawn, the one-shot's riser bank against its left side,
    # the membrane mirrored so that its bank (VMEM nearest its capacitor) faces the comparator's INP
    c_box = comparator.bbox
    o_box = one_shot.bbox
    o_dx = tech.snap(c_box[0] - GAP - o_box[2])
    o_dy = tech.snap(c_box[1] - o_box[1])
    inp = comparator.terminals["INP"]
    link_y = tech.snap((inp.box[1] + inp.box[3]) / 2)
    m_box = _mirrored(membrane.bbox)
    m3 = kdb.Region(membrane.top.begin_shapes_rec(membrane.layer("met3")))
    vmem_riser = membrane.terminals["VMEM"].box
    others = m3.not_interacting(kdb.Region(kdb.DBox(*vmem_riser).to_itype(membrane.layout.dbu)))
    lowest = others.bbox().to_dtype(membrane.layout.dbu).bottom
    m_dx = tech.snap(c_box[2] + GAP - m_box[0])
    m_dy = tech.snap_up(max(link_y + RISER / 2 + M3_SPACE - lowest, c_box[1] - m_box[1]))

    placed = {}
    for key, child, trans in (("comparator", comparator, kdb.DTrans(0.0, 0.0)),
                              ("one_shot", one_shot, kdb.DTrans(o_dx, o_dy)),
                              ("membrane", membrane, kdb.DTrans(kdb.DTrans.M90, m_dx, m_dy))):
        target = cell.place(child, trans=trans)
        _drop_texts(cell.layout, target.cell_index(), [cell.layer(layer) for layer in TEXTS])
        cell.devices += _renamed(child.devices, key, nets)
        placed[key] = trans

    def pin_box(pin):
        owner, _, port = pin.partition(".")
        box = cells[owner].terminals[port].box
        if owner == "membrane":
            box = _mirrored(box)
        trans = placed[owner]
        return _box(box, trans.disp.x, trans.disp.y)

    boxes = [_box(c_box), _box(o_box, o_dx, o_dy), _box(m_box, m_dx, m_dy)]
    top_base = tech.snap(max(box[3] for box in boxes) + CLEAR)
    bottom_base = tech.snap(min(box[1] for box in boxes) - CLEAR)

    # each pin's met3 wire: (net, channel, x, y where the wire starts, pin)
    access = _Access(comparator)
    drops = []
    for net, (route, pins) in nets.items():
        for pin in pins:
            owner, _, port = pin.partition(".")
            side = CROSSED.get(pin, route)
            box = pin_box(pin)
            if owner == "comparator":
                terminal = comparator.terminals[port]
                x0, y0, x1, y1 = box
                goal = GOALS[port](x0, y0, x1, y1)
                x, y, pad = access.find(terminal, goal)
                _stack(cell, x, y, pad, terminal.layer == "met1")
                drops.append((net, side, x, y, pin))
            else:
                x = tech.snap((box[0] + box[2]) / 2)
                drops.append((net, side, x, box[3] if side == "top" else box[1], pin))

    # VMEM: from INP's via stack right to the membrane's VMEM riser, which comes down to it
    start = next(d for d in drops if d[4] == "comparator.INP")
    end = next(d for d in drops if d[4] == "membrane.VMEM")
    y = start[3]
    cell.box("met3", start[2] - RISER / 2, y - RISER / 2, end[2] + RISER / 2, y + RISER / 2)
    cell.box("met3", end[2] - RISER / 2, y - RISER / 2, end[2] + RISER / 2, end[3])
    vmem_pin = (tech.snap(start[2] + RISER), tech.snap(y - RISER / 2), tech.snap(end[2] - RISER),
                tech.snap(y + RISER / 2))
    drops = [d for d in drops if d[1] in ("top", "bottom")]

    # two wires of a channel side that would touch, or a wire down through the VMEM link, are refused
    for a, b in combinations(drops, 2):
        if a[0] != b[0] and a[1] == b[1] and abs(a[2] - b[2]) < RISER + M3_SPACE - 1e-6:
            raise LayoutError(f"the met3 wires of {a[4]} and {b[4]} are {abs(a[2] - b[2]):.3f} um apart")
    for net, side, x, y0, pin in drops:
        if side == "bottom" and y0 > y and start[2] - RISER - M3_SPACE < x < end[2] + RISER + M3_SPACE:
            raise LayoutError(f"the met3 wire of {pin} would cross VMEM's link")

    # channels: a net with two or more drops on a side gets a track there; VSS counts the ring's tie
    ys, counts = {}, {}
    for side, base, sign in (("top", top_base, 1), ("bottom", bottom_base, -1)):
        wanted = []
        for net in dict.fromkeys(d[0] for d in drops):
            xs = [d[2] for d in drops if d[0] == net and d[1] == side]
            if len(xs) + (net == "VSS" and bool(xs)) > 1:
                wanted.append((min(xs) - LANDING[0] / 2, max(xs) + LANDING[0] / 2, net))
        ys[side], counts[side] = _tracks(wanted, base, sign)

    inner_top = tech.snap(top_base + counts["top"] * LEVEL + CLEAR)
    inner_bottom = tech.snap(bottom_base - counts["bottom"] * LEVEL - CLEAR)
    inner_left = tech.snap(min(box[0] for box in boxes) - CLEAR)
    inner_right = tech.snap(max(box[2] for box in boxes) + CLEAR)
    ring = draw_ring(cell, (inner_left, inner_bottom, inner_right, inner_top), "psub")
    cell.guard = "psub"
    edge = {"top": tech.snap(ring["top"][3] + EDGE), "bottom": tech.snap(ring["bottom"][1] - EDGE)}
    outside = {"top": ring["top"][3], "bottom": ring["bottom"][1]}

    def port(net, side, x0, x1):
        low, high = sorted((edge[side], outside[side]))
        cell.label(net, "met3", (x0, low, x1, high))

    # the ring joins VSS at its lower left and upper right corners, the port leaving from the first
    ties = []
    for side, column in (("bottom", "left"), ("top", "right")):
        if "VSS" not in ys[side]:
            continue
        x = tech.snap((ring[column][0] + ring[column][2]) / 2)
        y = tech.snap((ring[side][1] + ring[side][3]) / 2)
        _ring_tie(cell, x, y)
        ties.append(("VSS", side, x, y, "ring"))
        sign = 1 if side == "top" else -1
        track = ys[side]["VSS"]
        outer = edge[side] if PORTS["VSS"] == side else y + sign * RISER / 2
        low, high = sorted((track - sign * RISER / 2, outer))
        box = cell.box("met3", x - RISER / 2, low, x + RISER / 2, high)
        landing(cell, x, track)
        if PORTS["VSS"] == side:
            port("VSS", side, box[0], box[2])

    for side, sign in (("top", 1), ("bottom", -1)):
        for net, y in ys[side].items():
            xs = [d[2] for d in drops + ties if d[0] == net and d[1] == side]
            cell.box("met2", min(xs) - LANDING[0] / 2, y - LANDING[1] / 2, max(xs) + LANDING[0] / 2,
                     y + LANDING[1] / 2)
        for net, where, x, y0, pin in drops:
            if where != side:
                continue
            first = min(d[2] for d in drops if d[0] == net and d[1] == side)
            leaves = PORTS.get(net) == side and x == first and not (net == "VSS" and ties)
            if net in ys[side]:
                landing(cell, x, ys[side][net])
                end = ys[side][net] + sign * RISER / 2
            elif not leaves:
                raise LayoutError(f"net {net}: one pin and no port on the {side} channel")
            if leaves:
                end = edge[side]
            low, high = sorted((y0, end))
            box = cell.box("met3", x - RISER / 2, low, x + RISER / 2, high)
            if leaves:
                port(net, side, box[0], box[2])
    cell.label("VMEM", "met3", vmem_pin)
    missing = [name for name in PORTS if name not in cell.terminals]
    if missing:
        raise LayoutError(f"ports without a pin: {', '.join(missing)}")
    return cell


# where to look first for room on each of the comparator's pins, from its box
GOALS = {
    "INP": lambda x0, y0, x1, y1: (x1, (y0 + y1) / 2),
    "INN": lambda x0, y0, x1, y1: (x1 - 1.2, (y0 + y1) / 2),
    "OUT": lambda x0, y0, x1, y1: ((x0 + x1) / 2, y1),
    "EN": lambda x0, y0, x1, y1: ((x0 + x1) / 2, y1),
    "IBIAS": lambda x0, y0, x1, y1: ((x0 + x1) / 2, y0),
    "VDD": lambda x0, y0, x1, y1: (x0 + 1.0, (y0 + y1) / 2),
    "VSS": lambda x0, y0, x1, y1: (x0 + 3.0, (y0 + y1) / 2),
}
