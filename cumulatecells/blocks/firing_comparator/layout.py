from dataclasses import dataclass

import klayout.db as kdb

from cumulatecells import tech
from cumulatecells.prims import Cell, LayoutError, _interleave
from cumulatecells.prims.ring import WIDTH as RING, MARGIN, draw_ring
from cumulatecells.prims.row import (Finger, STUB, TRACK, TRACK_PITCH, VIA, build_row, draw_stub)

R = tech.rule

# device: (drain, gate, source, bulk), as in firing_comparator.sch
NETS = {
    "MREF": ("NB", "NB", "VSS", "VSS"),
    "MSWR": ("IBIAS", "EN", "NB", "VSS"),
    "MCLB": ("NB", "ENB", "VSS", "VSS"),
    "MENN": ("ENB", "EN", "VSS", "VSS"),
    "MENP": ("ENB", "EN", "VDD", "VDD"),
    "MINP": ("P1", "INP", "T1", "VSS"),
    "MINN": ("P2", "INN", "T1", "VSS"),
    "MTAIL": ("T1", "NB", "VSS", "VSS"),
    "MLP": ("P1", "P1", "VDD", "VDD"),
    "MLN": ("P2", "P2", "VDD", "VDD"),
    "MUP1": ("P1", "EN", "VDD", "VDD"),
    "MUP2": ("P2", "EN", "VDD", "VDD"),
    "MCPX": ("X", "P1", "VDD", "VDD"),
    "MCPY": ("Y", "P2", "VDD", "VDD"),
    "MDX": ("X", "X", "VSS", "VSS"),
    "MDY": ("Y", "Y", "VSS", "VSS"),
    "MKX": ("X", "Y", "VSS", "VSS"),
    "MKY": ("Y", "X", "VSS", "VSS"),
    "MCLX": ("X", "ENB", "VSS", "VSS"),
    "MCLY": ("Y", "ENB", "VSS", "VSS"),
    "MOX": ("M", "X", "T2", "VSS"),
    "MOY": ("Z", "Y", "T2", "VSS"),
    "MTO": ("T2", "NB", "VSS", "VSS"),
    "MPM": ("M", "M", "VDD", "VDD"),
    "MPZ": ("Z", "M", "VDD", "VDD"),
    "MUPM": ("M", "EN", "VDD", "VDD"),
    "MCLZ": ("Z", "ENB", "VSS", "VSS"),
    "MI1N": ("ZB", "Z", "VSS", "VSS"),
    "MI1P": ("ZB", "Z", "VDD", "VDD"),
    "MI2N": ("OUT", "ZB", "VSS", "VSS"),
    "MI2P": ("OUT", "ZB", "VDD", "VDD"),
}

PINS = ("INP", "INN", "EN", "IBIAS", "OUT", "VDD", "VSS")

# nets that leave a row away from its channel: the bias row's and the PMOS rows' rails,
# and the NMOS tier's nets of channel B
AWAY = {"pmos": {"VDD"}, "nmos": {"VSS", "T1", "T2", "INN", "ENB"}, "bias": {"VSS"}}

GAP = 0.4            # between rows of a tier, box to box: nsdm and psdm stay 0.38 apart
CHANNEL_CLEAR = 0.4  # between a tier's outermost shape and the first track
FEED_PITCH = tech.snap_up(STUB + R("m1.2") + 0.06)
NEAR = STUB + R("m1.2")  # stubs closer than this, centre to centre, must not overlap in y
VIA_REACH = VIA / 2 + R("m2.5")
RAIL_OVERLAP = 0.1
# two p+ rings side by side: their psdm, grown past each tap, must keep psdm.1 apart
IMPLANT_CLEAR = tech.snap_up(R("psdm.1") + 2 * R("nsd.5a") - MARGIN)
# ring contacts 4 um apart: a dense row of cuts gives the extracted supplies a thousand resistors
RING_PITCH = 4.0
# nodes of the signal path that the delay is most sensitive to
FAST = {"P1", "P2", "X", "Y", "Z", "ZB"}
# static nets that run most of the block's width, kept off the fast nodes' neighbouring rows
LONG = {"EN", "ENB"}
# nodes that swing against each other, whose coupling counts twice
OPPOSED = [{"X", "Y"}, {"Z", "ZB"}, {"P1", "P2"}]


