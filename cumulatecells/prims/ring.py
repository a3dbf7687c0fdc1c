from cumulatecells import tech
from cumulatecells.prims.cell import Cell, LayoutError

R = tech.rule
WIDTH = tech.snap_up(R("licon.3") + 2 * 0.085)
MARGIN = 0.3
TAPS = ("psub", "nwell")
IN_WELL = {device.model: device.well for device in tech.DEVICES.values()}


def _along(start, stop, size, pitch):
    usable = stop - start
    if usable < size:
        return []
    count = int((usable - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch + size
    first = tech.snap(start + (usable - span) / 2)
    return [round(first + index * pitch, 6) for index in range(count)]


def guard_ring(cell, tap="psub", net="B", name=None):
    """A closed tap ring around cell, strapped on li and met1, labelled net."""
    if tap not in TAPS:
        raise LayoutError(f"unknown tap {tap!r}; known taps: {', '.join(TAPS)}")
    if not isinstance(cell, Cell):
        raise LayoutError("guard_ring takes a cell made by cumulatecells.prims")
    if cell.guard:
        raise LayoutError(f"{cell.name} has a {cell.guard} guard ring round it already")
    if any(device.model not in IN_WELL for device in cell.devices):
        raise LayoutError("guard_ring goes round transistors only")
    if tap == "nwell" and not all(IN_WELL[device.model] for device in cell.devices):
        raise LayoutError("an nwell ring would put the NMOS devices of this cell in the well")
    if tap == "psub" and any(IN_WELL[device.model] for device in cell.devices):
        raise LayoutError("a psub ring would leave the n-well of the PMOS devices of this cell floating")

    ring = Cell(name or f"{cell.name}_{tap}_ring", list(cell.ports), guard=tap)
    ring.devices = list(cell.devices)
    ring.place(cell)
    for terminal in cell.terminals.values():
        ring.box(terminal.layer, *terminal.box)
        ring.label(terminal.name, terminal.layer, terminal.box)
    if net not in ring.ports:
        ring.ports.append(net)

    sides = draw_ring(ring, cell.bbox, tap)
    ring.label(net, "met1", sides["left"])
    return ring


def draw_ring(ring, box, tap, strapped=("bottom", "top", "left", "right"), pitch=None):
    # an unstrapped side keeps its tap and li only, so a block's met1 may cross it
    x0, y0, x1, y1 = box
    inner = (tech.snap(x0 - MARGIN), tech.snap(y0 - MARGIN), tech.snap(x1 + MARGIN), tech.snap(y1 + MARGIN))
    ix0, iy0, ix1, iy1 = inner
    ox0, oy0, ox1, oy1 = ix0 - WIDTH, iy0 - WIDTH, ix1 + WIDTH, iy1 + WIDTH
    sides = {
        "bottom": (ox0, oy0, ox1, iy0),
        "top": (ox0, iy1, ox1, oy1),
        "left": (ox0, oy0, ix0, oy1),
        "right": (ix1, oy0, ox1, oy1),
    }
    implant = "psdm" if tap == "psub" else "nsdm"
    grow = R("nsd.5a")
    for where, side in sides.items():
        for layer in ("tap", "li", "met1") if where in strapped else ("tap", "li"):
            ring.box(layer, *side)
        ring.box(implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

    # cuts along each side, clear of the corners
    half = R("licon.3") / 2
    mhalf = R("ct.1_a") / 2
    licon_pitch = max(R("licon.3") + R("licon.2"), pitch or 0)
    mcon_pitch = max(R("ct.1_a") + R("ct.2"), pitch or 0)
    mid_bottom, mid_top = oy0 + WIDTH / 2, iy1 + WIDTH / 2
    mid_left, mid_right = ox0 + WIDTH / 2, ix1 + WIDTH / 2
    for size, step, layer, h in ((R("licon.3"), licon_pitch, "licon", half), (R("ct.1_a"), mcon_pitch, "mcon", mhalf)):
        for x in _along(ix0, ix1, size, step):
            for where, mid in (("bottom", mid_bottom), ("top", mid_top)):
                if layer == "licon" or where in strapped:
                    ring.box(layer, x, mid - h, x + size, mid + h)
        for y in _along(iy0 + 0.1, iy1 - 0.1, size, step):
            for where, mid in (("left", mid_left), ("right", mid_right)):
                if layer == "licon" or where in strapped:
                    ring.box(layer, mid - h, y, mid + h, y + size)

    if tap == "nwell":
        well = R("diff/tap.10")
        ring.box("nwell", ox0 - well, oy0 - well, ox1 + well, oy1 + well)
    return sides
