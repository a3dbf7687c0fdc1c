import os
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005
DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    deck: str
    text: str


_RULES = [
    # klayout deck
    Rule("difftap.1", 0.15, "klayout", "diff width"),
    Rule("difftap.3", 0.27, "klayout", "diff and tap spacing"),
    Rule("poly.1a", 0.15, "klayout", "poly width"),
    Rule("poly.2", 0.21, "klayout", "poly spacing"),
    Rule("npc.1", 0.27, "klayout", "npc width"),
    Rule("npc.2", 0.27, "klayout", "npc spacing"),
    Rule("nsdm.1", 0.38, "klayout", "nsdm spacing"),
    Rule("nsdm.2", 0.38, "klayout", "nsdm width"),
    Rule("psdm.1", 0.38, "klayout", "psdm spacing"),
    Rule("psdm.2", 0.38, "klayout", "psdm width"),
    Rule("licon.2", 0.17, "klayout", "licon spacing"),
    Rule("licon.3", 0.17, "klayout", "licon width"),
    Rule("licon.4", 0.09, "klayout", "licon on diff to npc spacing"),
    Rule("li.1", 0.17, "klayout", "li width"),
    Rule("li.3", 0.17, "klayout", "li spacing"),
    Rule("li.5", 0.08, "klayout", "li enclosure of licon on two adjacent edges"),
    Rule("li.6", 0.0561, "klayout", "li area"),
    Rule("ct.1_a", 0.17, "klayout", "mcon size"),
    Rule("ct.2", 0.19, "klayout", "mcon spacing"),
    Rule("m1.1", 0.14, "klayout", "met1 width"),
    Rule("m1.2", 0.14, "klayout", "met1 spacing"),
    Rule("791_m1.4", 0.03, "klayout", "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "klayout", "met1 enclosure of mcon on two adjacent edges"),
    Rule("m1.6", 0.083, "klayout", "met1 area"),
    Rule("via.1a_a", 0.15, "klayout", "via size"),
    Rule("via.2", 0.17, "klayout", "via spacing"),
    Rule("via.4a", 0.055, "klayout", "met1 enclosure of via"),
    Rule("via.5a", 0.085, "klayout", "met1 enclosure of via on two adjacent edges"),
    Rule("m2.1", 0.14, "klayout", "met2 width"),
    Rule("m2.2", 0.14, "klayout", "met2 spacing"),
    Rule("m2.4", 0.055, "klayout", "met2 enclosure of via"),
    Rule("m2.5", 0.085, "klayout", "met2 enclosure of via on two adjacent edges"),
    Rule("m2.6", 0.0676, "klayout", "met2 area"),
    Rule("via2.1a_a", 0.2, "klayout", "via2 size"),
    Rule("via2.2", 0.2, "klayout", "via2 spacing"),
    Rule("via2.4", 0.04, "klayout", "met2 enclosure of via2"),
    Rule("via2.5", 0.085, "klayout", "met2 enclosure of via2 on two adjacent edges"),
    Rule("m3.1", 0.3, "klayout", "met3 width"),
    Rule("m3.2", 0.3, "klayout", "met3 spacing"),
    Rule("m3.3cd", 0.4, "klayout", "met3 spacing to a met3 wider than 3 um"),
    Rule("m3.4", 0.065, "klayout", "met3 enclosure of via2"),
    Rule("m3.6", 0.24, "klayout", "met3 area"),
    Rule("via3.1_a", 0.2, "klayout", "via3 size"),
    Rule("via3.2", 0.2, "klayout", "via3 spacing"),
    Rule("via3.4", 0.06, "klayout", "met3 enclosure of via3"),
    Rule("via3.5", 0.09, "klayout", "met3 enclosure of via3 on two adjacent edges"),
    Rule("m4.1", 0.3, "klayout", "met4 width"),
    Rule("m4.2", 0.3, "klayout", "met4 spacing"),
    Rule("m4.3", 0.065, "klayout", "met4 enclosure of via3"),
    Rule("m4.5ab", 0.4, "klayout", "met4 spacing to a met4 wider than 3 um"),
    Rule("capm.1", 1.0, "klayout", "capm width"),
    Rule("capm.2a", 0.84, "klayout", "capm spacing"),
    Rule("capm.2b", 1.2, "klayout", "spacing between met3 bottom plates, each capm grown by capm.3"),
    Rule("capm.3", 0.14, "klayout", "met3 enclosure of capm"),
    Rule("capm.4", 0.14, "klayout", "capm enclosure of via3"),
    Rule("capm.5", 0.14, "klayout", "capm spacing to via3"),
    Rule("nwell.1", 0.84, "klayout", "nwell width"),
    Rule("nwell.2a", 1.27, "klayout", "nwell spacing"),
    # magic full rules
    Rule("poly.4", 0.075, "magic", "poly spacing to diffusion"),
    Rule("poly.7", 0.25, "magic", "diffusion overhang of a gate"),
    Rule("poly.8", 0.13, "magic", "poly overhang of a gate"),
    Rule("licon.5a", 0.04, "magic", "diffusion overlap of a diffusion contact"),
    Rule("licon.5c", 0.06, "magic", "diffusion overlap of a diffusion contact in one direction"),
    Rule("licon.7", 0.12, "magic", "tap overlap of a tap contact in one direction"),
    Rule("licon.8", 0.05, "magic", "poly overlap of a poly contact"),
    Rule("licon.8a", 0.08, "magic", "poly overlap of a poly contact in one direction"),
    Rule("licon.9+psdm.5a", 0.235, "magic", "poly contact spacing to p diffusion"),
    Rule("licon.11", 0.055, "magic", "diffusion contact to gate"),
    Rule("licon.14", 0.19, "magic", "poly contact spacing to diffusion"),
    Rule("diff/tap.8", 0.18, "magic", "nwell overlap of p diffusion"),
    Rule("diff/tap.9", 0.34, "magic", "n diffusion spacing to nwell"),
    Rule("diff/tap.10", 0.18, "magic", "nwell overlap of n tap"),
    Rule("diff/tap.11", 0.13, "magic", "p tap spacing to nwell"),
    Rule("nsd.5a", 0.125, "magic", "implant overlap of diffusion across a butted junction"),
    Rule("npc.grow", 0.1, "magic", "npc grown around a poly contact by Magic's GDS output"),
    Rule("capm.11", 1.34, "magic", "capm spacing to met3 that is not its own bottom plate"),
]

RULES = {rule.name: rule for rule in _RULES}


def rule(name):
    return RULES[name].value


@dataclass(frozen=True)
class Device:
    kind: str
    model: str
    implant: str
    tap_implant: str
    well: bool
    w_min: float
    l_min: float
    w_max: float
    l_max: float


# the kit's binned models of both devices end at W = 100 um and L = 100 um
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "nsdm", "psdm", False, 0.42, 0.15, 100.0, 100.0),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "psdm", "nsdm", True, 0.42, 0.15, 100.0, 100.0),
}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    return round((int(steps) + 1) * GRID, 6)


def kit_file(*parts, root=None):
    """A path under the kit's libs.tech, in root or else in $PDK_ROOT."""
    return Path(root or os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / Path(*parts)
