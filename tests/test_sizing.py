import json
import math
import shutil
from pathlib import Path

import pytest

from cumulatecells.blocks.firing_comparator import sizes, sizing

CASES = Path(__file__).parent / "cases"
REPORT = CASES / "sizing_report"


# hand calculations of each kind of predicted figure

def test_thermal_voltage_at_27_c():
    assert sizing.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


def test_trip_point_in_weak_inversion_is_n_ut_ln_alpha():
    # VTRP = n UT ln(alpha) = 1.3 * 25.865 mV * ln(1.4) = 11.31 mV, so VH = 22.63 mV
    ut = sizing.thermal_voltage(27)
    trip = sizing.trip_point(1.4, tail=1e-12, specific=1e-6, slope=1.3, ut=ut)
    assert trip == pytest.approx(11.314e-3, rel=5e-3)


def test_trip_point_grows_with_inversion():
    ut = sizing.thermal_voltage(27)
    weak = sizing.trip_point(1.4, 1e-12, 1e-6, 1.3, ut)
    moderate = sizing.trip_point(1.4, 6e-6, 1e-6, 1.3, ut)
    assert moderate > 1.2 * weak


def test_preamp_lag_is_tau_times_the_settling_log():
    # tau = C / gm = 30 fF / 25 uS = 1.2 ns; fraction 0.2 to 0.8 past 0.6: 1.2 ns * ln(3)
    tau = 30e-15 / 25e-6
    assert sizing.preamp_lag(tau, 0.2, 0.8, 0.6) == pytest.approx(1.3183e-9, rel=1e-3)
    assert sizing.preamp_lag(tau, 0.8, 0.2, 0.4) == pytest.approx(1.3183e-9, rel=1e-3)


@pytest.mark.parametrize("before, after, trip", [(0.2, 0.8, 0.85), (0.2, 0.8, 0.1), (0.8, 0.2, 0.9)])
def test_preamp_lag_refuses_a_trip_outside_the_swing(before, after, trip):
    with pytest.raises(sizing.SizingError):
        sizing.preamp_lag(1e-9, before, after, trip)


def test_ramp_time_by_hand():
    # a step of current: t = Q / I; a current rising with tau delivers I tau (1 + e^-2) by 2 tau
    assert sizing.ramp_time(5e-15, 5e-6, 0.0) == pytest.approx(1e-9, rel=1e-6)
    tau = 1e-9
    charge = 5e-6 * tau * (1 + math.exp(-2))
    assert sizing.ramp_time(charge, 5e-6, tau) == pytest.approx(2e-9, rel=1e-6)


def test_ramp_time_without_current_fails():
    with pytest.raises(sizing.SizingError):
        sizing.ramp_time(1e-15, 0.0, 1e-9)


def test_regeneration_by_hand():
    # tau = 10 fF / (0.4 * 20 uS) = 1.25 ns; dVi = 0.5 uA * tau / 10 fF = 62.5 mV; t = tau ln(1 V / 125 mV)
    assert sizing.regeneration(10e-15, 1.4, 20e-6, 1.0, 0.5e-6) == pytest.approx(2.5993e-9, rel=1e-3)


def test_regeneration_is_absent_when_the_node_slews_past_half_its_swing():
    assert sizing.regeneration(10e-15, 1.4, 20e-6, 1.0, 5e-6) == 0.0


def test_driver_time_is_c_dv_over_i():
    # 53.5 fF through half of 1.8 V at 160 uA: 0.301 ns
    assert sizing.slew(53.5e-15, 0.9, 160e-6) == pytest.approx(0.3009e-9, rel=1e-3)
    with pytest.raises(sizing.SizingError):
        sizing.slew(53.5e-15, 0.9, 0.0)


def test_active_current_is_the_unit_budget():
    # e1: 1 + 5 + 2 * 5 + 3 = 19 units of 1.25 uA
    assert sizes.active_current(10e-6, "e1") == pytest.approx(23.75e-6)


