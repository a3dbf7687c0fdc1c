import argparse
import math
import re
import sys
from pathlib import Path

from cumulatecells.prims import mim

_PARAMETER = re.compile(r"\b([wl])=(\S+)", re.I)


class HandError(ValueError):
    pass


def _piece(name, net):
    # an extracted net keeps its name, and its other pieces are NET__something
    return name == net or name.startswith(net + "__")


def _value(text, line):
    try:
        value = mim.spice_number(text)
    except mim.LayoutError:
        raise HandError(f"cannot read the value {text!r} in: {line}") from None
    if not math.isfinite(value) or value < 0:
        raise HandError(f"the value {text!r} is no capacitance, in: {line}")
    return value


def membrane_capacitance(netlist, net="VMEM"):
    """The capacitance on net in F of an extracted membrane cell: its MIM at the kit's typical value,
    plus every wiring capacitor from a piece of net to another node."""
    capacitors, wiring = [], 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        if fields[0][0] in "Xx" and any("cap_mim_m3_1" in field for field in fields):
            if len(fields) < 4 or not _piece(fields[1], net):
                continue
            sizes = {key.lower(): value for key, value in _PARAMETER.findall(line)}
            if set(sizes) != {"w", "l"}:
                raise HandError(f"the capacitor has no w and l, in: {line}")
            capacitors.append(mim.capacitance(_value(sizes["w"], line), _value(sizes["l"], line)))
        elif fields[0][0] in "Cc":
            if len(fields) < 4:
                raise HandError(f"a capacitor needs two nodes and a value, in: {line}")
            if _piece(fields[1], net) != _piece(fields[2], net):
                wiring += _value(fields[3], line)
    if len(capacitors) != 1:
        raise HandError(f"{len(capacitors)} cap_mim_m3_1 capacitors have their top plate on {net}, not one")
    return capacitors[0] + wiring


def period(capacitance, vtrip, vreset, iin, ileak, t_spike, t_delay):
    """T = C (VTRP_hi - V_reset) / (IIN - ILEAK) + t_spike + tpd_rise, in s."""
    net = iin - ileak
    if not net > 0:
        raise HandError(f"IIN - ILEAK = {net:g} A charges no membrane")
    if not vtrip > vreset:
        raise HandError(f"the upper trip point {vtrip:g} V is not above the reset level {vreset:g} V")
    return capacitance * (vtrip - vreset) / net + t_spike + t_delay


def energy(capacitance, vtrip, vreset, vdd, static_current, period_s):
    """Supply energy of one spike in J: the membrane's charge from VDD and the static current over T."""
    return capacitance * (vtrip - vreset) * vdd + static_current * vdd * period_s


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cumulatecells.blocks.lif_neuron.hand")
    parser.add_argument("netlist", help="the extracted membrane cell, as signoff extract writes it")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        farads = membrane_capacitance(text)
    except (OSError, HandError) as error:
        print(f"FAIL hand: {error}", file=sys.stderr)
        return 1
    print(f"membrane_ff = {farads * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