@dataclass(frozen=True)
class Group:
    # over: the NMOS row that this row is centred on, where room allows
    name: str
    fingers: tuple
    start: str
    dummies: bool = False
    over: str = ""


def _pair_fingers(sizes):
    units = []
    for name in ("MINP", "MINN"):
        count = sizes[name].nf * sizes[name].mult
        if count % 2:
            raise LayoutError(f"{name} has {count} fingers; the pair draws units of two fingers")
        units.append(count // 2)
    order = _interleave(tuple(units))
    return tuple(name for unit in order for name in (("MINP",) * 2 if unit == "R" else ("MINN",) * 2))


def _bias_rows(sizes):
    # unit fingers chain in one row only while every device but the last has an even count
    counts = {name: sizes[name].nf * sizes[name].mult for name in ("MREF", "MTAIL", "MTO")}
    if counts["MREF"] != 1:
        raise LayoutError(f"the bias row draws one reference finger, not {counts['MREF']}")
    odd = [name for name in ("MTAIL", "MTO") if counts[name] % 2]
    if len(odd) > 1:
        return [Group("bias", ("MREF",) + ("MTAIL",) * counts["MTAIL"], "NB", dummies=True, over="pair"),
                Group("bias_out", ("MTO",) * counts["MTO"], "VSS", dummies=True, over="out_y")]
    order = sorted(("MTAIL", "MTO"), key=lambda name: name in odd)
    fingers = ("MREF",) + tuple(name for name in order for _ in range(counts[name]))
    return [Group("bias", fingers, "NB", dummies=True, over="pair")]


def groups(sizes):
    copies = ("MCPX",) * sizes["MCPX"].mult + ("MCPY",) * sizes["MCPY"].mult
    return {
        "pmos": [
            Group("en_p", ("MENP",), "ENB", over="en_n"),
            Group("loads", ("MLP", "MLN"), "P1", over="pair"),
            Group("pull_p", ("MUP1", "MUP2"), "P1"),
            Group("copies", copies, "VDD", dummies=True, over="cross_x"),
            Group("pull_m", ("MUPM",), "M"),
            Group("out_mirror", ("MPZ", "MPM"), "Z", over="clamp_z"),
            Group("inv1_p", ("MI1P",), "ZB", over="inv1_n"),
            Group("inv2_p", ("MI2P",), "OUT", over="inv2_n"),
        ],
        "nmos": [
            Group("en_n", ("MENN",), "ENB"),
            Group("pair", _pair_fingers(sizes), "T1", dummies=True),
            Group("out_x", ("MOX",), "M"),
            Group("clamp_x", ("MCLX",), "X"),
            Group("diode_x", ("MDX",), "X"),
            Group("cross_x", ("MKX",), "X"),
            Group("cross_y", ("MKY",), "VSS"),
            Group("diode_y", ("MDY",), "VSS"),
            Group("clamp_y", ("MCLY",), "VSS"),
            Group("out_y", ("MOY",), "T2"),
            Group("clamp_z", ("MCLZ",), "Z"),
            Group("inv1_n", ("MI1N",), "ZB"),
            Group("inv2_n", ("MI2N",), "OUT"),
        ],
        "bias": [
            Group("ref_switch", ("MSWR",), "IBIAS"),
            Group("clamp_b", ("MCLB",), "NB"),
            *_bias_rows(sizes),
        ],
    }


def _strips(group, nets):
    strips = [group.start]
    for name in group.fingers:
        drain, _, source, _ = nets[name]
        if strips[-1] == drain:
            strips.append(source)
        elif strips[-1] == source:
            strips.append(drain)
        else:
            raise LayoutError(f"row {group.name}: {name} does not join the strip {strips[-1]} before it")
    return strips


def _row(group, tier, sizes, nets):
    devices = {name: sizes[name] for name in group.fingers}
    kinds = {device.model for device in devices.values()}
    widths = {round(device.w / device.nf, 6) for device in devices.values()}
    lengths = {device.l for device in devices.values()}
    if len(kinds) != 1 or len(widths) != 1 or len(lengths) != 1:
        raise LayoutError(f"row {group.name} mixes devices of other kinds or sizes")
    for name, device in devices.items():
        if group.fingers.count(name) != device.nf * device.mult:
            raise LayoutError(f"row {group.name} draws {group.fingers.count(name)} fingers of {name}, "
                              f"which has {device.nf * device.mult}")
    kind, w, l = kinds.pop(), widths.pop(), lengths.pop()
    strips = _strips(group, nets)
    count = {}
    fingers = []
    for name in group.fingers:
        count[name] = count.get(name, 0) + 1
        fingers.append(Finger(nets[name][1], False, f"{name}.{count[name]}"))
    if group.dummies:
        fingers = [Finger(strips[0], True, f"{group.name}.DUM1")] + fingers + \
                  [Finger(strips[-1], True, f"{group.name}.DUM2")]
        strips = [strips[0]] + strips + [strips[-1]]
    used = list(dict.fromkeys(strips + [f.gate for f in fingers if not f.dummy]))
    bottom = [net for net in used if net in AWAY[tier]]
    top = [net for net in used if net not in AWAY[tier]]
    prefix = "diff_pair" if group.name == "pair" else "fc"
    cell = Cell(f"{prefix}_{group.name}", [])
    bulk = nets[group.fingers[0]][3]
    info = build_row(cell, kind, w, l, fingers, strips, top, bottom, bulk, local=False)
    return cell, info


@dataclass
class Stub:
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Placed:
    group: Group
    cell: Cell
    dx: float
    dy: float
    flip: bool
    box: tuple
    stubs: list


def _place_row(cell, info, dx, dy, flip):
    """The row's box and stubs after a shift by (dx, dy), mirrored in y when flip."""
    x0, y0, x1, y1 = cell.bbox
    xs = [pin.x for pin in info["pins"]]
    x0, x1 = min(x0, min(xs) - STUB / 2), max(x1, max(xs) + STUB / 2)
    if flip:
        y0, y1 = -y1, -y0
    stubs = []
    for pin in info["pins"]:
        up = pin.side == "top"
        y = pin.y
        if flip:
            up, y = not up, -y
        stubs.append(Stub(pin.net, pin.x + dx, y + dy, up))
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy), stubs