def test_ekv_round_trip_and_limits():
    for v in (-10.0, 0.0, 3.0, 20.0):
        assert sizing.ekv_inverse(sizing.ekv(v)) == pytest.approx(v, abs=1e-6)
    assert sizing.ekv_gm_id(-20) == pytest.approx(1.0, abs=1e-3)
    # strong inversion: gm / ID n UT = 2 / v
    assert sizing.ekv_gm_id(100) == pytest.approx(0.02, rel=0.02)
    assert sizing.ekv_overdrive(sizing.ekv_gm_id(4.0)) == pytest.approx(4.0, abs=1e-6)
    with pytest.raises(sizing.SizingError):
        sizing.ekv_overdrive(1.2)
    with pytest.raises(sizing.SizingError):
        sizing.ekv_inverse(0.0)


def test_transistor_from_its_operating_point():
    # weak inversion: gm / ID = 1 / (n UT), so the specific current is far above the current
    ut = sizing.thermal_voltage(27)
    device = sizing.Transistor.at({"id": 1e-6, "gm": 0.95e-6 / (1.25 * ut), "gmbs": 0.25 * 0.95e-6 / (1.25 * ut)}, ut)
    assert device.slope == pytest.approx(1.25)
    assert device.current < device.specific
    assert device.gm(2e-6) == pytest.approx(2 * 0.95e-6 / (1.25 * ut), rel=0.05)
    with pytest.raises(sizing.SizingError):
        sizing.Transistor.at({"id": 0.0, "gm": 1e-6, "gmbs": 0.0}, ut)
    with pytest.raises(sizing.SizingError):
        sizing.Transistor.at({"id": 1e-6, "gm": float("nan"), "gmbs": 0.0}, ut)


POINT = {"cgg": 6.0e-15, "cgd": -0.1e-15, "cgs": -5.0e-15, "cdg": -2.0e-15, "cdd": 0.2e-15, "cds": 1.5e-15,
         "csg": -3.0e-15, "csd": 0.1e-15, "css": 4.0e-15, "capbd": 0.5e-15, "capbs": 0.7e-15,
         "cgdo": 0.09e-15, "cgso": 0.08e-15}


def test_node_capacitance_by_hand():
    # gate alone: cgg + both overlaps; diode: the gate-drain block of the matrix, the source
    # overlap and the drain junction; drain alone: cdd, the drain junction and its overlap
    assert sizing.device_capacitance(POINT, "g") == pytest.approx(6.17e-15)
    assert sizing.device_capacitance(POINT, "dg") == pytest.approx((6.0 - 0.1 - 2.0 + 0.2 + 0.08 + 0.5) * 1e-15)
    assert sizing.device_capacitance(POINT, "d") == pytest.approx(0.79e-15)
    nets = {"MA": ("X", "X", "VSS", "VSS"), "MB": ("Y", "X", "VSS", "VSS")}
    total = sizing.node_capacitance("X", {"MA": POINT, "MB": POINT}, nets)
    assert total == pytest.approx(sizing.device_capacitance(POINT, "dg") + 6.17e-15)


# the kit's mismatch constants

def test_kit_threshold_sigma_by_hand():
    kit = sizing.kit_mismatch()
    assert kit["nfet_01v8"] == pytest.approx(3.356e-3)
    assert kit["pfet_01v8"] == pytest.approx(5.856e-3)
    # 0.42 um by 1.25 um: 3.356 mV um / sqrt(0.525) * 1.0432 * 1.5483 * 1.1067 = 8.28 mV
    assert sizing.sigma_vt("nfet_01v8", 0.42, 1.25, 1, kit) == pytest.approx(8.279e-3, rel=2e-3)
    # a pmos copy of two units of 1.2 um by 1.1 um: 5.856 mV um / sqrt(2.64)
    assert sizing.sigma_vt("pfet_01v8", 1.2, 1.1, 2, kit) == pytest.approx(3.604e-3, rel=1e-3)


def test_kit_without_models_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot be read"):
        sizing.kit_mismatch(tmp_path)


