from dataclasses import replace

from cumulatecells import blocks, prims
from cumulatecells.blocks.lif_neuron import cc_membrane, cc_one_shot
from cumulatecells.blocks.firing_comparator.sizes import ALPHA_RANGE, DEFAULT_POINT, POINTS


def cc_input_pair():
    pair = prims.diff_pair("nfet_01v8", w=4.0, l=1.0, fingers=4, pattern="ABBA", dummies=True)
    return prims.guard_ring(pair, tap="psub", name="cc_input_pair")


def cc_load_mirror():
    load = prims.mirror("pfet_01v8", w=2.0, l=2.0, ratio=(1, 1), dummies=True)
    return prims.guard_ring(load, tap="nwell", name="cc_load_mirror")


def firing_comparator(point=DEFAULT_POINT):
    return blocks.firing_comparator(point=point).layout()


CELLS = {
    "cc_input_pair": cc_input_pair,
    "cc_load_mirror": cc_load_mirror,
    "firing_comparator": firing_comparator,
    "cc_membrane": cc_membrane,
    "cc_one_shot": cc_one_shot,
    "lif_neuron": lambda: blocks.lif_neuron().layout(),
}


# corner cases of the primitives: least sizes, odd fingers, other patterns and ratios
_VARIANTS = [
    ("pv_nmos_least", lambda: prims.mos("nfet_01v8", 0.42, 0.15, 1, False), "psub"),
    ("pv_nmos_one", lambda: prims.mos("nfet_01v8", 0.5, 0.15, 1, True), "psub"),
    ("pv_nmos_odd", lambda: prims.mos("nfet_01v8", 1.0, 0.5, 3, True), "psub"),
    ("pv_nmos_wide", lambda: prims.mos("nfet_01v8", 10.0, 0.15, 2, True), "psub"),
    ("pv_pmos_least", lambda: prims.mos("pfet_01v8", 0.42, 0.15, 2, True), "nwell"),
    ("pv_npair_ab", lambda: prims.diff_pair("nfet_01v8", 0.42, 0.15, 2, "AB", True), "psub"),
    ("pv_npair_baab", lambda: prims.diff_pair("nfet_01v8", 1.0, 0.15, 4, "BAAB", True), "psub"),
    ("pv_npair_plain", lambda: prims.diff_pair("nfet_01v8", 1.0, 0.3, 2, "AB", False), "psub"),
    ("pv_ppair_abba", lambda: prims.diff_pair("pfet_01v8", 2.0, 0.5, 8, "ABBA", True), "nwell"),
    ("pv_pmirror_1x2", lambda: prims.mirror("pfet_01v8", 0.42, 0.15, (1, 2), True), "nwell"),
    ("pv_pmirror_long", lambda: prims.mirror("pfet_01v8", 1.0, 8.0, (2, 2), True), "nwell"),
    ("pv_nmirror_2x3", lambda: prims.mirror("nfet_01v8", 1.5, 1.0, (2, 3), True), "psub"),
    ("pv_nmirror_1x8", lambda: prims.mirror("nfet_01v8", 0.5, 0.2, (1, 8), False), "psub"),
]


def _ringed(name, make, tap):
    return lambda: prims.guard_ring(make(), tap=tap, name=name)


VARIANTS = {name: _ringed(name, make, tap) for name, make, tap in _VARIANTS}
# the MIM capacitor at its least size, square and as the longest oblong that the kit admits
VARIANTS["pv_mim_least"] = lambda: prims.mim_cap(2.0, 2.0, name="pv_mim_least")
VARIANTS["pv_mim_square"] = lambda: prims.mim_cap(10.0, 10.0, name="pv_mim_square")
VARIANTS["pv_mim_oblong"] = lambda: prims.mim_cap(2.0, 30.0, name="pv_mim_oblong")
# the block at half the bias current, whose unit devices and decision devices stretch
VARIANTS["pv_block_5u"] = lambda: blocks.firing_comparator(ibias=5e-6).layout("pv_block_5u")
# the cross pair at 1.175 um, as the doubled_cross_ratio fault draws it
VARIANTS["pv_block_wide_cross"] = lambda: blocks.firing_comparator(
    point=replace(POINTS[DEFAULT_POINT], name="wide_cross", alpha=2.8)).layout("pv_block_wide_cross")
# the widest block admitted: the highest ibias within the current row and the highest alpha
VARIANTS["pv_block_top"] = lambda: blocks.firing_comparator(
    ibias=10.5e-6, point=replace(POINTS[DEFAULT_POINT], name="top", alpha=ALPHA_RANGE[1])).layout("pv_block_top")
