import numbers
from dataclasses import dataclass

from cumulatecells import tech
from cumulatecells.prims.cell import Cell, LayoutError, Transistor

R = tech.rule
CONTACT = R("licon.3")
CONTACT_PITCH = R("licon.3") + R("licon.2")
MCON = R("ct.1_a")
MCON_PITCH = R("ct.1_a") + R("ct.2")
VIA = R("via.1a_a")
INNER_STRIP = tech.snap_up(2 * R("licon.11") + CONTACT)
OUTER_STRIP = tech.snap_up(max(R("licon.11") + CONTACT + R("licon.5c"), R("poly.7")))
GATE_END = R("poly.8")
BAR_GAP = tech.snap_up(R("poly.8") + R("poly.2"))
BAR = tech.snap_up(CONTACT + 2 * R("licon.8a"))
STUB = tech.snap_up(VIA + 2 * R("via.4a"))
STUB_END = R("via.5a")
TRACK = tech.snap_up(VIA + 2 * R("m2.4"))
TRACK_PITCH = tech.snap_up(TRACK + R("m2.2") + 0.06)
TRACK_CLEAR = 0.3
LI_MIN = tech.snap_up(R("li.6") / R("li.1")) + 0.005
PAD = tech.snap_up(CONTACT + 2 * R("licon.8"))
# from an end strip to the contact of a bar that runs out past it, clear of a stub beside that strip
END_REACH = tech.snap_up(STUB + R("m1.2") + 0.06)


@dataclass
class Finger:
    gate: str
    dummy: bool = False
    device: str = ""


