from cumulatecells.prims.stack import Cap, Device, Group, Row, stack

N = "nfet_01v8"
P = "pfet_01v8"

MEMBRANE_PORTS = ("VMEM", "ILEAK", "RST", "ENI", "ENIB", "VSS")
ONE_SHOT_PORTS = ("FIRE", "EN", "IBIAS", "CBIAS", "ENI", "ENIB", "SPIKE", "RST", "VDD", "VSS")

# the membrane: 1 pF, the leak mirror with its switch and clamp, the reset
MEMBRANE_CAP = Cap("C1", 22.2, 22.2, "VMEM", "VSS")
MEMBRANE = [
    Device("MLSW", N, 0.42, 0.15, "ILEAK", "ENI", "NL", "VSS"),
    Device("MLCL", N, 0.42, 0.15, "NL", "ENIB", "VSS", "VSS"),
    Device("MLD", N, 2.0, 8.0, "NL", "NL", "VSS", "VSS"),
    Device("MLO", N, 2.0, 8.0, "VMEM", "NL", "VSS", "VSS"),
    Device("MRST", N, 1.0, 0.15, "VMEM", "RST", "VSS", "VSS"),
]


def membrane_groups():
    return [Group("psub", "VSS", [
        # the leak pair side by side on one VSS strip
        Row("leak", ("MLO", "MLD"), "VMEM"),
        (Row("switch", ("MLSW", "MLCL"), "ILEAK"), Row("reset", ("MRST",), "VMEM")),
    ])]


# the one-shot: bias split, delay on a MIM discharged by a copy of the bias, state latch, internal
# enable and drivers
DELAY_CAP = Cap("CD", 5.0, 5.0, "D", "VSS")
ONE_SHOT = [
    # bias split: the IBIAS pin is the diode's drain and gate, and the bias line. Each branch of the
    # mirror, the diode's too, reaches VSS through a switch of its own at its source, gated by ENI
    # with the full VDD and no body effect, so the pin needs only the diode's VGS. While ENI is low
    # the three sources are open, the pin takes no current and an external source that stays on
    # rises to its rail
    Device("MBN", N, 1.0, 4.0, "IBIAS", "IBIAS", "SBN", "VSS"),
    Device("MBSW", N, 1.0, 0.15, "SBN", "ENI", "VSS", "VSS"),
    Device("MBC", N, 1.0, 4.0, "PBN", "IBIAS", "SBC", "VSS"),
    Device("MBCS", N, 1.0, 0.15, "SBC", "ENI", "VSS", "VSS"),
    Device("MPD", P, 1.0, 2.0, "PBN", "PBN", "VDD", "VDD", fingers=2),
    Device("MPU", P, 0.42, 0.35, "PBN", "ENI", "VDD", "VDD"),
    Device("MPC", P, 1.0, 2.0, "CBIAS", "PBN", "VDD", "VDD", fingers=2),
    # delay: D idles at VDD and a copy of the bias discharges it while Q is high
    Device("MNT", N, 1.0, 4.0, "DSN", "IBIAS", "STN", "VSS"),
    Device("MNTS", N, 1.0, 0.15, "STN", "ENI", "VSS", "VSS"),
    Device("MNS", N, 1.0, 0.15, "D", "Q", "DSN", "VSS"),
    Device("MPP", P, 0.42, 0.35, "D", "Q", "VDD", "VDD"),
    Device("MPCL", P, 0.42, 0.35, "D", "ENI", "VDD", "VDD"),
    # R = not D with hysteresis: while R is high MIRNF lifts the NMOS stack's middle, so R snaps fully
    # high as D falls through the threshold and stays high until D is well up again. A plain inverter
    # here let D, R and Q settle at mid-supply with the latch half set
    Device("MIRP", P, 0.42, 0.35, "R", "D", "VDD", "VDD"),
    Device("MIRN2", N, 0.42, 0.15, "R", "D", "RN", "VSS"),
    Device("MIRN1", N, 0.42, 0.15, "RN", "D", "VSS", "VSS"),
    Device("MIRNF", N, 0.42, 0.35, "VDD", "R", "RN", "VSS"),
    # QB = nor(FIRE, Q)
    Device("MQBP1", P, 0.84, 0.35, "N1", "FIRE", "VDD", "VDD"),
    Device("MQBP2", P, 0.84, 0.35, "QB", "Q", "N1", "VDD"),
    Device("MQBN1", N, 0.42, 0.15, "QB", "FIRE", "VSS", "VSS"),
    Device("MQBN2", N, 0.42, 0.15, "QB", "Q", "VSS", "VSS"),
    # Q = nor(R, QB, ENIB)
    Device("MQP1", P, 0.84, 0.35, "N2", "ENIB", "VDD", "VDD"),
    Device("MQP2", P, 0.84, 0.35, "N3", "R", "N2", "VDD"),
    Device("MQP3", P, 0.84, 0.35, "Q", "QB", "N3", "VDD"),
    Device("MQN1", N, 0.42, 0.15, "Q", "R", "VSS", "VSS"),
    Device("MQN2", N, 0.42, 0.15, "Q", "QB", "VSS", "VSS"),
    Device("MQN3", N, 0.42, 0.15, "Q", "ENIB", "VSS", "VSS"),
    # ENIB = nor(EN, Q), ENI = not ENIB
    Device("MEP1", P, 0.84, 0.35, "N4", "EN", "VDD", "VDD"),
    Device("MEP2", P, 0.84, 0.35, "ENIB", "Q", "N4", "VDD"),
    Device("MEN1", N, 0.42, 0.15, "ENIB", "EN", "VSS", "VSS"),
    Device("MEN2", N, 0.42, 0.15, "ENIB", "Q", "VSS", "VSS"),
    Device("MEIP", P, 0.84, 0.35, "ENI", "ENIB", "VDD", "VDD"),
    Device("MEIN", N, 0.42, 0.15, "ENI", "ENIB", "VSS", "VSS"),
    # drivers
    Device("MQNP", P, 0.84, 0.35, "QN", "Q", "VDD", "VDD"),
    Device("MQNN", N, 0.42, 0.15, "QN", "Q", "VSS", "VSS"),
    Device("MSP", P, 2.0, 0.35, "SPIKE", "QN", "VDD", "VDD"),
    Device("MSN", N, 1.0, 0.15, "SPIKE", "QN", "VSS", "VSS"),
    Device("MRP", P, 1.0, 0.35, "RST", "QN", "VDD", "VDD"),
    Device("MRN", N, 0.5, 0.15, "RST", "QN", "VSS", "VSS"),
]


