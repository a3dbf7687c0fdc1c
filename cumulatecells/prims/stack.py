import math
from dataclasses import dataclass

import klayout.db as kdb

from cumulatecells import tech
from cumulatecells.prims import _count, _device, _size
from cumulatecells.prims.cell import Cell, LayoutError
from cumulatecells.prims.mim import Capacitor, mim_cap
from cumulatecells.prims.ring import MARGIN, WIDTH as RING, draw_ring
from cumulatecells.prims.row import CONTACT, PAD, STUB, STUB_END, TRACK, VIA, Finger, build_row, draw_stub

R = tech.rule

REACH = VIA / 2 + R("m2.5")                     # a track or stub past its last via
CUT2 = R("via2.1a_a")
LANDING = (CUT2 + 2 * R("via2.5"), CUT2 + 2 * R("via2.4"))
# channel tracks, pitched for a via2 landing beside a track
LEVEL = tech.snap_up(LANDING[1] + R("m2.2"))
RISER = tech.snap_up(CUT2 + 2 * R("m3.4"))
RISER_PITCH = tech.snap_up(RISER + R("m3.2"))
RISER_END = R("via3.1_a") / 2 + R("via3.5")
RISER_LEAST = tech.snap_up(R("m3.6") / RISER)
CUT3 = R("via3.1_a")
LINE = tech.snap_up(CUT3 + 2 * R("m4.3"))       # met4 wires, and met4 over a via3
STRIP_LEAST = tech.snap_up(R("m1.6") / STUB)
# rows and tiers keep this much air, which also clears nsdm.1 and psdm.1
ROW_GAP = 0.4
TIER_GAP = 0.2
ROW_AIR = tech.snap_up((R("nsdm.1") - TIER_GAP) / 2)
# space between two rings, outside the well of an nwell ring
RING_GAP = {("psub", "psub"): tech.snap_up(R("psdm.1") + 2 * R("nsd.5a")),
            ("nwell", "nwell"): R("nwell.2a"),
            ("psub", "nwell"): 0.4,
            ("nwell", "psub"): 0.4}
WELL = R("diff/tap.10")
DUMMIES = ("", "left", "right", "both")
TAPS = {"psub": False, "nwell": True}
# sides are searched exhaustively, so a row is kept to this many nets
ROW_NETS = 12


@dataclass
class Device:
    # w is the width of one finger
    name: str
    kind: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    bulk: str
    fingers: int = 1

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass
class Row:
    # a device name for each finger, left to right, from the strip of net start
    name: str
    fingers: tuple
    start: str
    dummies: str = ""


@dataclass
class Group:
    # an entry of rows is a Row, or a tuple of Rows placed side by side over one channel
    tap: str
    net: str
    rows: tuple


@dataclass
class Cap:
    name: str
    w: float
    l: float
    top: str
    bot: str


# checks


def _table(devices):
    table = {}
    for device in devices:
        if not isinstance(device, Device):
            raise LayoutError(f"{device!r} is not a stack.Device")
        if device.name in table:
            raise LayoutError(f"device {device.name} is given twice")
        try:
            _size(_device(device.kind), device.w, device.l)
            _count("fingers", device.fingers)
        except LayoutError as error:
            raise LayoutError(f"device {device.name}: {error}") from None
        table[device.name] = device
    return table


def _tiers(group):
    tiers = []
    for entry in group.rows:
        tier = tuple(entry) if isinstance(entry, (tuple, list)) else (entry,)
        if not tier or not all(isinstance(row, Row) for row in tier):
            raise LayoutError(f"group {group.net}: {entry!r} is neither a Row nor a tuple of Rows")
        tiers.append(tier)
    if not tiers:
        raise LayoutError(f"group {group.net} has no rows")
    return tiers


def _strips(row, table):
    strips = [row.start]
    for name in row.fingers:
        device = table[name]
        if strips[-1] == device.drain:
            strips.append(device.source)
        elif strips[-1] == device.source:
            strips.append(device.drain)
        else:
            raise LayoutError(f"row {row.name}: {name} shares no strip with the {strips[-1]} strip before it")
    return strips