def _contacts(length, size, pitch, end):
    usable = length - 2 * end
    if usable < size - 1e-9:
        raise LayoutError(f"{length} um leaves no room for a {size} um cut")
    count = int((usable - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch + size
    start = tech.snap((length - span) / 2)
    return [round(start + index * pitch, 6) for index in range(count)]


@dataclass(frozen=True)
class Pin:
    """Where a stub of net leaves the row: at x, from y, towards side."""
    net: str
    side: str
    x: float
    y: float


def build_row(cell: Cell, kind, w, l, fingers, strips, top, bottom, bulk, balance=(), local=True, ends=None):
    # with local=False the cell gets no stubs, met2 or terminals; the block routes from the pins.
    # l is one length or one for each finger; ends maps a gate net to "left" or "right", where
    # its bar's strap runs out past the row's end strip to a contact of its own
    device = tech.DEVICES[kind]
    if len(strips) != len(fingers) + 1:
        raise LayoutError("a row needs one strip more than it has gates")
    lengths = [l] * len(fingers) if isinstance(l, numbers.Real) else list(l)
    if len(lengths) != len(fingers):
        raise LayoutError("a row needs one length for each finger")
    ends = dict(ends or {})
    if set(ends.values()) - {"left", "right"}:
        raise LayoutError(f"a bar runs out to the left or the right, not {sorted(set(ends.values()))}")
    side = {}
    for net in top:
        side[net] = "top"
    for net in bottom:
        if net in side:
            raise LayoutError(f"net {net} has tracks on both sides")
        side[net] = "bottom"
    for net in strips:
        if net not in side:
            raise LayoutError(f"strip net {net} has no track")

    gate_nets = [finger.gate for finger in fingers if not finger.dummy]
    bar_side = {}
    for net in dict.fromkeys(gate_nets):
        if net not in side:
            raise LayoutError(f"gate net {net} has no track")
        bar_side[net] = side[net]
    for where in ("top", "bottom"):
        spans = sorted((min(i for i, f in enumerate(fingers) if f.gate == net and not f.dummy),
                        max(i for i, f in enumerate(fingers) if f.gate == net and not f.dummy))
                       for net in bar_side if bar_side[net] == where)
        if any(right[0] <= left[1] for left, right in zip(spans, spans[1:])):
            raise LayoutError(f"the gate bars on the {where} side of the row cross each other's fingers")

    # strip and gate positions
    x = 0.0
    strip_x = []
    gate_x = []
    for index in range(len(strips)):
        width = OUTER_STRIP if index in (0, len(strips) - 1) else INNER_STRIP
        strip_x.append((x, x + width))
        x += width
        if index < len(fingers):
            gate_x.append((x, x + lengths[index]))
            x = tech.snap(x + lengths[index])
    row_right = x

    columns = []
    for index, (x0, x1) in enumerate(strip_x):
        if index == 0:
            center = x1 - R("licon.11") - CONTACT / 2
        elif index == len(strips) - 1:
            center = x0 + R("licon.11") + CONTACT / 2
        else:
            center = (x0 + x1) / 2
        columns.append(tech.snap(center))

    cell.box("diff", 0, 0, row_right, w)
    grow = R("nsd.5a")
    cell.box(device.implant, -grow, -grow, row_right + grow, w + grow)
    if device.well:
        well = R("diff/tap.8")
        cell.box("nwell", -well, -well, row_right + well, w + well)

    # diffusion contacts, li strips and mcons
    contact_y = _contacts(w, CONTACT, CONTACT_PITCH, R("licon.5c"))
    li_y0 = contact_y[0] - R("li.5")
    li_y1 = contact_y[-1] + CONTACT + R("li.5")
    if li_y1 - li_y0 < LI_MIN:
        extra = tech.snap_up((LI_MIN - (li_y1 - li_y0)) / 2)
        li_y0 -= extra
        li_y1 += extra
    mcon_y = [li_y0 + y for y in _contacts(li_y1 - li_y0, MCON, MCON_PITCH, 0.0)]
    half = CONTACT / 2
    for center in columns:
        for y in contact_y:
            cell.box("licon", center - half, y, center + half, y + CONTACT)
        cell.box("li", center - half, li_y0, center + half, li_y1)
        for y in mcon_y:
            cell.box("mcon", center - MCON / 2, y, center + MCON / 2, y + MCON)
    stub_low = mcon_y[0] - R("m1.5")
    stub_high = mcon_y[-1] + MCON + R("m1.5")

    # gate bars
    bars = {}
    for net, where in bar_side.items():
        if where == "top":
            bars[net] = (w + BAR_GAP, w + BAR_GAP + BAR)
        else:
            bars[net] = (-BAR_GAP - BAR, -BAR_GAP)
    has_dummy = any(finger.dummy for finger in fingers)
    top_edge = w + BAR_GAP + BAR if "top" in bar_side.values() else w + GATE_END
    bottom_edge = -BAR_GAP - BAR if ("bottom" in bar_side.values() or has_dummy) else -GATE_END

    for finger, (x0, x1) in zip(fingers, gate_x):
        low, high = -GATE_END, w + GATE_END
        if not finger.dummy:
            bar = bars[finger.gate]
            low, high = min(low, bar[0]), max(high, bar[1])
        else:
            low = -BAR_GAP - BAR
        cell.box("poly", x0, low, x1, high)

    pins = [Pin(net, side[net], center, stub_low if side[net] == "top" else stub_high)
            for center, net in zip(columns, strips)]

    npc = {"top": [], "bottom": []}
    straps = {"top": [], "bottom": []}
    bar_info = {}
    taken = set()
    for net, (y0, y1) in bars.items():
        where = bar_side[net]
        spans = [gate_x[i] for i, finger in enumerate(fingers) if not finger.dummy and finger.gate == net]
        shortest = min(lengths[i] for i, finger in enumerate(fingers) if not finger.dummy and finger.gate == net)
        extend = max(0.0, tech.snap_up(R("licon.8") - (shortest - CONTACT) / 2))
        bar_x0, bar_x1 = spans[0][0] - extend, spans[-1][1] + extend
        cell.box("poly", bar_x0, y0, bar_x1, y1)
        cy0 = y0 + R("licon.8a")
        licon_x = [tech.snap((g0 + g1) / 2) for g0, g1 in spans]
        for center in licon_x:
            cell.box("licon", center - half, cy0, center + half, cy0 + CONTACT)
            npc[where].append(center)
        strap_x0 = licon_x[0] - half - R("li.5")
        strap_x1 = licon_x[-1] + half + R("li.5")

        # the bar joins its own drain where that drain runs past it (its strap reaches out
        # to the nearest such drain), else it gets stubs on columns whose nets leave the other way
        joined = [c for c, s in zip(columns, strips) if s == net and side[s] == where]
        away = [c for c, s in zip(columns, strips) if side[s] != where and c not in taken]
        if net in ends:
            access = [tech.snap(columns[-1] + END_REACH if ends[net] == "right" else columns[0] - END_REACH)]
            joined = []
        elif joined:
            access = [c for c in joined if strap_x0 <= c - MCON / 2 and c + MCON / 2 <= strap_x1]
            if not access:
                access = [min(joined, key=lambda c: min(abs(c - bar_x0), abs(c - bar_x1)))]
        else:
            access = [c for c in away if bar_x0 <= c <= bar_x1]
            if not away:
                # no column leaves the other way: the strap runs on past the row's last strip
                access = [tech.snap(max([columns[-1]] + [right for _, right, *_ in straps[where]])
                                    + STUB + R("m1.2"))]
            elif not access:
                access = [min(away, key=lambda c: min(abs(c - bar_x0), abs(c - bar_x1)))]
            elif not local:
                access = [access[len(access) // 2]]
            taken.update(access)
        strap_x0 = min(strap_x0, min(access) - MCON / 2)
        strap_x1 = max(strap_x1, max(access) + MCON / 2)
        cell.box("li", strap_x0, cy0, strap_x1, cy0 + CONTACT)
        straps[where].append((strap_x0, strap_x1, bar_x0, bar_x1, net))
        bar_info[net] = {"strap": (strap_x0, cy0, strap_x1, cy0 + CONTACT), "access": list(access),
                         "side": where}
        for center in access:
            cell.box("mcon", center - MCON / 2, cy0, center + MCON / 2, cy0 + MCON)
            if not joined:
                edge = cy0 - R("m1.5") if where == "top" else cy0 + MCON + R("m1.5")
                pins.append(Pin(net, where, center, edge))

    for where, found in straps.items():
        found.sort()
        for left, right in zip(found, found[1:]):
            if right[0] - left[1] < R("li.3") - 1e-9 or right[2] - left[3] < R("poly.2") - 1e-9:
                raise LayoutError(f"gate bars {left[4]} and {right[4]} on the {where} side are too close")

    # dummy ties below the row
    for index, finger in enumerate(fingers):
        if not finger.dummy:
            continue
        x0, x1 = gate_x[index]
        outer = 0 if index == 0 else len(strips) - 1
        pad = max(lengths[index], PAD)
        px0, px1 = (x1 - pad, x1) if outer == 0 else (x0, x0 + pad)
        y0, y1 = -BAR_GAP - BAR, -BAR_GAP
        cell.box("poly", px0, y0, px1, y1)
        center = tech.snap((px0 + px1) / 2)
        cy0 = y0 + R("licon.8a")
        cell.box("licon", center - half, cy0, center + half, cy0 + CONTACT)
        npc["bottom"].append(center)
        strip_center = columns[outer]
        cell.box("li", strip_center - half, y0, strip_center + half, li_y0 + 0.01)
        if outer == 0:
            cell.box("li", strip_center - half, y0, center + half, y1)
        else:
            cell.box("li", center - half, y0, strip_center + half, y1)

    grow = R("npc.grow")
    for where, centers in npc.items():
        if not centers:
            continue
        cy0 = (w + BAR_GAP if where == "top" else -BAR_GAP - BAR) + R("licon.8a")
        cell.box("npc", min(centers) - half - grow, cy0 - grow, max(centers) + half + grow, cy0 + CONTACT + grow)

    track_y = {}
    if local:
        track_y = _local_tracks(cell, pins, top, bottom, side, balance, top_edge, bottom_edge)

    # devices
    for index, finger in enumerate(fingers):
        left, right = strips[index], strips[index + 1]
        if finger.dummy:
            gate = left if index == 0 else right
            drain, source = left, right
        else:
            gate = finger.gate
            drain, source = (left, right) if side[left] == "top" else (right, left)
        cell.devices.append(Transistor(finger.device, drain, gate, source, bulk, device.model, w,
                                       lengths[index], finger.dummy))

    return {"columns": columns, "gates": gate_x, "strips": strip_x, "tracks": track_y, "pins": pins,
            "top_edge": top_edge, "bottom_edge": bottom_edge, "bars": bar_info, "nets": list(strips),
            "gate_nets": [None if f.dummy else f.gate for f in fingers],
            "stub": (stub_low, stub_high), "li": (li_y0, li_y1)}


def draw_stub(cell, x, y_from, via_y, end=None):
    """A met1 stub at x from y_from to a via at via_y; end, if given, is where the stub stops."""
    end = via_y if end is None else end
    reach = VIA / 2 + STUB_END
    if via_y > y_from:
        cell.box("met1", x - STUB / 2, y_from, x + STUB / 2, end + reach)
    else:
        cell.box("met1", x - STUB / 2, end - reach, x + STUB / 2, y_from)
    cell.box("via", x - VIA / 2, via_y - VIA / 2, x + VIA / 2, via_y + VIA / 2)


def _local_tracks(cell, pins, top, bottom, side, balance, top_edge, bottom_edge):
    track_y = {}
    base = top_edge + TRACK_CLEAR
    for index, net in enumerate(top):
        track_y[net] = tech.snap(base + index * TRACK_PITCH + TRACK / 2)
    base = bottom_edge - TRACK_CLEAR
    for index, net in enumerate(bottom):
        track_y[net] = tech.snap(base - index * TRACK_PITCH - TRACK / 2)

    # equal stub lengths for the nets of a balanced group
    stub_end = dict(track_y)
    for group in balance:
        if len({side[net] for net in group}) != 1:
            raise LayoutError(f"balanced nets {', '.join(group)} are not on one side")
        ends = [track_y[net] for net in group]
        far = max(ends) if side[group[0]] == "top" else min(ends)
        stub_end.update({net: far for net in group})

    for pin in pins:
        draw_stub(cell, pin.x, pin.y, track_y[pin.net], stub_end[pin.net])

    reach = VIA / 2 + R("m2.5")
    columns = sorted(pin.x for pin in pins)
    track_x0 = tech.snap(columns[0] - reach)
    track_x1 = tech.snap(columns[-1] + reach)
    for net, y in track_y.items():
        box = cell.box("met2", track_x0, y - TRACK / 2, track_x1, y + TRACK / 2)
        cell.label(net, "met2", box)
    return track_y