class Channel:
    """One routing channel: a met2 track for each net, met1 stubs from above and below."""

    def __init__(self, name):
        self.name = name
        self.down = []     # stubs coming from above: (net, x)
        self.up = []       # stubs coming from below
        self.through = []  # met1 that already crosses the whole channel: (net, x)
        self.rows = {}

    @staticmethod
    def _coupled(net, other, span):
        """Two opposed nodes, or a fast node and a long net, whose tracks would run side by side."""
        if {net, other} not in OPPOSED and not ({net, other} & FAST and {net, other} & LONG):
            return False
        (low, high), (other_low, other_high) = span[net], span[other]
        return low - VIA_REACH < other_high + VIA_REACH and other_low - VIA_REACH < high + VIA_REACH

    def _pack(self, nets, first, span):
        """Left-edge packing into rows, a net only after the nets in first[net] have rows."""
        placed = {}
        row = 0
        while len(placed) < len(nets):
            ready = [net for net in nets if net not in placed and (first[net] & set(nets)) <= set(placed)]
            if not ready:
                left = ", ".join(sorted(set(nets) - set(placed)))
                raise LayoutError(f"channel {self.name}: the stubs of {left} block each other")
            right_end = None
            previous = [net for net, where in placed.items() if where == row - 1]
            for net in sorted(ready, key=lambda n: span[n][0]):
                low, high = span[net]
                if any(self._coupled(net, other, span) for other in previous):
                    continue
                if right_end is None or low - VIA_REACH >= right_end + R("m2.2") + 0.06:
                    placed[net] = row
                    right_end = high + VIA_REACH
            row += 1
        return placed

    def route(self):
        """Give every net a row of tracks, counted from the top; returns the row count."""
        span = {}
        for net, x in self.down + self.up + self.through:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        above = {net: set() for net in span}
        for net_a, xa in self.down:
            for net_b, xb in self.up:
                if net_a != net_b and abs(xa - xb) < NEAR:
                    above[net_b].add(net_a)
        for net_a, xa in self.through:
            for net_b, xb in self.down + self.up:
                if net_a != net_b and abs(xa - xb) < NEAR:
                    raise LayoutError(f"channel {self.name}: a stub of {net_b} meets the {net_a} wire at x = {xa}")
        # nets fed mostly from below fill rows from the bottom, the rest from the top
        lean = {net: sum(1 for n, _ in self.up if n == net) - sum(1 for n, _ in self.down if n == net)
                for net in span}
        low_nets = {net for net in span if lean[net] > 0}
        below = {net: set() for net in span}
        for net, over in above.items():
            for other in over:
                below[other].add(net)
        # a net fed from below that must pass over a net of the upper half joins the upper half
        moved = True
        while moved:
            moved = False
            for net in sorted(low_nets):
                if below[net] - low_nets:
                    low_nets.discard(net)
                    moved = True
        top_rows = self._pack([net for net in span if net not in low_nets], above, span)
        bottom_rows = self._pack(sorted(low_nets), below, span)
        count_top = max(top_rows.values(), default=-1) + 1
        count_bottom = max(bottom_rows.values(), default=-1) + 1
        # one empty row where fast nodes would meet across the two halves
        last = [net for net, where in top_rows.items() if where == count_top - 1]
        first = [net for net, where in bottom_rows.items() if where == 0]
        gap = int(any(self._coupled(a, b, span) for a in last for b in first))
        placed = dict(top_rows)
        for net, where in bottom_rows.items():
            placed[net] = count_top + gap + count_bottom - 1 - where
        row = count_top + gap + count_bottom
        self.rows = placed
        self.span = span
        return row

    def draw(self, cell, top_y, labels):
        """Draw tracks, vias and stubs with row 0 at top_y; labels names the nets to pin."""
        y_of = {net: tech.snap(top_y - row * TRACK_PITCH) for net, row in self.rows.items()}
        for net, (low, high) in self.span.items():
            y = y_of[net]
            box = cell.box("met2", low - VIA_REACH, y - TRACK / 2, high + VIA_REACH, y + TRACK / 2)
            if net in labels:
                cell.label(net, "met2", box)
        for net, x in self.through:
            cell.box("via", x - VIA / 2, y_of[net] - VIA / 2, x + VIA / 2, y_of[net] + VIA / 2)
        self.y_of = y_of
        self.vias = {net: [x for n, x in self.through if n == net] for net in self.rows}
        return y_of

    def stub(self, cell, net, x, y_from):
        """A stub from y_from to the net's track; a via close to one already there is shared."""
        y = self.y_of[net]
        near = [v for v in self.vias[net] if abs(v - x) < NEAR]
        if not near:
            draw_stub(cell, x, y_from, y)
            self.vias[net].append(x)
            return
        # no second via: the stub stops on the track, and met1 joins it to the via's landing
        reach = VIA / 2 + R("via.5a")
        if y > y_from:
            cell.box("met1", x - STUB / 2, y_from, x + STUB / 2, y + reach)
        else:
            cell.box("met1", x - STUB / 2, y - reach, x + STUB / 2, y_from)
        v = near[0]
        cell.box("met1", min(x, v) - STUB / 2, y - reach, max(x, v) + STUB / 2, y + reach)