def _check(ports, table, groups, caps):
    if not groups:
        raise LayoutError("a stack needs at least one group")
    rows = {}
    homes = {}
    for group in groups:
        if not isinstance(group, Group):
            raise LayoutError(f"{group!r} is not a stack.Group")
        if group.tap not in TAPS:
            raise LayoutError(f"group {group.net}: unknown tap {group.tap!r}; known taps: {', '.join(TAPS)}")
        for tier in _tiers(group):
            for row in tier:
                if row.name in rows:
                    raise LayoutError(f"row name {row.name} is used twice")
                rows[row.name] = row
                if not row.fingers:
                    raise LayoutError(f"row {row.name} has no fingers")
                if row.dummies not in DUMMIES:
                    raise LayoutError(f"row {row.name}: dummies are one of {DUMMIES}, not {row.dummies!r}")
                for name in row.fingers:
                    if name not in table:
                        raise LayoutError(f"row {row.name}: no device is named {name}")
                members = [table[name] for name in row.fingers]
                if len({device.kind for device in members}) > 1:
                    raise LayoutError(f"row {row.name} mixes kinds: {', '.join(sorted({d.kind for d in members}))}")
                if len({round(device.w, 6) for device in members}) > 1:
                    raise LayoutError(f"row {row.name} mixes widths of "
                                      f"{', '.join(sorted({f'{d.w:g}' for d in members}))} um")
                for name in dict.fromkeys(row.fingers):
                    if name in homes:
                        raise LayoutError(f"device {name} is in rows {homes[name]} and {row.name}")
                    homes[name] = row.name
                    device = table[name]
                    if row.fingers.count(name) != device.fingers:
                        raise LayoutError(f"row {row.name} draws {row.fingers.count(name)} fingers of {name}, "
                                          f"which has {device.fingers}")
                    if TAPS[group.tap] != tech.DEVICES[device.kind].well:
                        raise LayoutError(f"group {group.net}: a {group.tap} ring cannot hold {name}, "
                                          f"a {device.kind}")
                    if device.bulk != group.net:
                        raise LayoutError(f"group {group.net}: {name} has its bulk on {device.bulk}")
                _strips(row, table)

    for name in table:
        if name not in homes:
            raise LayoutError(f"device {name} is in no row")

    nets = {net for device in table.values() for net in device.nets}
    names = set()
    for cap in caps:
        if not isinstance(cap, Cap):
            raise LayoutError(f"{cap!r} is not a stack.Cap")
        if cap.name in names:
            raise LayoutError(f"cap {cap.name} is given twice")
        names.add(cap.name)
        for net in (cap.top, cap.bot):
            if net not in nets and net not in ports:
                raise LayoutError(f"cap {cap.name}: net {net} is on no device and no port")
    used = nets | {net for cap in caps for net in (cap.top, cap.bot)}
    if len(set(ports)) != len(ports):
        raise LayoutError(f"ports are given twice: {', '.join(sorted(p for p in ports if ports.count(p) > 1))}")
    for port in ports:
        if port not in used:
            raise LayoutError(f"port {port} is used by no device or cap")


def _risers(ports, table, groups, caps):
    seen = {}
    for group in groups:
        for tier in _tiers(group):
            for row in tier:
                for name in row.fingers:
                    for net in table[name].nets[:3]:
                        seen.setdefault(net, set()).add(row.name)
    nets = [net for net, rows in seen.items() if len(rows) > 1]
    nets += list(ports) + [group.net for group in groups]
    # the caps' nets take the risers nearest the caps
    stored = [net for cap in caps for net in (cap.top, cap.bot)]
    return list(dict.fromkeys(stored + nets))


# rows