def test_kit_with_a_garbled_threshold_line_fails(tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_global.spice").write_text(
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    (models / "models_fet.spice").write_text(
        ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n+ delvto = {swx_vth}\n.ends\n")
    with pytest.raises(sizing.SizingError, match="not in the form"):
        sizing.kit_mismatch(tmp_path)


def _records(gm_id, folds, copy=6e-6):
    op = {name: {"gm": value * 1e-6, "id": 1e-6} for name, value in gm_id.items()}
    return {"op": {"balanced": op}, "replica": {"copy": copy}, "fold": folds}


def test_mismatch_by_hand():
    kit = {"nfet_01v8": 4e-3, "pfet_01v8": 6e-3, "nfet_01v8_terms": ((0.0, 1.0), (0.0, 1.0), (0.0, 1.0))}
    sized = sizes.derive(10e-6, "e1")
    # pair 20 /V, loads and copies 5 /V; the fold falls by 1% for each mV on either diode alone
    base = 8e-6
    records = _records({"MINP": 20, "MLP": 5, "MCPX": 5},
                       {"none": base, "dy": base * math.exp(-10 * 1e-3), "dx": base * math.exp(-10 * 1e-3),
                        "ky": base, "kx": base})
    offset, sigma_vh = sizing.mismatch(records, sized, kit)
    pair = math.sqrt(2) * 4e-3 / math.sqrt(8 * 1)
    load = math.sqrt(2) * 6e-3 / math.sqrt(1.2 * 1.1) * 5 / 20
    copy = math.sqrt(2) * 6e-3 / math.sqrt(1.2 * 1.1 * 2) * 5 / 20
    # equal sensitivities of both diodes: the hysteresis takes 2 * 10 /V each, the offset nothing
    diode = 4e-3 / math.sqrt(0.42 * 1.25) / 20
    assert offset == pytest.approx(math.sqrt(pair ** 2 + load ** 2 + copy ** 2), rel=1e-3)
    assert sigma_vh == pytest.approx(math.sqrt(2) * 20 * diode, rel=1e-3)


def test_mismatch_with_opposite_sensitivities_moves_the_offset_only():
    kit = {"nfet_01v8": 4e-3, "pfet_01v8": 0.0, "nfet_01v8_terms": ((0.0, 1.0), (0.0, 1.0), (0.0, 1.0))}
    sized = sizes.derive(10e-6, "e1")
    base = 8e-6
    records = _records({"MINP": 20, "MLP": 5, "MCPX": 5},
                       {"none": base, "ky": base * math.exp(10e-3), "kx": base * math.exp(-10e-3),
                        "dy": base, "dx": base})
    offset, sigma_vh = sizing.mismatch(records, sized, kit)
    pair = math.sqrt(2) * 4e-3 / math.sqrt(8)
    cross = 4e-3 / math.sqrt(sized["MKX"].w * 1.25) / 20
    assert sigma_vh == pytest.approx(0.0, abs=1e-9)
    assert offset == pytest.approx(math.sqrt(pair ** 2 + 2 * (10 * cross) ** 2), rel=1e-3)


# operating-point records

def test_records_are_read_and_a_garbled_or_nan_line_fails():
    records = sizing.parse_records("op low MLP id 1.5e-06\nnode high x 1.04\ndrive MI1N 1.2e-4\nother text\n")
    assert records["op"]["low"]["MLP"]["id"] == pytest.approx(1.5e-6)
    assert records["node"]["high"]["x"] == pytest.approx(1.04)
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.parse_records("op low MLP id\n")
    with pytest.raises(sizing.SizingError, match="finite"):
        sizing.parse_records("node high x nan\n")
    with pytest.raises(sizing.SizingError, match="unreadable"):
        sizing.parse_records("op low MLP id 1 2 3\n")


def test_records_with_a_missing_parameter_fail():
    sized = sizes.derive(10e-6, "e1")
    with pytest.raises(sizing.SizingError, match="operating point"):
        sizing.check_records(sizing.parse_records("op low MLP id 1e-6\n"), sized)


def _fold(path, values):
    path.write_text("".join(f" {0.002 * k:.3f} {value:.6e}\n" for k, value in enumerate(values)))
    return path


@pytest.mark.parametrize("values, fold", [([0, 2, 5, 4, 3, 8, 6], 5), ([0, 4, 7, 5, 4, 6, 5, 3], 7),
                                          ([0, 1, 2, 1, 4, 9], 2)])
def test_fold_is_the_first_local_maximum(tmp_path, values, fold):
    # the second rise is the diode of the forced side, so the first maximum is the fold,
    # whether it is the larger or the smaller of the two
    assert sizing.read_fold(_fold(tmp_path / "fold.txt", [v * 1e-6 for v in values])) == pytest.approx(fold * 1e-6)


def test_a_sweep_without_a_fold_or_unreadable_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no fold"):
        sizing.read_fold(_fold(tmp_path / "rising.txt", [0, 1e-6, 2e-6, 3e-6]))
    (tmp_path / "garbled.txt").write_text(" 0.0 1e-6\n 0.002 none\n")
    with pytest.raises(sizing.SizingError, match="no readable"):
        sizing.read_fold(tmp_path / "garbled.txt")
    with pytest.raises(sizing.SizingError, match="no readable"):
        sizing.read_fold(tmp_path / "missing.txt")


def test_operating_points_of_the_schematic_at_tt_cold(tmp_path):
    sized = sizes.derive(10e-6, "e1")
    corner = sizing.corners()["tt_cold"]
    library = sizing.kit_library()
    records = sizing.operating_points(dict(name="tt_cold", library=library, process=corner.process,
                                           temp=corner.temp, vdd=corner.vdd),
                                      sizing.NETLIST, sized, tmp_path)
    ratio = sizing.fold_ratio(records)
    # the narrow diode holds more threshold than the wider cross device, so the fold sits below alpha
    assert 1.0 < ratio < sizes.POINTS["e1"].alpha
    assert records["node"]["low"]["x"] < 0.3 < records["node"]["high"]["x"]
    assert records["op"]["balanced"]["MTAIL"]["id"] == pytest.approx(5 * 1.25e-6, rel=0.1)


# the simulated figures

def test_report_is_read():
    simulated = sizing.read_report(REPORT)
    assert simulated.worst == {"rise": "ss_hot", "fall": "ff_hot"}
    assert simulated.delay[("fall", "tt_cold")] == pytest.approx(6.5e-9)
    assert simulated.hysteresis["tt_hot"] == pytest.approx(26e-3)
    # offset bounds -11 and 13 mV are mean +/- 3 sigma
    assert simulated.offset_sigma["tt_cold"] == pytest.approx(4e-3)
    assert simulated.sigma_vh["tt_cold"] == pytest.approx(2e-3)
    assert simulated.sigma_vh["tt_hot"] == pytest.approx(1e-3)
    assert (simulated.active_current, simulated.active_where) == (pytest.approx(23e-6), "ff_hot")


def _copy(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(REPORT, folder)
    return folder


def _edit_values(folder, change):
    path = folder / "spec" / "values.csv"
    path.write_text(change(path.read_text()))


def test_worst_corner_is_picked_in_either_order(tmp_path):
    folder = _copy(tmp_path)
    _edit_values(folder, lambda text: text.replace("delay_fall,ff_hot,9.0", "delay_fall,ff_hot,8.4")
                 .replace("delay_fall,ss_hot,8.5", "delay_fall,ss_hot,9.0")
                 .replace("active_current,ff_hot,23.0", "active_current,ff_hot,21.0")
                 .replace("active_current,tt_cold,22.0", "active_current,tt_cold,23.0"))
    simulated = sizing.read_report(folder)
    assert simulated.worst["fall"] == "ss_hot"
    assert simulated.active_where == "tt_cold"


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("hysteresis,tt_hot,26.0", "hysteresis,tt_hot,nan"), "finite"),
    (lambda text: text.replace("delay_rise,tt_hot,7.0", "delay_rise,tt_hot,seven"), "not a number"),
    (lambda text: text.replace("hysteresis,tt_cold,20.0,mV,layout\n", ""), "no hysteresis at tt_cold"),
    (lambda text: text.replace("delay_fall,tt_hot,7.5,ns,layout\n", ""), "no delay_fall at tt_hot"),
    (lambda text: text.replace("delay_rise,ss_hot,8.0", "delay_rise,ss_hot,7.9"), "not from one run"),
    (lambda text: text.replace('offset,"tt_hot, 3sigma of 3 samples",12.0,mV,layout\n', ""), "3 sigma"),
    (lambda text: text.replace("row,where,value", "row,place,value"), "not a table"),
    (lambda text: text + "active_current,tt_cold\n", "garbled"),
    (lambda text: "", "not a table"),
])
def test_a_garbled_or_incomplete_table_fails(tmp_path, change, words):
    folder = _copy(tmp_path)
    _edit_values(folder, change)
    with pytest.raises(sizing.SizingError, match=words):
        sizing.read_report(folder)


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such report"):
        sizing.read_report(tmp_path)
    folder = _copy(tmp_path)
    (folder / "report.json").write_text('{"checks": ')
    with pytest.raises(sizing.SizingError, match="unreadable"):
        sizing.read_report(folder)
    report = json.loads((REPORT / "report.json").read_text())
    del report["figures"]["spec.delay_fall"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(sizing.SizingError, match="no delay_fall row"):
        sizing.read_report(folder)
    (folder / "report.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(sizing.SizingError, match="no spec check"):
        sizing.read_report(folder)
    shutil.copyfile(REPORT / "report.json", folder / "report.json")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(sizing.SizingError, match="no such table"):
        sizing.read_report(folder)


# the comparison

@pytest.mark.parametrize("kind, simulated, inside, outside", [
    ("delay", 8.0, 9.99, 10.01),            # 25%
    ("delay", 8.0, 6.01, 5.99),
    ("hysteresis", 20.0, 22.99, 23.01),     # 3 mV
    ("hysteresis", 20.0, 17.01, 16.99),
    ("offset_sigma", 4.0, 5.19, 5.21),      # 30%
    ("sigma_vh", 3.0, 2.11, 2.09),
    ("active_current", 23.0, 24.14, 24.16),  # 5%
])
def test_a_prediction_just_past_its_tolerance_misses(kind, simulated, inside, outside):
    assert sizing.Line(kind, "tt_cold", inside, simulated, "x", kind).met
    assert not sizing.Line(kind, "tt_cold", outside, simulated, "x", kind).met


def test_compare_takes_the_worst_corner_and_both_typical_ones():
    simulated = sizing.read_report(REPORT)
    predicted = {("active_current", None, None): (23.75e-6, None)}
    for corner in ("tt_cold", "tt_hot", "ss_hot", "ff_hot"):
        for edge in ("rise", "fall"):
            predicted[("delay", edge, corner)] = (simulated.delay[(edge, corner)], {})
    for corner in sizing.TYPICAL:
        predicted[("hysteresis", None, corner)] = (simulated.hysteresis[corner] + 4e-3, None)
        predicted[("offset_sigma", None, corner)] = (simulated.offset_sigma[corner], None)
        predicted[("sigma_vh", None, corner)] = (simulated.sigma_vh[corner], None)
    lines = sizing.compare(predicted, simulated)
    keys = [line.key for line in lines]
    assert keys[:6] == ["delay_rise_ss_hot", "delay_rise_tt_cold", "delay_rise_tt_hot",
                        "delay_fall_ff_hot", "delay_fall_tt_cold", "delay_fall_tt_hot"]
    assert [line.key for line in lines if not line.met] == ["hysteresis_tt_cold", "hysteresis_tt_hot"]
    del predicted[("delay", "fall", "ff_hot")]
    with pytest.raises(sizing.SizingError, match="no predicted delay_fall at ff_hot"):
        sizing.compare(predicted, simulated)


def test_each_miss_needs_its_pending_row_and_each_row_its_miss(tmp_path):
    lines = [sizing.Line("hysteresis", "tt_cold", 24.0, 20.0, "mV", "hysteresis"),
             sizing.Line("delay_rise", "ss_hot", 8.0, 8.0, "ns", "delay")]
    assert sizing.reconcile(lines, {"hysteresis_tt_cold"}) == []
    assert "no pending row" in sizing.reconcile(lines, set())[0]
    assert "now within" in sizing.reconcile(lines, {"hysteresis_tt_cold", "delay_rise_ss_hot"})[0]
    pending = tmp_path / "pending"
    pending.write_text("miss:sizing:hysteresis_tt_cold       20 mV simulated\nmiss:other:x  y\n")
    assert sizing.pending_misses(pending) == {"hysteresis_tt_cold"}
    with pytest.raises(sizing.SizingError, match="no pending list"):
        sizing.pending_misses(tmp_path / "none")


def test_command_fails_without_a_report(tmp_path, capsys):
    assert sizing.main(["--report", str(tmp_path)]) == 1
    assert "no such report" in capsys.readouterr().err