def one_shot_groups():
    nmos = Group("psub", "VSS", [
        (Row("n_mirror", ("MBC", "MBCS", "MBSW", "MBN"), "PBN"), Row("n_sink", ("MNTS", "MNT", "MNS"), "VSS"),
         Row("n_spike", ("MSN",), "SPIKE"), Row("n_reset", ("MRN",), "RST")),
        (Row("n_enable_nor", ("MQNN", "MEN2", "MEN1"), "QN"), Row("n_q", ("MQN3", "MQN1", "MQN2"), "VSS"),
         Row("n_qb", ("MQBN1", "MQBN2"), "QB"), Row("n_enable", ("MEIN",), "ENI"),
         Row("n_invert", ("MIRN2", "MIRN1"), "R"), Row("n_lift", ("MIRNF",), "VDD")),
    ])
    pmos = Group("nwell", "VDD", [
        (Row("p_enable", ("MEIP", "MQNP"), "ENI"), Row("p_enable_nor", ("MEP1", "MEP2"), "VDD"),
         Row("p_q", ("MQP1", "MQP2", "MQP3"), "VDD"), Row("p_qb", ("MQBP1", "MQBP2"), "VDD"),
         Row("p_delay", ("MPP", "MPCL"), "VDD"), Row("p_reset_in", ("MIRP",), "R"), Row("p_spike", ("MSP",), "SPIKE"),
         Row("p_reset", ("MRP",), "RST"), Row("p_pull", ("MPU",), "PBN")),
        # the copy into the comparator round the diode
        Row("p_mirror", ("MPC", "MPD", "MPD", "MPC"), "CBIAS", dummies="both"),
    ])
    return [nmos, pmos]


def cc_membrane(name="cc_membrane"):
    return stack(name, list(MEMBRANE_PORTS), MEMBRANE, membrane_groups(), [MEMBRANE_CAP])


def cc_one_shot(name="cc_one_shot"):
    return stack(name, list(ONE_SHOT_PORTS), ONE_SHOT, one_shot_groups(), [DELAY_CAP])