class _Plan:
    """A row of the stack, with its sides chosen once it is built."""

    def __init__(self, row, table, bulk, prefix):
        members = [table[name] for name in row.fingers]
        self.row = row
        self.kind = members[0].kind
        self.w = members[0].w
        self.bulk = bulk
        self.strips = _strips(row, table)
        self.name = f"{prefix}_{row.name}"
        self.fingers, self.lengths, self.owners = [], [], []
        count = {}
        for device in members:
            count[device.name] = count.get(device.name, 0) + 1
            label = device.name if device.fingers == 1 else f"{device.name}.{count[device.name]}"
            self.fingers.append(Finger(device.gate, False, label))
            self.lengths.append(device.l)
            self.owners.append(device)
        if row.dummies in ("left", "both"):
            self.fingers.insert(0, Finger(self.strips[0], True, f"{row.name}.DUM1"))
            self.strips.insert(0, self.strips[0])
            self.lengths.insert(0, self.lengths[0])
            self.owners.insert(0, None)
        if row.dummies in ("right", "both"):
            self.fingers.append(Finger(self.strips[-1], True, f"{row.name}.DUM2"))
            self.strips.append(self.strips[-1])
            self.lengths.append(self.lengths[-1])
            self.owners.append(None)
        self.gates = list(dict.fromkeys(f.gate for f in self.fingers if not f.dummy))
        self.nets = list(dict.fromkeys(self.strips + self.gates))
        if len(self.nets) > ROW_NETS:
            raise LayoutError(f"row {row.name} has {len(self.nets)} nets, more than the {ROW_NETS} "
                              f"that a row can take; split it")
        self.dx = 0.0

    def _build(self, top, bottom):
        cell = Cell(self.name, [])
        info = build_row(cell, self.kind, self.w, self.lengths, self.fingers, self.strips, top, bottom,
                         self.bulk, local=False)
        return cell, info

    def _clear_of_dummies(self, info):
        # the dummies' gate ties run below the row, at the level of the bottom bars
        ties = []
        for index, finger in enumerate(self.fingers):
            if not finger.dummy:
                continue
            x0, x1 = info["gates"][index]
            pad = max(self.lengths[index], PAD)
            column = info["columns"][0 if index == 0 else -1]
            low, high = (x1 - pad, x1) if index == 0 else (x0, x0 + pad)
            ties.append((min(low, column - CONTACT / 2), max(high, column + CONTACT / 2)))
        space = max(R("poly.2"), R("li.3"))
        for net, bar in info["bars"].items():
            if bar["side"] != "bottom":
                continue
            spans = [x for (x0, x1), f in zip(info["gates"], self.fingers) if f.gate == net and not f.dummy
                     for x in (x0, x1)]
            low = min(bar["strap"][0], min(spans) - R("licon.8"))
            high = max(bar["strap"][2], max(spans) + R("licon.8"))
            if any(low < tie_high + space and tie_low < high + space for tie_low, tie_high in ties):
                return False
        return True

    def choose(self, shared):
        # fewest new tracks in the tier's channels, then gate bars on one side only
        options = []
        for mask in range(1 << len(self.nets)):
            top = [net for index, net in enumerate(self.nets) if mask >> index & 1]
            bottom = [net for net in self.nets if net not in top]
            new = len(set(top) - shared["top"]) + len(set(bottom) - shared["bottom"])
            bars = any(net in top for net in self.gates) + any(net in bottom for net in self.gates)
            options.append((new, bars, mask, top, bottom))
        options.sort(key=lambda option: option[:3])
        for *_, top, bottom in options:
            try:
                cell, info = self._build(top, bottom)
            except LayoutError:
                continue
            if self._clear_of_dummies(info):
                break
        else:
            raise LayoutError(f"row {self.row.name}: no choice of sides for its nets keeps its gate bars apart; "
                              f"put the fingers of each gate net next to each other")

        # build_row names drain and source by side; the table knows which is which
        for transistor, owner in zip(cell.devices, self.owners):
            if owner is not None:
                transistor.drain, transistor.gate, transistor.source = owner.drain, owner.gate, owner.source
        self.cell, self.info = cell, info
        self.side = {net: "top" for net in top} | {net: "bottom" for net in bottom}

    def span(self):
        x0, _, x1, _ = self.cell.bbox
        xs = [pin.x for pin in self.info["pins"]]
        return min([x0] + [x - REACH for x in xs]), max([x1] + [x + REACH for x in xs])


@dataclass
class _Tier:
    plans: list
    tracks: dict        # (side, net) to y
    starts: dict        # (side, net) to the track's left end
    ends: dict          # (side, net) to its right end, or None where it runs on to a riser
    lower: float
    upper: float
    width: float
    dy: float = 0.0


def _tier(plans, risers):
    shared = {"top": set(), "bottom": set()}
    for plan in plans:
        plan.choose(shared)
        for net, side in plan.side.items():
            shared[side].add(net)

    x = 0.0
    for plan in plans:
        low, high = plan.span()
        plan.dx = tech.snap(x - low)
        x = plan.dx + high + ROW_GAP
    width = tech.snap(x - ROW_GAP)

    # channels, nets whose spans do not overlap sharing a level
    found = {}
    for plan in plans:
        for pin in plan.info["pins"]:
            found.setdefault((pin.side, pin.net), []).append(tech.snap(plan.dx + pin.x))
    # a row draws no met1, so the first track can sit right against its bars
    bases = {"top": max(p.info["top_edge"] for p in plans), "bottom": min(p.info["bottom_edge"] for p in plans)}
    tracks, starts, ends = {}, {}, {}
    for side, sign in (("top", 1), ("bottom", -1)):
        wanted = []
        for (where, net), xs in found.items():
            if where == side and (net in risers or len(xs) > 1):
                end = math.inf if net in risers else max(xs) + REACH
                wanted.append((min(xs) - REACH, end, net))
        levels = []
        for start, end, net in sorted(wanted):
            for index, last in enumerate(levels):
                if last + R("m2.2") <= start:
                    levels[index] = end
                    break
            else:
                index = len(levels)
                levels.append(end)
            key = (side, net)
            tracks[key] = tech.snap(bases[side] + sign * (index * LEVEL + TRACK / 2))
            starts[key] = tech.snap(start)
            ends[key] = None if end == math.inf else tech.snap(end)

    reach = VIA / 2 + STUB_END
    boxes = [plan.cell.bbox for plan in plans]
    lower = min([box[1] - ROW_AIR for box in boxes] + [y - reach for y in tracks.values()])
    upper = max([box[3] + ROW_AIR for box in boxes] + [y + reach for y in tracks.values()])
    return _Tier(list(plans), tracks, starts, ends, lower, upper, width)