def _rail(cell, stub, y):
    """A stub from the row into a ring side's met1 whose inner edge is at y."""
    if stub.up:
        cell.box("met1", stub.x - STUB / 2, stub.y, stub.x + STUB / 2, y + RAIL_OVERLAP)
    else:
        cell.box("met1", stub.x - STUB / 2, y - RAIL_OVERLAP, stub.x + STUB / 2, stub.y)


def _tier(rows, tier, sizes, nets, x_start, flip=False, nmos=()):
    # the other tiers are centred on the NMOS rows and slid clear of their stubs
    anchors = {row.group.name: row.box for row in nmos}
    # stubs of the NMOS tier that come into the same channel from the other side
    facing = [(stub.net, stub.x) for row in nmos for stub in row.stubs if stub.up == flip]
    placed = []
    x = x_start
    for group in rows:
        cell, info = _row(group, tier, sizes, nets)
        # channel side of the diffusion at y = 0
        w = cell.devices[0].w
        dy = -w if not flip else w
        box, _ = _place_row(cell, info, 0, dy, flip)
        left = x
        if group.over:
            if group.over not in anchors:
                raise LayoutError(f"row {group.name} is placed over {group.over}, which the NMOS tier lacks")
            anchor = anchors[group.over]
            left = max(x, (anchor[0] + anchor[2]) / 2 - (box[2] - box[0]) / 2)

        # slide the row right by up to a micron to keep its stubs off the stubs from below
        def clashes(shift):
            _, stubs = _place_row(cell, info, tech.snap(left + shift - box[0]), dy, flip)
            return sum(1 for stub in stubs if stub.up != flip for net, at in facing
                       if net != stub.net and abs(at - stub.x) < NEAR)

        shift = min((round(step * 0.05, 6) for step in range(21)), key=clashes) if facing else 0.0
        dx = tech.snap(left + shift - box[0])
        box, stubs = _place_row(cell, info, dx, dy, flip)
        placed.append(Placed(group, cell, dx, dy, flip, box, stubs))
        x = box[2] + GAP
    return placed


