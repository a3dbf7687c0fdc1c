import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cumulatecells.checks import crossing

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures"
NODES = ("inp", "inn", "out", "vdd")

# INP steps across INN at 200.005 ns and back at 400.005 ns, OUT crosses 0.9 V at 206 ns and 407 ns
INP = [(0, 0.85), (200e-9, 0.85), (200.01e-9, 0.95), (400e-9, 0.95), (400.01e-9, 0.85), (600e-9, 0.85)]
OUT = [(0, 0.0), (205e-9, 0.0), (207e-9, 1.8), (406e-9, 1.8), (408e-9, 0.0), (600e-9, 0.0)]
RISE, FALL = 5.995e-9, 6.995e-9

DELAY_LOG = """\
No. of Data Rows : 6029
tr                  =  6.495154e-09 targ=  2.065002e-07 trig=  2.000050e-07
tf                  =  6.991594e-09 targ=  4.069966e-07 trig=  4.000050e-07
tpd_rise_ns = {rise}
tpd_fall_ns = {fall}
ibias_ua = 1.24726
"""

RAMP_LOG = """\
  Measurements for Transient Analysis

vtrip_up            =  9.099749e-01
vtrip_dn            =  8.902278e-01
trip_up_mv          =  {up}
trip_dn_mv          =  {down}
offset_mv           =  1.01319e-01
hyst_mv             =  {hyst}
"""