# drawing


def _single(cell, plan, pin, dx, dy):
    # met1 over the contacts of a pin that has no track, and over the bar it joins, if any
    low, high = plan.info["stub"]
    x = tech.snap(dx + pin.x)
    if abs(pin.y - (low if pin.side == "top" else high)) < 1e-6:
        bar = plan.info["bars"].get(pin.net)
        if bar and bar["side"] == pin.side and any(abs(pin.x - c) < 1e-6 for c in bar["access"]):
            low = min(low, bar["strap"][1] - R("m1.5"))
            high = max(high, bar["strap"][3] + R("m1.5"))
        grow = max(0.0, tech.snap_up((STRIP_LEAST - (high - low)) / 2))
        cell.box("met1", x - STUB / 2, dy + low - grow, x + STUB / 2, dy + high + grow)
    else:
        y = dy + pin.y
        cell.box("met1", x - STUB / 2, y, x + STUB / 2, y + STRIP_LEAST if pin.side == "top" else y - STRIP_LEAST)


def _via1(cell, x, y):
    half = VIA / 2
    cell.box("via", x - half, y - half, x + half, y + half)


def landing(cell, x, y):
    """A via2 at x, y on a met2 pad that takes it, for a met3 wire above."""
    half = CUT2 / 2
    cell.box("via2", x - half, y - half, x + half, y + half)
    cell.box("met2", x - LANDING[0] / 2, y - LANDING[1] / 2, x + LANDING[0] / 2, y + LANDING[1] / 2)


def _via3(cell, x, y):
    half = CUT3 / 2
    cell.box("via3", x - half, y - half, x + half, y + half)
    cell.box("met4", x - LINE / 2, y - LINE / 2, x + LINE / 2, y + LINE / 2)