def _shift(placed, dy):
    for row in placed:
        row.dy = tech.snap(row.dy + dy)
        x0, y0, x1, y1 = row.box
        row.box = (x0, y0 + dy, x1, y1 + dy)
        for stub in row.stubs:
            stub.y = tech.snap(stub.y + dy)


def _grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def draw(sizes, name="firing_comparator", nets=NETS):
    """The block's cell: every device of sizes, wired as nets says."""
    missing = sorted(set(sizes) ^ set(nets))
    if missing:
        raise LayoutError(f"the net table and the sizes disagree on {', '.join(missing)}")
    plan = groups(sizes)
    drawn = [name for tier in plan.values() for group in tier for name in group.fingers]
    if sorted(set(drawn)) != sorted(sizes):
        raise LayoutError(f"devices in no row: {', '.join(sorted(set(sizes) - set(drawn)))}")

    block = Cell(name, list(PINS))

    # x: feedthroughs at the left, then the rows of each tier
    channel_a, channel_b = Channel("A"), Channel("B")
    left = 0.0
    nmos = _tier(plan["nmos"], "nmos", sizes, nets, left + FEED_PITCH * 3)

    # the pair's ring: the pair and the rows after it move right to leave room for the ring's sides
    pair = next(row for row in nmos if row.group.name == "pair")
    ring_room = RING + MARGIN + IMPLANT_CLEAR
    for index, row in enumerate(nmos[nmos.index(pair):]):
        move = ring_room if index == 0 else 2 * ring_room
        for stub in row.stubs:
            stub.x = tech.snap(stub.x + move)
        row.dx = tech.snap(row.dx + move)
        row.box = (row.box[0] + move, row.box[1], row.box[2] + move, row.box[3])

    bias = _tier(plan["bias"], "bias", sizes, nets, left + FEED_PITCH * 3, nmos=nmos)
    pmos = _tier(plan["pmos"], "pmos", sizes, nets, left + FEED_PITCH * 3 + RING + MARGIN, flip=True,
                 nmos=nmos)

    # y: the bias tier's channel side at 0, channel B, the NMOS tier, channel A, the PMOS tier
    nets_b = {"VSS"}
    for row in bias:
        for stub in row.stubs:
            if stub.up:
                channel_b.up.append((stub.net, stub.x))
    for row in nmos:
        for stub in row.stubs:
            (channel_a.up if stub.up else channel_b.down).append((stub.net, stub.x))
    for row in pmos:
        for stub in row.stubs:
            if not stub.up:
                channel_a.down.append((stub.net, stub.x))
    pair_x0 = pair.box[0] - MARGIN - RING
    channel_b.down.append(("VSS", tech.snap(pair_x0 + RING / 2)))   # the pair ring's left side
    nets_b |= {net for net, _ in channel_b.down + channel_b.up}
    nets_a = {net for net, _ in channel_a.down + channel_a.up}
    if "VDD" in nets_b:
        nets_a.add("VDD")
    crossing = sorted((nets_a & nets_b) - {"VSS"})
    if len(crossing) > 3:
        raise LayoutError(f"more nets cross the NMOS tier than the left column holds: {', '.join(crossing)}")
    feeds = {net: tech.snap(left + FEED_PITCH * (index + 0.5)) for index, net in enumerate(crossing)}
    for net, x in feeds.items():
        channel_a.up.append((net, x))
        channel_b.down.append((net, x))

    # the outer ring's left side carries VSS through channel B
    outer_x0 = left - MARGIN - RING
    channel_b.through.append(("VSS", tech.snap(outer_x0 + RING / 2)))
    # the n-well ring's left side brings VDD down into channel A where B needs it
    pmos_box = _bounds([row.box for row in pmos])
    well_x0 = pmos_box[0] - MARGIN - RING
    if "VDD" in nets_a:
        channel_a.down.append(("VDD", tech.snap(well_x0 + RING / 2)))

    rows_b = channel_b.route()
    rows_a = channel_a.route()

    bias_box = _bounds([row.box for row in bias])
    track_b_low = bias_box[3] + CHANNEL_CLEAR + TRACK / 2
    track_b_top = track_b_low + (rows_b - 1) * TRACK_PITCH
    nmos_box = _bounds([row.box for row in nmos])
    pair_ring_low = pair.box[1] - MARGIN - RING
    nmos_low = min(nmos_box[1], pair_ring_low)
    _shift(nmos, tech.snap_up(track_b_top + TRACK / 2 + CHANNEL_CLEAR - nmos_low))
    nmos_box = _bounds([row.box for row in nmos])
    pair_ring = pair.box
    nmos_top = max(nmos_box[3], pair_ring[3] + MARGIN + RING)
    track_a_low = nmos_top + CHANNEL_CLEAR + TRACK / 2
    track_a_top = track_a_low + (rows_a - 1) * TRACK_PITCH
    pmos_box = _bounds([row.box for row in pmos])
    well_low = pmos_box[1] - MARGIN - RING
    _shift(pmos, tech.snap_up(track_a_top + TRACK / 2 + CHANNEL_CLEAR - well_low))
    pmos_box = _bounds([row.box for row in pmos])

    # rows
    for row in bias + nmos + pmos:
        trans = kdb.DTrans(kdb.DTrans.M0 if row.flip else kdb.DTrans.R0, row.dx, row.dy)
        block.place(row.cell, trans=trans)
        block.devices += row.cell.devices

    # rings
    draw_ring(block, pair_ring, "psub", strapped=("left", "right"), pitch=RING_PITCH)
    well = draw_ring(block, pmos_box, "nwell", strapped=("top", "left", "right"), pitch=RING_PITCH)
    # nwell covering the whole PMOS tier and its ring
    nwell = _grown(_bounds(list(well.values())), R("diff/tap.10"))
    block.box("nwell", *nwell)
    everything = _bounds([nmos_box, bias_box, nwell, _grown(pair_ring, MARGIN + RING + IMPLANT_CLEAR)])
    inside = (left, bias_box[1], everything[2], everything[3])
    outer = draw_ring(block, inside, "psub", pitch=RING_PITCH)

    # channels
    labels = {"INP", "INN", "EN", "IBIAS", "OUT"}
    y_b = channel_b.draw(block, track_b_top, labels)
    y_a = channel_a.draw(block, track_a_top, labels - set(y_b))
    for row in bias:
        for stub in row.stubs:
            if stub.up:
                channel_b.stub(block, stub.net, stub.x, stub.y)
            else:
                _rail(block, stub, outer["bottom"][3])
    for row in nmos:
        for stub in row.stubs:
            (channel_a if stub.up else channel_b).stub(block, stub.net, stub.x, stub.y)
    for row in pmos:
        for stub in row.stubs:
            if stub.up:
                _rail(block, stub, well["top"][1])
            else:
                channel_a.stub(block, stub.net, stub.x, stub.y)
    channel_b.stub(block, "VSS", tech.snap(pair_x0 + RING / 2), pair_ring[1] - MARGIN - RING)
    for net, x in feeds.items():
        channel_b.stub(block, net, x, y_a[net])
        channel_a.stub(block, net, x, y_b[net])
    if "VDD" in y_a:
        channel_a.stub(block, "VDD", tech.snap(well_x0 + RING / 2), well["bottom"][1])

    block.label("VDD", "met1", well["top"])
    block.label("VSS", "met1", outer["bottom"])
    return block