def write_raw(path, columns, ascii=False):
    """An ngspice raw file of time and node voltages, in either of its two formats."""
    table = np.column_stack(list(columns.values()))
    header = ["Title: * crossing test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(columns)}", f"No. Points: {len(table)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(list(columns)[1:], 1)]
    if ascii:
        body = "".join(f" {point}" + "".join(f"\t{value:.15e}\n" for value in row) + "\n"
                       for point, row in enumerate(table))
        path.write_text("\n".join(header) + "\nValues:\n" + body)
    else:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def pwl(time, points):
    return np.interp(time, *zip(*points))


def waves(inp=INP, out=OUT):
    corners = [point[0] for shape in (inp, out) for point in shape]
    time = np.union1d(np.linspace(0, 600e-9, 601), corners)
    return {"time": time, "inp": pwl(time, inp), "inn": np.full_like(time, 0.9),
            "out": pwl(time, out), "vdd": np.full_like(time, 1.8)}


def delay_run(folder, rise="5.995", fall="6.995", out=OUT):
    folder.mkdir(exist_ok=True)
    write_raw(folder / "delay.raw", waves(out=out))
    (folder / "run.log").write_text(DELAY_LOG.format(rise=rise, fall=fall))
    return folder


def ramp_waves(out):
    # INP ramps from INN - 80 mV to INN + 80 mV over 1 us and back
    time = np.union1d(np.linspace(0, 2e-6, 2001), [point[0] for point in out])
    inp = pwl(time, [(0, 0.82), (1e-6, 0.98), (2e-6, 0.82)])
    return {"time": time, "inp": inp, "inn": np.full_like(time, 0.9),
            "out": pwl(time, out), "vdd": np.full_like(time, 1.8)}


# OUT crosses 0.9 V rising at 0.5625 us, where INP - INN is 10 mV, and falling at 1.5 us, where it is 0
RAMP_OUT = [(0, 0.0), (0.5600e-6, 0.0), (0.5650e-6, 1.8), (1.4950e-6, 1.8), (1.5050e-6, 0.0), (2e-6, 0.0)]


def ramp_run(folder, up="1.000000e+01", down="0.0", hyst="1.000000e+01", out=RAMP_OUT):
    folder.mkdir(exist_ok=True)
    write_raw(folder / "ramp.raw", ramp_waves(out))
    (folder / "run.log").write_text(RAMP_LOG.format(up=up, down=down, hyst=hyst))
    return folder


# crossings and edges

@pytest.mark.parametrize("ascii", [False, True])
def test_known_delays_on_both_edges(tmp_path, ascii):
    path = write_raw(tmp_path / "delay.raw", waves(), ascii)
    found = crossing.delays(crossing.read_raw(path, NODES))
    assert found["rise"] == pytest.approx(RISE, abs=1e-15)
    assert found["fall"] == pytest.approx(FALL, abs=1e-15)


def test_each_edge_is_found_only_in_its_own_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert list(crossing.crossings(time, values, 1.5, "rise")) == [1.5]
    assert list(crossing.crossings(time, values, 1.5, "fall")) == [2.5]


def test_a_swapped_output_edge_gives_no_delay():
    # OUT falls after INP rises and rises after INP falls, 207 ns later
    inverted = [(time, 1.8 - volts) for time, volts in OUT]
    assert crossing.delays(waves(out=inverted)) == {"rise": None, "fall": None}


def test_a_swapped_edge_fails_against_the_deck(tmp_path, capsys):
    inverted = [(time, 1.8 - volts) for time, volts in OUT]
    assert crossing.main(["delay", str(delay_run(tmp_path, out=inverted))]) == 0
    captured = capsys.readouterr()
    assert "xf_rise_diff_ps = failed" in captured.out and "xf_fall_diff_ps = failed" in captured.out
    assert "rise edge: the deck printed 5.995 ns, the finder found no edge" in captured.err


@pytest.mark.parametrize("after, first", [(-math.inf, 0.5), (1.0, 2.5), (2.5, 4.5), (5.0, None)])
def test_first_crossing_after_a_time(after, first):
    time = np.arange(7.0)
    values = np.array([0.0, 2.0, 0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossing.first_crossing(time, values, 1.0, "rise", after=after) == first


@pytest.mark.parametrize("out", [
    # a pulse before INP rises
    [(0, 0.0), (100e-9, 0.0), (101e-9, 1.8), (102e-9, 0.0), (205e-9, 0.0), (207e-9, 1.8), (406e-9, 1.8),
     (408e-9, 0.0), (600e-9, 0.0)],
    # a dip after the true rising edge, so a fall before INP falls and a second rise
    [(0, 0.0), (205e-9, 0.0), (207e-9, 1.8), (250e-9, 1.8), (251e-9, 0.0), (300e-9, 0.0), (301e-9, 1.8),
     (406e-9, 1.8), (408e-9, 0.0), (600e-9, 0.0)],
])
def test_output_edges_away_from_the_input_edge_are_not_taken(out):
    found = crossing.delays(waves(out=out))
    assert found["rise"] == pytest.approx(RISE, abs=1e-15)
    assert found["fall"] == pytest.approx(FALL, abs=1e-15)


def test_an_edge_past_the_window_is_no_edge(tmp_path, capsys):
    late = [(0, 0.0), (405e-9, 0.0), (407e-9, 1.8), (600e-9, 1.8)]
    assert crossing.main(["delay", str(delay_run(tmp_path, out=late, fall="failed"))]) == 0
    captured = capsys.readouterr()
    assert "xf_tpd_rise_ns = failed" in captured.out and "xf_rise_diff_ps = failed" in captured.out
    assert "xf_tpd_fall_ns = failed" in captured.out and "xf_fall_diff_ps = failed" in captured.out
    assert "rise edge: the deck printed 5.995 ns, the finder found no edge within 200 ns" in captured.err
    assert "fall edge" not in captured.err


def test_an_edge_that_the_deck_missed_is_stated(tmp_path, capsys):
    assert crossing.main(["delay", str(delay_run(tmp_path, rise="failed"))]) == 0
    captured = capsys.readouterr()
    assert "xf_tpd_rise_ns = 5.995000" in captured.out and "xf_rise_diff_ps = failed" in captured.out
    assert "rise edge: the deck printed no edge, the finder found 5.995000 ns" in captured.err


def test_delay_figures_and_differences(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(delay_run(tmp_path, rise="5.99", fall="7.01")))
    assert crossing.main(["delay"]) == 0
    assert capsys.readouterr().out.split("\n") == [
        "xf_tpd_rise_ns = 5.995000", "xf_rise_diff_ps = 5.0000",
        "xf_tpd_fall_ns = 6.995000", "xf_fall_diff_ps = -15.0000", ""]


def test_trip_points_take_the_fall_after_the_rise(tmp_path, capsys):
    # OUT starts high and falls at once, which is not the lower trip
    out = [(0, 1.8), (0.05e-6, 1.8), (0.06e-6, 0.0)] + RAMP_OUT[1:]
    assert crossing.main(["ramp", str(ramp_run(tmp_path, out=out))]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["xf_trip_up_mv"]) == pytest.approx(10.0, abs=1e-6)
    assert float(figures["xf_trip_dn_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["xf_hyst_mv"]) == pytest.approx(10.0, abs=1e-6)
    assert float(figures["xf_offset_mv"]) == pytest.approx(5.0, abs=1e-6)
    assert float(figures["xf_trip_up_diff_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["xf_hyst_diff_mv"]) == pytest.approx(0.0, abs=1e-6)


def test_ramp_differences_are_own_minus_deck(tmp_path, capsys):
    assert crossing.main(["ramp", str(ramp_run(tmp_path, up="9.9", down="0.25", hyst="9.65"))]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["xf_trip_up_diff_mv"]) == pytest.approx(0.1, abs=1e-6)
    assert float(figures["xf_trip_dn_diff_mv"]) == pytest.approx(-0.25, abs=1e-6)
    assert float(figures["xf_hyst_diff_mv"]) == pytest.approx(0.35, abs=1e-6)


def test_a_ramp_without_a_trip_fails(tmp_path, capsys):
    assert crossing.main(["ramp", str(ramp_run(tmp_path, out=[(0, 0.0), (2e-6, 0.0)]))]) == 1
    assert "OUT does not rise and then fall" in capsys.readouterr().err


# tolerances

@pytest.mark.parametrize("name, tolerance", [("xf_rise_diff_ps", 20), ("xf_fall_diff_ps", 20),
                                             ("xf_trip_up_diff_mv", 0.2), ("xf_trip_dn_diff_mv", 0.2)])
def test_a_difference_just_past_its_tolerance_fails(name, tolerance):
    step = tolerance * 1e-4
    assert crossing.TOLERANCE[name] == tolerance
    for sign in (1, -1):
        assert crossing.agrees(sign * (tolerance - step), crossing.TOLERANCE[name])
        assert not crossing.agrees(sign * (tolerance + step), crossing.TOLERANCE[name])
    assert not crossing.agrees(None, tolerance) and not crossing.agrees(math.nan, tolerance)


def test_the_rows_bound_the_differences_by_the_tolerances():
    import tomllib
    config = tomllib.loads((ROOT / "signoff/firing_comparator.toml").read_text())
    rows = [row for row in config["spec"] if row["name"].startswith("crossing_")]
    assert len(rows) == 6
    for row in rows:
        name = row["figure"].split(".")[1]
        assert (row["min"], row["max"]) == (-crossing.TOLERANCE[name], crossing.TOLERANCE[name])


# bad inputs

def cut(path, keep):
    data = path.read_bytes()
    path.write_bytes(data[:keep(data)])


def replace(path, old, new):
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))


@pytest.mark.parametrize("spoil, words", [
    (lambda path: path.unlink(), "No such file"),
    (lambda path: cut(path, lambda data: len(data) - 8), "bytes of data where"),
    (lambda path: path.write_bytes(path.read_bytes() + bytes(40)), "bytes of data where"),
    (lambda path: cut(path, lambda data: data.index(b"Variables:")), "no Binary: or Values: line"),
    (lambda path: replace(path, b"Plotname: ", b"Plotname "), "unparsed header line"),
    (lambda path: replace(path, b"\t3\tv(out)", b"\t3\tv(dut)"), r"no vector v\(out\)"),
    (lambda path: replace(path, b"Flags: real", b"Flags: complex"), "only real data"),
    (lambda path: replace(path, b"No. Variables: 5", b"No. Variables: 6"), "lists 5 variables of 6"),
    (lambda path: replace(path, b"No. Points: ", b"No. Points: x"), "no number of variables or points"),
    (lambda path: replace(path, np.float64(0.95).tobytes(), np.float64(math.nan).tobytes()), "inp is nan"),
])
def test_bad_binary_raw_files_fail(tmp_path, spoil, words):
    path = write_raw(tmp_path / "delay.raw", waves())
    spoil(path)
    with pytest.raises(crossing.CrossingError, match=words):
        crossing.read_raw(path, NODES)


@pytest.mark.parametrize("spoil, words", [
    (lambda path: cut(path, lambda data: len(data) - 40), "values where"),
    (lambda path: replace(path, b"9.500000000000000e-01", b"9.5000000000000x0e-01"), "not a number"),
    (lambda path: replace(path, b"9.500000000000000e-01", b"nan"), "inp is nan"),
    (lambda path: replace(path, b" 1\t", b" 7\t"), "not numbered"),
])
def test_bad_ascii_raw_files_fail(tmp_path, spoil, words):
    path = write_raw(tmp_path / "delay.raw", waves(), ascii=True)
    spoil(path)
    with pytest.raises(crossing.CrossingError, match=words):
        crossing.read_raw(path, NODES)


@pytest.mark.parametrize("command, log, words", [
    ("delay", "tpd_fall_ns = 6.995\n", "no line tpd_rise_ns = value"),
    ("delay", DELAY_LOG.format(rise="nan", fall="6.995"), "tpd_rise_ns is nan"),
    ("delay", DELAY_LOG.format(rise="6.9.9", fall="6.995"), "not a number"),
    ("delay", DELAY_LOG.format(rise="5.995", fall="6.995") + "tpd_rise_ns = 6.1\n", "tpd_rise_ns is printed with 2 values"),
    ("ramp", RAMP_LOG.format(up="1.0e+01", down="0.0", hyst="failed"), "hyst_mv is 'failed'"),
    ("ramp", RAMP_LOG.format(up="nan", down="0.0", hyst="1.0e+01"), "trip_up_mv is nan"),
    ("ramp", "", "no line trip_up_mv = value"),
])
def test_bad_deck_figures_fail(tmp_path, capsys, command, log, words):
    folder = (delay_run if command == "delay" else ramp_run)(tmp_path)
    (folder / "run.log").write_text(log)
    assert crossing.main([command, str(folder)]) == 1
    captured = capsys.readouterr()
    assert words in captured.err and captured.out == ""


def test_a_missing_run_log_or_folder_fails(tmp_path, capsys, monkeypatch):
    (delay_run(tmp_path) / "run.log").unlink()
    assert crossing.main(["delay", str(tmp_path)]) == 1
    assert "run.log" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert crossing.main(["ramp"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the raw file that ngspice wrote from crossing_rc.sp

@pytest.mark.parametrize("name", ["crossing_rc.raw", "crossing_rc_ascii.raw"])
def test_rc_crossing_against_the_hand_value(name):
    found = crossing.delays(crossing.read_raw(FIXTURES / name, NODES))
    hand = 1e3 * 1e-12 * math.log(2)
    assert found["rise"] == pytest.approx(hand, abs=1e-12)
    assert found["fall"] == pytest.approx(hand, abs=1e-12)


def test_both_formats_of_the_rc_raw_file_agree():
    binary = crossing.read_raw(FIXTURES / "crossing_rc.raw")
    ascii = crossing.read_raw(FIXTURES / "crossing_rc_ascii.raw")
    assert list(binary) == list(ascii) == ["time", "inp", "inn", "out", "vdd"]
    # the ascii file holds 16 digits
    for name in binary:
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=0)


# summary

def post(folder, **figures):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def spec_folder(root, rises=(0.003, -0.005), trips=(0.00002, -0.00004)):
    for index, rise in enumerate(rises):
        post(root / "delay" / f"run_{index}", xf_tpd_rise_ns=6.5, xf_rise_diff_ps=rise, xf_tpd_fall_ns=7.0,
             xf_fall_diff_ps=0.001)
    for index, trip in enumerate(trips):
        post(root / "ramp" / f"run_{index}", xf_trip_up_mv=10.0, xf_trip_dn_mv=-10.0, xf_hyst_mv=20.0,
             xf_offset_mv=0.0, xf_trip_up_diff_mv=trip, xf_trip_dn_diff_mv=0.00001, xf_hyst_diff_mv=trip)
    return root


@pytest.mark.parametrize("rises, trips, rise_at, trip_at", [
    ((0.003, -0.005), (0.00002, -0.00004), "run_1", "run_1"),
    ((-0.005, 0.003), (-0.00004, 0.00002), "run_0", "run_0"),
])
def test_summary_gives_the_largest_difference_and_where(tmp_path, capsys, rises, trips, rise_at, trip_at):
    assert crossing.main(["summary", str(spec_folder(tmp_path, rises, trips))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["delay/run_0", "rise", f"{rises[0]:.4f}", "ps", "fall", "0.0010", "ps"]
    assert len(lines) == 4 + 5
    assert f"largest rise difference: -0.0050 ps at delay/{rise_at}, within 20 ps" in lines
    assert f"largest trip_up difference: -0.000040 mV at ramp/{trip_at}, within 0.2 mV" in lines
    assert f"largest hyst difference: -0.000040 mV at ramp/{trip_at}" in lines


@pytest.mark.parametrize("rise, status", [(19.999, 0), (-19.999, 0), (20.001, 1), (-20.001, 1)])
def test_summary_fails_past_a_tolerance(tmp_path, capsys, rise, status):
    assert crossing.main(["summary", str(spec_folder(tmp_path, rises=(0.001, rise)))]) == status
    assert ("FAIL crossing" in capsys.readouterr().out) == bool(status)


def test_summary_reads_notes_and_fails_on_a_failed_difference(tmp_path, capsys):
    root = spec_folder(tmp_path)
    log = root / "delay" / "run_0" / "post.log"
    log.write_text(log.read_text().replace("xf_rise_diff_ps = 0.003", "xf_rise_diff_ps = failed")
                   + "crossing: rise edge: the deck printed no edge, the finder found 6.5 ns within 200 ns\n")
    assert crossing.main(["summary", str(root)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["delay/run_0", "rise", "failed", "fall", "0.0010", "ps"]
    assert "FAIL crossing" in lines[-1]


@pytest.mark.parametrize("spoil, words", [
    (lambda root: (root / "ramp" / "run_0" / "post.log").unlink(), "post.log: no such file"),
    (lambda root: (root / "delay" / "run_1" / "post.log").write_text("xf_rise_diff_ps = 0.1\n"),
     "no line xf_fall_diff_ps = value"),
    (lambda root: (root / "delay" / "run_1" / "post.log").write_text(
        "xf_rise_diff_ps = 0.1\nxf_fall_diff_ps = 0.1.2\n"), "xf_fall_diff_ps is '0.1.2'"),
    (lambda root: (root / "delay" / "run_1" / "post.log").write_text(
        "xf_rise_diff_ps = 0.1\nxf_fall_diff_ps = nan\n"), "xf_fall_diff_ps is nan"),
    (lambda root: (root / "delay" / "run_1" / "post.log").write_text(
        "xf_rise_diff_ps = 0.1\nxf_fall_diff_ps = 0.1\nTraceback (most recent call last):\n"), "unparsed line"),
    (lambda root: shutil.rmtree(root / "ramp"), "ramp: no runs"),
])
def test_summary_fails_on_a_run_it_cannot_read(tmp_path, capsys, spoil, words):
    root = spec_folder(tmp_path)
    spoil(root)
    assert crossing.main(["summary", str(root)]) == 1
    assert words in capsys.readouterr().err
