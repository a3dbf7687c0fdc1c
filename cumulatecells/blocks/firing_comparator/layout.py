from dataclasses import dataclass

import klayout.db as kdb

from cumulatecells import tech
from cumulatecells.prims import Cell, LayoutError, _interleave
from cumulatecells.prims.ring import WIDTH as RING, MARGIN, draw_ring
from cumulatecells.prims.row import BAR_GAP, END_REACH, MCON, STUB, VIA, Finger, build_row

R = tech.rule

# drain, gate, source, bulk of each device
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

WIRE = STUB                                     # met1 and met2 wires
LI = R("li.1")                                  # li wires
MPAD = tech.snap_up(MCON + 2 * R("m1.5"))       # met1 over an mcon
VPAD = tech.snap_up(VIA + 2 * R("via.5a"))      # met1 and met2 at a via
PITCH2 = tech.snap_up(VPAD + R("m2.2"))         # met2 lines side by side, via to via
DIFF_GAP = 0.3                                  # diffusions side by side (difftap.3 is 0.27)
STRAP = BAR_GAP + R("licon.8a") + MCON / 2      # a row's diffusion edge to the centre of its bar straps
# n-well ring above the NMOS tier
WELL_CLEAR = R("diff/tap.9") + R("diff/tap.10")
# air between a fast wire and a ring
AIR = 0.5
# ring contacts 4 um apart: a dense row of cuts gives the extracted supplies a thousand resistors
RING_PITCH = 4.0


@dataclass(frozen=True)
class Spec:
    # a mirrored row is built like the others and flipped about its own placement
    name: str
    fingers: tuple
    start: str
    top: frozenset
    dummy: str = ""
    ends: tuple = ()
    prefix: str = "fc"


def _count(sizes, name):
    return sizes[name].nf * sizes[name].mult


