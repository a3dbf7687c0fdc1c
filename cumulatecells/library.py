from cumulatecells import prims


def cc_input_pair():
    pair = prims.diff_pair("nfet_01v8", w=4.0, l=1.0, fingers=4, pattern="ABBA", dummies=True)
    return prims.guard_ring(pair, tap="psub", name="cc_input_pair")


def cc_load_mirror():
    load = prims.mirror("pfet_01v8", w=2.0, l=2.0, ratio=(1, 1), dummies=True)
    return prims.guard_ring(load, tap="nwell", name="cc_load_mirror")


CELLS = {
    "cc_input_pair": cc_input_pair,
    "cc_load_mirror": cc_load_mirror,
}