def stack(name, ports, devices, groups, caps=()):
    """A cell of transistor rows in guard rings, every net routed, with MIM caps beside the risers."""
    ports = list(ports)
    groups = list(groups)
    caps = list(caps)
    table = _table(devices)
    _check(ports, table, groups, caps)
    risers = _risers(ports, table, groups, caps)

    # rows and tiers of each group, its content from y = 0
    layouts = []
    for group in groups:
        tiers = [_tier([_Plan(row, table, group.net, name) for row in tier], risers) for tier in _tiers(group)]
        y = 0.0
        for tier in tiers:
            tier.dy = tech.snap(y - tier.lower)
            y = tier.dy + tier.upper + TIER_GAP
        layouts.append((group, tiers, tech.snap(y - TIER_GAP)))

    # groups bottom to top, every ring as wide as the widest
    width = max(tier.width for _, tiers, _ in layouts for tier in tiers)
    frame = MARGIN + RING
    placed = []
    outer = 0.0
    previous = None
    for group, tiers, height in layouts:
        well = WELL if group.tap == "nwell" else 0.0
        if previous is not None:
            outer += RING_GAP[(previous, group.tap)]
        base = tech.snap(outer + well + frame)
        placed.append((group, tiers, (0.0, base, width, tech.snap(base + height))))
        outer = tech.snap(base + height + frame + well)
        previous = group.tap

    cell = Cell(name, ports)
    landings = {net: [] for net in risers}
    cuts = {net: [] for net in risers}
    runs = []
    for group, tiers, box in placed:
        for tier in tiers:
            dy = tech.snap(box[1] + tier.dy)
            for plan in tier.plans:
                cell.place(plan.cell, plan.dx, dy)
                cell.devices += plan.cell.devices
                for pin in plan.info["pins"]:
                    x, y = tech.snap(plan.dx + pin.x), tech.snap(dy + pin.y)
                    key = (pin.side, pin.net)
                    if key in tier.tracks:
                        draw_stub(cell, x, y, dy + tier.tracks[key])
                    else:
                        _single(cell, plan, pin, plan.dx, dy)

            # one implant over the tier, so the gaps between its rows break no implant spacing
            implant = tech.DEVICES[tier.plans[0].kind].implant
            grow = R("nsd.5a")
            cell.box(implant, min(p.dx for p in tier.plans) - grow, dy - grow,
                     max(p.dx + p.info["strips"][-1][1] for p in tier.plans) + grow,
                     dy + max(p.w for p in tier.plans) + grow)

            for key, y in tier.tracks.items():
                y = tech.snap(dy + y)
                if tier.ends[key] is None:
                    runs.append((key[1], tier.starts[key], y))
                    landings[key[1]].append(y)
                else:
                    cell.box("met2", tier.starts[key], y - TRACK / 2, tier.ends[key], y + TRACK / 2)

        # ring, tied to its net's riser from its lower right corner
        sides = draw_ring(cell, box, group.tap)
        corner = ((sides["right"][0] + sides["right"][2]) / 2, (sides["bottom"][1] + sides["bottom"][3]) / 2)
        corner = (tech.snap(corner[0]), tech.snap(corner[1]))
        _via1(cell, *corner)
        runs.append((group.net, tech.snap(corner[0] - REACH), corner[1]))
        landings[group.net].append(corner[1])

    # riser bank against the rings, as no rule ties met3 to the rows below
    bank = tech.snap(width + frame)
    column = {net: tech.snap(bank + RISER / 2 + index * RISER_PITCH) for index, net in enumerate(risers)}
    for net, start, y in runs:
        x = column[net]
        cell.box("met2", start, y - TRACK / 2, x + LANDING[0] / 2, y + TRACK / 2)
        landing(cell, x, y)

    # Caps sit over the rings just left of the risers, from the bottom up, so a cap's bottom plate should
    # be a quiet net such as a supply. Each is mirrored to turn its bottom plate's strip to the risers,
    # and its top plate is brought out above that strip.
    if caps:
        cells = [mim_cap(cap.w, cap.l, name=f"{name}_{cap.name}") for cap in caps]
        plate = max(-mim.top.dbbox_per_layer(mim.layer("met3")).left for mim in cells)
        x_cap = tech.snap(bank - max(R("capm.11"), plate + R("m3.3cd")))
        y_cap = R("capm.3")
        for cap, mim in zip(caps, cells):
            top_box, bot_box = mim.terminals["TOP"].box, mim.terminals["BOT"].box
            placed_mim = cell.place(mim, trans=kdb.DTrans(kdb.DTrans.M90, x_cap, y_cap))
            for layer in ("met4_label", "met4_pin"):
                placed_mim.shapes(cell.layer(layer)).clear()
            cell.devices.append(Capacitor(cap.name, cap.top, cap.bot, mim.devices[0].w, mim.devices[0].l))

            y_bot = tech.snap(y_cap + (bot_box[1] + bot_box[3]) / 2)
            strip = tech.snap(x_cap - (bot_box[0] + bot_box[2]) / 2)
            cell.box("met4", strip, y_bot - LINE / 2, column[cap.bot] + LINE / 2, y_bot + LINE / 2)
            cuts[cap.bot].append(y_bot)
            y_top = tech.snap_up(y_cap + bot_box[3] + R("m4.5ab") + LINE / 2)
            edge = tech.snap(x_cap - top_box[0])
            cell.box("met4", edge - LINE, y_top - LINE / 2, column[cap.top] + LINE / 2, y_top + LINE / 2)
            cell.box("met4", edge - LINE, tech.snap(y_cap + top_box[3] - LINE), edge, y_top + LINE / 2)
            cuts[cap.top].append(y_top)

            y_cap = tech.snap_up(max(y_cap + top_box[3] + R("capm.2b") + 2 * R("capm.3"),
                                     y_top + LINE / 2 + R("m4.5ab") - bot_box[1]))

    # risers, each from its lowest via to its highest
    for net in risers:
        ys = landings[net] + cuts[net]
        if not ys:
            raise LayoutError(f"net {net} has a riser but nothing reaches it")
        x = column[net]
        low, high = min(ys) - RISER_END, max(ys) + RISER_END
        if high - low < RISER_LEAST:
            middle = (low + high) / 2
            low, high = middle - RISER_LEAST / 2, middle + RISER_LEAST / 2
        box = cell.box("met3", x - RISER / 2, low, x + RISER / 2, high)
        for y in cuts[net]:
            _via3(cell, x, y)
        if net in ports:
            cell.label(net, "met3", box)
    return cell