def _pair_fingers(sizes):
    units = []
    for name in ("MINP", "MINN"):
        count = _count(sizes, name)
        if count % 2:
            raise LayoutError(f"{name} has {count} fingers; the pair draws units of two fingers")
        units.append(count // 2)
    order = _interleave(tuple(units))
    return tuple(name for unit in order for name in (("MINP",) * 2 if unit == "R" else ("MINN",) * 2))


def specs(sizes, nets=NETS):
    """Every row of the block. The right half's rows are the left half's with Y for X."""
    copies = _count(sizes, "MCPX")
    if copies % 2 or copies != _count(sizes, "MCPY"):
        raise LayoutError(f"the copies draw pairs of fingers round their drain, not {copies}")
    tail, out_tail = _count(sizes, "MTAIL"), _count(sizes, "MTO")
    top = lambda *names: frozenset(names)
    return {
        # PMOS, in one n-well
        "menp": Spec("menp", ("MENP",), "VDD", top("VDD")),
        "loads_x": Spec("loads_x", ("MCPX",) * copies + ("MLP",), "VDD", top("VDD"), dummy="left"),
        "loads_y": Spec("loads_y", ("MCPY",) * copies + ("MLN",), "VDD", top("VDD"), dummy="left"),
        "pull": Spec("pull", ("MUP1", "MUP2"), "P1", top("VDD", "EN")),
        "out_mirror": Spec("out_mirror", ("MUPM", "MPM", "MPZ"), "VDD", top("VDD", "EN")),
        "inv1_p": Spec("inv1_p", ("MI1P",), "VDD", top("VDD")),
        "inv2_p": Spec("inv2_p", ("MI2P",), "VDD", top("VDD")),
        # decision stage and output stage
        "menn": Spec("menn", ("MENN",), "VSS", top("ENB", "EN")),
        "decision_x": Spec("decision_x", ("MCLX", "MDX"), "VSS", top("X"), ends=(("ENB", "left"),)),
        "decision_y": Spec("decision_y", ("MCLY", "MDY"), "VSS", top("Y"), ends=(("ENB", "left"),)),
        "cross": Spec("cross", ("MKX", "MKY"), "X", top("Y")),
        "out_pair": Spec("out_pair", ("MOX", "MOY"), "M", top("M", "Z", "Y", "T2"),
                         ends=(("X", "left"), ("Y", "left"))),
        "inv1_n": Spec("inv1_n", ("MCLZ", "MI1N"), "Z", top("Z", "ZB")),
        "inv2_n": Spec("inv2_n", ("MI2N",), "VSS", top("OUT", "ZB")),
        # input pair, in its own p+ ring
        "pair": Spec("pair", _pair_fingers(sizes), "T1", top("P2", "T1", "INN"), dummy="both",
                     ends=(("INN", "right"),), prefix="diff_pair"),
        # bias row
        "bias": Spec("bias", ("MTAIL",) * tail + ("MREF",), "T1" if tail % 2 else "VSS",
                     top("NB", "T1"), dummy="left"),
        "switch": Spec("switch", ("MSWR",), "NB", top("NB", "IBIAS"), ends=((nets["MSWR"][1], "right"),)),
        "clamp_b": Spec("clamp_b", ("MCLB",), "NB", top("NB")),
        "bias_out": Spec("bias_out", ("MTO",) * out_tail, "T2" if out_tail % 2 else "VSS",
                         top("NB", "T2"), dummy="right"),
    }


def _strips(spec, nets):
    strips = [spec.start]
    for name in spec.fingers:
        drain, _, source, _ = nets[name]
        if strips[-1] == drain:
            strips.append(source)
        elif strips[-1] == source:
            strips.append(drain)
        else:
            raise LayoutError(f"row {spec.name}: {name} does not join the strip {strips[-1]} before it")
    return strips


def _build(spec, sizes, nets):
    devices = {name: sizes[name] for name in spec.fingers}
    kinds = {device.model for device in devices.values()}
    widths = {round(device.w / device.nf, 6) for device in devices.values()}
    if len(kinds) != 1 or len(widths) != 1:
        raise LayoutError(f"row {spec.name} mixes devices of other kinds or widths")
    for name in devices:
        if spec.fingers.count(name) != _count(sizes, name):
            raise LayoutError(f"row {spec.name} draws {spec.fingers.count(name)} fingers of {name}, "
                              f"which has {_count(sizes, name)}")
    kind, w = kinds.pop(), widths.pop()
    strips = _strips(spec, nets)
    count = {}
    fingers, lengths = [], []
    for name in spec.fingers:
        count[name] = count.get(name, 0) + 1
        fingers.append(Finger(nets[name][1], False, f"{name}.{count[name]}"))
        lengths.append(sizes[name].l)
    if spec.dummy in ("left", "both"):
        fingers.insert(0, Finger(strips[0], True, f"{spec.name}.DUM1"))
        strips.insert(0, strips[0])
        lengths.insert(0, lengths[0])
    if spec.dummy in ("right", "both"):
        fingers.append(Finger(strips[-1], True, f"{spec.name}.DUM2"))
        strips.append(strips[-1])
        lengths.append(lengths[-1])
    used = list(dict.fromkeys(strips + [f.gate for f in fingers if not f.dummy]))
    top = [net for net in used if net in spec.top]
    bottom = [net for net in used if net not in spec.top]
    cell = Cell(f"{spec.prefix}_{spec.name}", [])
    bulk = nets[spec.fingers[0]][3]
    info = build_row(cell, kind, w, lengths, fingers, strips, top, bottom, bulk, local=False,
                     ends=dict(spec.ends))
    return cell, info, w


class Row:
    """A built row at (dx, dy): its diffusion's lower left corner, or lower right when mirrored."""

    def __init__(self, spec, sizes, nets, mirror=False):
        self.spec = spec
        self.cell, self.info, self.w = _build(spec, sizes, nets)
        self.mirror = mirror
        self.length = self.info["strips"][-1][1]
        self.dx = self.dy = 0.0

    def at(self, left=None, right=None):
        # placement in x
        if left is not None:
            self.dx = tech.snap(left + self.length) if self.mirror else tech.snap(left)
        else:
            self.dx = tech.snap(right) if self.mirror else tech.snap(right - self.length)
        return self

    def x(self, local):
        return tech.snap(self.dx - local) if self.mirror else tech.snap(self.dx + local)

    @property
    def left(self):
        return min(self.x(0), self.x(self.length))

    @property
    def right(self):
        return max(self.x(0), self.x(self.length))

    @property
    def top(self):
        return tech.snap(self.dy + self.w)

    def cols(self, net):
        found = sorted(self.x(c) for c, n in zip(self.info["columns"], self.info["nets"]) if n == net)
        if not found:
            raise LayoutError(f"row {self.spec.name} has no strip of {net}")
        return found

    def col(self, net):
        found = self.cols(net)
        if len(found) != 1:
            raise LayoutError(f"row {self.spec.name} has {len(found)} strips of {net}, not one")
        return found[0]

    def strap_y(self, net):
        _, y0, _, y1 = self.info["bars"][net]["strap"]
        return tech.snap(self.dy + (y0 + y1) / 2)

    def strap(self, net):
        x0, y0, x1, y1 = self.info["bars"][net]["strap"]
        a, b = sorted((self.x(x0), self.x(x1)))
        return (a, tech.snap(self.dy + y0), b, tech.snap(self.dy + y1))

    def access(self, net):
        return sorted(self.x(x) for x in self.info["bars"][net]["access"])

    def licons(self, net):
        # poly contacts of a bar
        return sorted(self.x((g0 + g1) / 2) for (g0, g1), gate in zip(self.info["gates"], self.info["gate_nets"])
                      if gate == net)

    def stub(self):
        low, high = self.info["stub"]
        return tech.snap(self.dy + low), tech.snap(self.dy + high)

    def box(self):
        x0, y0, x1, y1 = self.cell.bbox
        a, b = sorted((self.x(x0), self.x(x1)))
        return (a, tech.snap(self.dy + y0), b, tech.snap(self.dy + y1))

    def place(self, block):
        trans = kdb.DTrans(kdb.DTrans.M90 if self.mirror else kdb.DTrans.R0, self.dx, self.dy)
        block.place(self.cell, trans=trans)
        block.devices += self.cell.devices


# drawing


def _path(block, layer, width, points):
    half = width / 2
    if len(points) == 1:
        points = points * 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise LayoutError(f"a {layer} wire from ({xa}, {ya}) to ({xb}, {yb}) is not along x or y")
        block.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def met1(block, *points):
    _path(block, "met1", WIRE, points)


def met2(block, *points):
    _path(block, "met2", WIRE, points)


def li(block, *points):
    _path(block, "li", LI, points)


def mcon(block, x, y, li_pad=True):
    half, pad = MCON / 2, MPAD / 2
    block.box("mcon", x - half, y - half, x + half, y + half)
    if li_pad:
        block.box("li", x - half, y - half, x + half, y + half)
    block.box("met1", x - pad, y - pad, x + pad, y + pad)


def via(block, x, y):
    half, pad = VIA / 2, VPAD / 2
    block.box("via", x - half, y - half, x + half, y + half)
    block.box("met1", x - pad, y - pad, x + pad, y + pad)
    block.box("met2", x - pad, y - pad, x + pad, y + pad)


def column(block, row, x):
    """met1 over a strip's contacts at x."""
    low, high = row.stub()
    block.box("met1", x - WIRE / 2, low, x + WIRE / 2, high)


def bar_pads(block, row, net):
    # met1 over a bar's contacts
    pad = MPAD / 2
    y = row.strap_y(net)
    for x in row.access(net):
        block.box("met1", x - pad, y - pad, x + pad, y + pad)


def _bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def placed(sizes, nets=NETS):
    """Every row of the block, placed, and the levels that its wires run at."""
    missing = sorted(set(sizes) ^ set(nets))
    if missing:
        raise LayoutError(f"the net table and the sizes disagree on {', '.join(missing)}")
    plan = specs(sizes, nets)
    drawn = [name for spec in plan.values() for name in spec.fingers]
    if sorted(set(drawn)) != sorted(sizes):
        raise LayoutError(f"devices in no row: {', '.join(sorted(set(sizes) - set(drawn)))}")
    rows = {key: Row(spec, sizes, nets, mirror=key in MIRRORED) for key, spec in plan.items()}
    return rows, _place(rows)


def draw(sizes, name="firing_comparator", nets=NETS):
    """The block's cell: every device of sizes, wired as nets says."""
    rows, levels = placed(sizes, nets)
    block = Cell(name, list(PINS))
    for row in rows.values():
        row.place(block)
    _route(block, rows, levels)
    return block


# placement


MIRRORED = {"loads_y", "decision_y"}
PMOS = ("menp", "loads_x", "loads_y", "pull", "out_mirror", "inv1_p", "inv2_p")
NMOS = ("menn", "decision_x", "decision_y", "cross", "out_pair", "inv1_n", "inv2_n")
BIAS = ("bias", "switch", "clamp_b", "bias_out")
CLEAR = WIRE + R("m1.2")             # two met1 wires side by side, centre to centre


def _top_li(row):
    # highest li of a row
    tops = [row.strap(net)[3] for net, bar in row.info["bars"].items() if bar["side"] == "top"]
    return max(tops + [tech.snap(row.dy + row.info["li"][1])])


def _place(rows):
    """Place every row and return the levels that the routing runs at."""
    r = rows
    # x: rows centred on the axis
    r["pull"].at(left=tech.snap(-r["pull"].length / 2))
    r["cross"].at(left=tech.snap(-r["cross"].length / 2))
    pair = r["pair"].at(left=tech.snap(-r["pair"].length / 2))
    # P1's riser takes the rightmost gap of the pair's own strips left of P2's join and clear of X,
    # so any finger pattern builds
    cols = sorted(x for net in set(pair.info["nets"]) for x in pair.cols(net))
    limit = min(pair.cols("P2")) - CLEAR
    gaps = [tech.snap((a + b) / 2) for a, b in zip(cols, cols[1:])]
    gaps = [x for x in gaps if x <= limit and abs(x - r["cross"].col("X")) >= CLEAR]
    if not gaps:
        raise LayoutError("no gap in the pair's strips lets P1 rise left of P2's join")
    x_r1 = max(gaps)
    # X half under the copies' X strip; where that strip lies further right the loads move out
    loads, dec = r["loads_x"], r["decision_x"]
    loads.at(right=r["pull"].left - DIFF_GAP)
    dec.at(right=r["cross"].left - DIFF_GAP)
    dec.at(right=dec.right - max(0.0, dec.col("X") - loads.col("X")))
    marks = [x for net in set(dec.info["nets"]) for x in dec.cols(net)] + dec.access("ENB")
    if any(abs(x - x_r1) < CLEAR for x in marks):
        dec.at(right=dec.right - (max(marks) - (x_r1 - CLEAR)))
    loads.at(right=loads.right - (loads.col("X") - dec.col("X")))
    r["decision_y"].at(left=-dec.right)
    r["loads_y"].at(left=-loads.right)
    r["menp"].at(right=loads.left - DIFF_GAP)
    r["menn"].at(left=r["menp"].left)
    # output stage at the right end
    mirror, out = r["out_mirror"], r["out_pair"]
    mirror.at(left=r["loads_y"].right + DIFF_GAP)
    out.at(left=0.0)
    out_m = out.col("M") - out.left
    mirror_m = mirror.col("M") - mirror.left
    # the output pair's bars run out to the left, clear of the Y half's clamp bar
    least = r["decision_y"].access("ENB")[-1] + MCON / 2 + R("li.3") + END_REACH + MCON / 2 - out_m
    shift = max(0.0, least - (mirror.left + mirror_m - out_m))
    mirror.at(left=mirror.left + shift)
    out.at(left=mirror.left + mirror_m - out_m)
    inv1_n, inv1_p = r["inv1_n"], r["inv1_p"]
    inv1_n.at(left=out.right + DIFF_GAP)
    inv1_p.at(left=0.0)
    inv1_p.at(left=inv1_n.col("VSS") - (inv1_p.col("VDD") - inv1_p.left))
    if inv1_p.left < mirror.right + DIFF_GAP:
        raise LayoutError("the first inverter's PMOS meets the output mirror")
    inv2_n, inv2_p = r["inv2_n"], r["inv2_p"]
    inv2_n.at(left=max(inv1_n.right, inv1_p.right) + DIFF_GAP)
    inv2_p.at(left=0.0)
    inv2_p.at(left=inv2_n.col("VSS") - (inv2_p.col("VDD") - inv2_p.left))
    # bias row, NB on the axis
    bias = r["bias"].at(left=0.0)
    bias.at(left=bias.left - bias.col("NB"))
    r["switch"].at(left=bias.right + DIFF_GAP)
    (gate,) = r["switch"].info["bars"]
    r["clamp_b"].at(left=r["switch"].access(gate)[-1] + MPAD / 2 + R("m1.2") + 0.02)
    r["bias_out"].at(left=r["clamp_b"].right + DIFF_GAP)

    # y, from the bias row up
    lv = {}
    for key in BIAS:
        r[key].dy = 0.0
    strap_low = -STRAP - MPAD / 2
    lv["enb"] = tech.snap(strap_low - R("m1.2") - VPAD / 2)
    lv["en"] = tech.snap(lv["enb"] - PITCH2)
    lv["vdd_low"] = tech.snap(lv["en"] - PITCH2)
    lv["nb"] = bias.strap_y("NB")
    # NB bridge over the switch and clamp
    lv["nb_bridge"] = tech.snap_up(max([lv["nb"], r["bias_out"].strap_y("NB")] +
                                       [r[key].stub()[1] + WIRE / 2 + R("m1.2") for key in ("switch", "clamp_b")]))
    # input pin lines, 0.5 um above NB
    lv["inp"] = tech.snap(lv["nb_bridge"] + MPAD / 2 + 0.5 + WIRE / 2)
    lv["inn"] = tech.snap(lv["inp"] + PITCH2)
    # input pair and its joins
    lv["p1_riser"] = x_r1
    lv["p1_join"] = tech.snap(-STRAP - MPAD / 2 - R("m1.2") - WIRE / 2)
    lv["inp_cut"] = tech.snap(lv["p1_join"] - WIRE / 2 - R("m1.2") - MPAD / 2)
    ring_inner = lv["inp_cut"] - MCON / 2 - R("li.3")
    ring_low = tech.snap_up(lv["inn"] + WIRE / 2 + 0.2)
    pair.dy = tech.snap(ring_low + RING - ring_inner)
    lv["p1_join"] = tech.snap(pair.dy + lv["p1_join"])
    lv["inp_cut"] = tech.snap(pair.dy + lv["inp_cut"])
    box = pair.box()
    lv["pair_ring"] = (box[0], tech.snap(ring_low + RING + MARGIN), box[2], box[3])
    ring_top = box[3] + MARGIN + RING
    # decision stage
    low_rel = -STRAP - LI - R("li.3")
    y_dec = tech.snap_up(ring_top + AIR + LI / 2 - low_rel)
    for key in NMOS:
        r[key].dy = y_dec
    lv["low"] = tech.snap(y_dec + low_rel)
    # the links clear every strip's met1 and overlap or clear each top bar's pad, so no notch is
    # left; a pad just above them (a wide cross pair's Y bar) lifts them over it
    link = tech.snap_up(max([out.strap_y("Y")] + [r[key].stub()[1] + WIRE / 2 + R("m1.2") for key in NMOS]))
    pads = [r[key].strap_y(net) for key in NMOS for net, bar in r[key].info["bars"].items() if bar["side"] == "top"]
    for pad in sorted(pads):
        below = link - WIRE / 2 - (pad + MPAD / 2)
        above = pad - MPAD / 2 - (link + WIRE / 2)
        if 0 < below < R("m1.2") or 0 < above < R("m1.2"):
            link = tech.snap_up(pad + MPAD / 2 + R("m1.2") + WIRE / 2)
    lv["link"] = link
    # the ring's tap keeps poly contacts licon.14 away, which also keeps li apart
    well_low = max(max(tech.snap(y_dec + r[key].w) for key in NMOS) + WELL_CLEAR,
                   max(_top_li(r[key]) for key in NMOS) + R("licon.14"),
                   lv["link"] + WIRE / 2 + AIR)
    for key in PMOS:
        r[key].dy = 0.0
    below = max(-r[key].box()[1] for key in PMOS)
    y_p = tech.snap_up(well_low + RING + MARGIN + below)
    for key in PMOS:
        r[key].dy = y_p
    pmos_top = max(max(r[key].top for key in PMOS), max(_top_li(r[key]) for key in PMOS))
    lv["enb_top"] = tech.snap_up(pmos_top + R("m1.2") + VPAD / 2)
    lv["en_top"] = tech.snap(lv["enb_top"] + PITCH2)
    pmos_box = _bounds([r[key].box() for key in PMOS])
    lv["well_ring"] = (pmos_box[0], pmos_box[1], pmos_box[2], tech.snap(lv["en_top"] + VPAD / 2 + R("m1.2") - MARGIN))
    return lv


# routing


def _ring_mid(side, vertical=False):
    x0, y0, x1, y1 = side
    return tech.snap((x0 + x1) / 2) if vertical else tech.snap((y0 + y1) / 2)


def _route(block, rows, lv):
    r = rows
    pair, cross, out, mirror = r["pair"], r["cross"], r["out_pair"], r["out_mirror"]
    dec_x, dec_y = r["decision_x"], r["decision_y"]
    loads_x, loads_y, pull = r["loads_x"], r["loads_y"], r["pull"]
    inv1_n, inv1_p, inv2_n, inv2_p = r["inv1_n"], r["inv1_p"], r["inv2_n"], r["inv2_p"]
    menn, menp = r["menn"], r["menp"]
    bias, switch, clamp, bias_out = r["bias"], r["switch"], r["clamp_b"], r["bias_out"]
    link, low = lv["link"], lv["low"]

    # met1 over strips and bar contacts
    for row in rows.values():
        for net in set(row.info["nets"]):
            for x in row.cols(net):
                column(block, row, x)
        for net in row.info["bars"]:
            bar_pads(block, row, net)

    # one implant a tier, so no gap between rows breaks nsdm.1 or psdm.1
    grow = R("nsd.5a")
    for keys, implant in ((PMOS, "psdm"), (NMOS, "nsdm"), (BIAS, "nsdm")):
        tier = [r[key] for key in keys]
        block.box(implant, min(row.left for row in tier) - grow, min(row.dy for row in tier) - grow,
                  max(row.right for row in tier) + grow, max(row.top for row in tier) + grow)

    # rings
    pair_ring = draw_ring(block, lv["pair_ring"], "psub", strapped=("left",), pitch=RING_PITCH)
    well_ring = draw_ring(block, lv["well_ring"], "nwell", strapped=("top", "left", "right"), pitch=RING_PITCH)
    nwell_box = _grown(_bounds(list(well_ring.values())), R("diff/tap.10"))
    block.box("nwell", *nwell_box)
    content = _bounds([row.box() for row in rows.values()] + [nwell_box] + list(pair_ring.values()))
    x_enb = tech.snap(content[0] - 0.5)
    x_en = tech.snap(x_enb - PITCH2)
    x_vdd = tech.snap(x_en - PITCH2)
    x_enbr = tech.snap(content[2] + 0.5)
    # bias gates to their net's line on the bottom edge; VDD has a line there only if NETS asks
    bottom = {"EN": (x_en, lv["en"]), "ENB": (x_enb, lv["enb"]), "VDD": (x_vdd, lv["vdd_low"])}
    gates = [(row, net) for row in (switch, clamp) for net in row.info["bars"]]
    for row, net in gates:
        if net not in bottom:
            raise LayoutError(f"row {row.spec.name}: no line along the bottom edge for {net}")
    used = {net for _, net in gates}
    edge = [bottom[net] for net in used] + [(x_en, lv["en"])]
    inside = (min(x for x, _ in edge) - VPAD / 2, min(y for _, y in edge) - VPAD / 2, x_enbr + VPAD / 2,
              max(content[3], lv["en_top"] + VPAD / 2))
    outer = draw_ring(block, inside, "psub", pitch=RING_PITCH)
    block.guard = "psub"
    vss_bottom = _ring_mid(outer["bottom"])
    vss_left = _ring_mid(outer["left"], vertical=True)
    # the right side's position comes from the box, not from the side drawn
    vss_right = tech.snap(inside[2] + MARGIN + RING / 2)
    vdd_top = _ring_mid(well_ring["top"])
    pair_top = _ring_mid(pair_ring["top"])

    # supplies
    for key in PMOS:
        for x in r[key].cols("VDD"):
            met1(block, (x, r[key].stub()[1]), (x, vdd_top))
    for row in (dec_x, dec_y, cross):
        for x in row.cols("VSS"):
            met1(block, (x, row.stub()[0]), (x, pair_top))
            mcon(block, x, pair_top, li_pad=False)
    for row in (bias, clamp, bias_out):
        for x in row.cols("VSS"):
            met1(block, (x, row.stub()[0]), (x, vss_bottom))
    x = menn.col("VSS")
    met1(block, (x, menn.dy + menn.w / 2), (vss_left, menn.dy + menn.w / 2))
    # pair ring carries the decision sources
    y = tech.snap(pair.dy + pair.w / 2)
    met1(block, (_ring_mid(pair_ring["left"], vertical=True), y), (vss_left, y))
    rail = tech.snap(inv1_n.strap_y("ENB") - MPAD / 2 - R("m1.2") - WIRE / 2)
    for row in (inv1_n, inv2_n):
        x = row.col("VSS")
        met1(block, (x, row.stub()[0]), (x, rail))
    met1(block, (inv1_n.col("VSS"), rail), (vss_right, rail))

    # X, mostly on li
    x_x = loads_x.col("X")
    if abs(x_x - dec_x.col("X")) > 1e-6:
        raise LayoutError("the X half of the decision stage is not under the copies' X strip")
    met1(block, (x_x, dec_x.stub()[0]), (x_x, loads_x.stub()[1]))
    y_x = dec_x.strap_y("X")
    x_c = cross.col("X")
    li(block, (dec_x.strap("X")[2] - LI / 2, y_x), (x_c, y_x))
    # a cross pair wide enough that its X strip's contacts reach the link's level takes the link
    # on its own li, since a contact of the link's own would crowd the strip's
    li_top = tech.snap(cross.dy + cross.info["li"][1])
    cut_top = tech.snap(cross.stub()[1] - R("m1.5"))
    if y_x - LI / 2 - li_top >= R("li.3") and y_x - MCON / 2 - cut_top >= R("ct.2"):
        mcon(block, x_c, y_x)
        met1(block, (x_c, cross.strap_y("X")), (x_c, y_x))
    else:
        li(block, (x_c, min(li_top, y_x)), (x_c, y_x))
        met1(block, (x_c, cross.strap_y("X")), (x_c, cross.stub()[0]))
    start = cross.strap("X")[2] - LI / 2
    end = out.access("X")[0]
    li(block, (start, cross.strap_y("X")), (start, low), (end, low), (end, out.strap_y("X")))

    # Y, on met1
    ys = [loads_y.col("Y"), dec_y.col("Y"), cross.col("Y"), out.access("Y")[0]]
    met1(block, (ys[0], loads_y.stub()[1]), (ys[0], link))
    met1(block, (ys[1], dec_y.stub()[0]), (ys[1], link))
    # a wide cross pair's Y bar can sit above the link, so its strip runs on to the bar
    met1(block, (ys[2], cross.stub()[0]), (ys[2], max(link, cross.strap_y("Y"))))
    met1(block, (min(ys), link), (max(ys), link))
    met1(block, (ys[3], out.strap_y("Y")), (ys[3], link))

    # P1
    p1 = pair.cols("P1")
    x_r1 = lv["p1_riser"]
    for x in p1:
        met1(block, (x, pair.stub()[1]), (x, lv["p1_join"]))
    met1(block, (min(p1 + [x_r1]), lv["p1_join"]), (max(p1 + [x_r1]), lv["p1_join"]))
    y_bar = loads_x.strap_y("P1")
    met1(block, (x_r1, lv["p1_join"]), (x_r1, y_bar))
    heads = [pull.col("P1"), loads_x.col("P1")]
    strap = loads_x.strap("P1")
    # where the loads sit further out than the riser, the link to the pull-up takes it in
    if strap[0] + MCON / 2 <= x_r1 <= strap[2] - MCON / 2:
        mcon(block, x_r1, y_bar, li_pad=False)
    else:
        heads.append(x_r1)
    for row, x in ((loads_x, loads_x.col("P1")), (pull, pull.col("P1"))):
        met1(block, (x, row.stub()[0]), (x, y_bar))
    met1(block, (min(heads), y_bar), (max(heads), y_bar))

    # P2
    x_r2 = tech.snap((cross.col("VSS") + cross.col("Y")) / 2)
    y_join = pair.strap_y("INN")
    p2 = pair.cols("P2")
    for x in p2:
        met1(block, (x, pair.stub()[0]), (x, y_join))
    met1(block, (min(p2 + [x_r2]), y_join), (max(p2 + [x_r2]), y_join))
    y_bar = loads_y.strap_y("P2")
    met1(block, (x_r2, y_join), (x_r2, y_bar))
    heads = [loads_y.col("P2"), pull.col("P2"), x_r2]
    for row, x in ((loads_y, loads_y.col("P2")), (pull, pull.col("P2"))):
        met1(block, (x, row.stub()[0]), (x, y_bar))
    met1(block, (min(heads), y_bar), (max(heads), y_bar))

    # T1 on met2
    y_pair = tech.snap(pair.dy + pair.w / 2)
    y_bias = tech.snap(bias.dy + bias.w / 2)
    t_pair, t_bias = pair.cols("T1"), bias.cols("T1")
    for x in t_pair:
        via(block, x, y_pair)
    for x in t_bias:
        via(block, x, y_bias)
    x_t1 = min(t_pair, key=lambda x: min(abs(x - t) for t in t_bias))
    met2(block, (min(t_pair), y_pair), (max(t_pair), y_pair))
    met2(block, (min(t_bias + [x_t1]), y_bias), (max(t_bias + [x_t1]), y_bias))
    met2(block, (x_t1, y_bias), (x_t1, y_pair))

    # T2 on met2
    x_t2 = out.col("T2")
    y_out = tech.snap(out.dy + out.w / 2)
    t_out = bias_out.cols("T2")
    via(block, x_t2, y_out)
    for x in t_out:
        via(block, x, y_bias)
    met2(block, (min(t_out + [x_t2]), y_bias), (max(t_out + [x_t2]), y_bias))
    met2(block, (x_t2, y_bias), (x_t2, y_out))

    # NB strap, a contact a finger
    y_nb, y_out, y_bridge = lv["nb"], bias_out.strap_y("NB"), lv["nb_bridge"]
    left, right = bias.licons("NB"), bias_out.licons("NB")
    for x in left:
        mcon(block, x, y_nb, li_pad=False)
    for x in right:
        mcon(block, x, y_out, li_pad=False)
    met1(block, (min(left), y_nb), (max(left), y_nb), (max(left), y_bridge), (min(right), y_bridge),
         (min(right), y_out), (max(right), y_out))
    x = bias.col("NB")
    met1(block, (x, bias.stub()[0]), (x, y_nb))
    for row in (switch, clamp):
        x = row.col("NB")
        met1(block, (x, row.stub()[0]), (x, y_bridge))

    # M
    x_m = out.col("M")
    if abs(x_m - mirror.col("M")) > 1e-6:
        raise LayoutError("the output pair's M strip is not under the mirror's")
    met1(block, (x_m, out.stub()[0]), (x_m, mirror.stub()[1]))

    # Z
    zs = [mirror.col("Z"), out.col("Z"), inv1_n.col("Z"), inv1_n.access("Z")[0], inv1_p.access("Z")[0]]
    met1(block, (zs[0], mirror.stub()[0]), (zs[0], link))
    met1(block, (zs[1], out.stub()[1]), (zs[1], link))
    met1(block, (zs[2], inv1_n.stub()[1]), (zs[2], link))
    met1(block, (zs[3], inv1_n.strap_y("Z")), (zs[3], link))
    met1(block, (zs[4], inv1_p.strap_y("Z")), (zs[4], link))
    met1(block, (min(zs), link), (max(zs), link))

    # ZB and OUT
    x_zb = inv1_n.col("ZB")
    met1(block, (x_zb, inv1_n.stub()[0]), (x_zb, inv1_p.stub()[1]))
    x_g = inv2_n.access("ZB")[0]
    met1(block, (x_g, inv2_n.strap_y("ZB")), (x_g, inv2_p.strap_y("ZB")))
    met1(block, (x_zb, link), (x_g, link))
    x_on, x_op = inv2_n.col("OUT"), inv2_p.col("OUT")
    met1(block, (x_on, inv2_n.stub()[0]), (x_on, link), (x_op, link), (x_op, inv2_p.stub()[1]))
    # the pin's via at the foot of the column, away from the jog at the link
    y_o = tech.snap(inv2_n.stub()[0] + VPAD / 2)
    via(block, x_on, y_o)
    block.label("OUT", "met2", block.box("met2", x_on - VPAD / 2, y_o - VPAD / 2, x_on + 0.8, y_o + VPAD / 2))

    # EN
    y_en_n = menn.strap_y("EN")
    x_inv = menn.access("EN")[0]
    if abs(x_inv - menp.access("EN")[0]) > 1e-6:
        raise LayoutError("the enable inverter's gates are not in line")
    met1(block, (x_inv, y_en_n), (x_inv, menp.strap_y("EN")))
    via(block, x_en, y_en_n)
    met1(block, (x_en, y_en_n), (x_inv, y_en_n))
    en_low = lv["en"] if "EN" in used else y_en_n
    met2(block, (x_en, en_low), (x_en, lv["en_top"]))
    block.label("EN", "met2", (x_en - WIRE / 2, en_low, x_en + WIRE / 2, lv["en_top"]))
    heads = []
    for row in (pull, mirror):
        x = row.access("EN")[0]
        via(block, x, lv["en_top"])
        met1(block, (x, row.strap_y("EN")), (x, lv["en_top"]))
        heads.append(x)
    met2(block, (x_en, lv["en_top"]), (max(heads), lv["en_top"]))

    # ENB
    x_b = menn.col("ENB")
    if abs(x_b - menp.col("ENB")) > 1e-6:
        raise LayoutError("the enable inverter's drains are not in line")
    met1(block, (x_b, menn.stub()[0]), (x_b, lv["enb_top"]))
    via(block, x_b, lv["enb_top"])
    enb_low = lv["enb"] if "ENB" in used else lv["enb_top"]
    met2(block, (x_enb, enb_low), (x_enb, lv["enb_top"]), (x_enbr, lv["enb_top"]))
    for row in (dec_x, dec_y):
        x = row.access("ENB")[0]
        via(block, x, row.strap_y("ENB"))
        met2(block, (x, row.strap_y("ENB")), (x, lv["enb_top"]))
    x = inv1_n.access("ENB")[0]
    y = inv1_n.strap_y("ENB")
    via(block, x, y)
    met2(block, (x_enbr, lv["enb_top"]), (x_enbr, y), (x, y))

    # switch and clamp gates
    for row, net in gates:
        x_edge, y = bottom[net]
        x = row.access(net)[0]
        via(block, x, y)
        met1(block, (x, row.strap_y(net)), (x, y))
        met2(block, (x_edge, y), (x, y))
    if "VDD" in used:
        y = _ring_mid(well_ring["left"])
        via(block, x_vdd, y)
        met2(block, (x_vdd, lv["vdd_low"]), (x_vdd, y))
        met1(block, (x_vdd, y), (_ring_mid(well_ring["left"], vertical=True), y))

    # pins IBIAS, INP and INN
    x = switch.col("IBIAS")
    via(block, x, y_bias)
    block.label("IBIAS", "met2", block.box("met2", x - WIRE / 2, y_bias, x + WIRE / 2, lv["inn"]))
    x_end = tech.snap(inside[2])
    x = pair.access("INP")[0]
    li(block, (x, pair.strap_y("INP")), (x, lv["inp_cut"]))
    mcon(block, x, lv["inp_cut"])
    met1(block, (x, lv["inp_cut"]), (x, lv["inp"]))
    block.label("INP", "met1", block.box("met1", x - WIRE / 2, lv["inp"] - WIRE / 2, x_end, lv["inp"] + WIRE / 2))
    x = pair.access("INN")[0]
    met1(block, (x, pair.strap_y("INN")), (x, lv["inn"]))
    block.label("INN", "met1", block.box("met1", x - WIRE / 2, lv["inn"] - WIRE / 2, x_end, lv["inn"] + WIRE / 2))

    block.label("VDD", "met1", well_ring["top"])
    block.label("VSS", "met1", outer["bottom"])
