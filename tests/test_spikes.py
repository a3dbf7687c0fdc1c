import math
from pathlib import Path

import numpy as np
import pytest

from cumulatecells.checks import spikes

CASES = Path(__file__).parent / "cases" / "spikes"
VDD = 1.8


def write_raw(path, columns):
    """A binary ngspice raw file, with the supply current named as ngspice names a let vector."""
    table = np.column_stack(list(columns.values()))
    header = ["Title: * spikes test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(columns)}", f"No. Points: {len(table)}", "Variables:", "\t0\ttime\ttime"]
    for index, name in enumerate(list(columns)[1:], 1):
        kind = ("i(isupply)", "current") if name == "isupply" else (f"v({name})", "voltage")
        header.append(f"\t{index}\t{kind[0]}\t{kind[1]}")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def pulses(starts, width=50e-9, edge=2e-9):
    """Corners of SPIKE pulses starting at each time, each crossing VDD/2 for width + edge."""
    corners = [(0.0, 0.0)]
    for start in starts:
        corners += [(start, 0.0), (start + edge, VDD), (start + edge + width, VDD), (start + 2 * edge + width, 0.0)]
    return corners


def run(folder, name, end, spike=(), vmem=((0.0, 0.5),), en=((0.0, VDD),), isupply=((0.0, 10e-6),), dense=(),
        vdd=((0.0, VDD),)):
    """A raw file on a grid that holds every corner, so that each crossing falls on a straight segment."""
    shapes = {"spike": list(spike) or [(0.0, 0.0)], "vmem": list(vmem), "en": list(en), "isupply": list(isupply),
              "vdd": list(vdd)}
    corners = [when for shape in shapes.values() for when, _ in shape if when <= end]
    time = np.union1d(np.linspace(0.0, end, 2001), np.concatenate((corners, np.asarray(dense, float))))
    columns = {"time": time}
    for node in ("spike", "vmem", "en", "vdd"):
        columns[node] = np.interp(time, *zip(*shapes[node]))
    columns["isupply"] = np.interp(time, *zip(*shapes["isupply"]))
    folder.mkdir(parents=True, exist_ok=True)
    return write_raw(folder / name, columns)


def figures(capsys, *argv):
    assert spikes.main(list(argv)) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(None if value == "failed" else float(value))
    return found


# five spikes at 5, 15, 25, 35 and 45 us, rising through VDD/2 1 ns later and 52 ns wide
TRAIN = [5e-6 + index * 10e-6 for index in range(5)]


# rate, width and energy

def test_a_ten_microsecond_train_is_100_khz(tmp_path, capsys):
    run(tmp_path, "rate100.raw", 60e-6, pulses(TRAIN))
    found = figures(capsys, "rate100", "--folder", str(tmp_path), "--skip", "10e-6")
    assert found["f_khz"] == [pytest.approx(100.0, rel=1e-9)]
    assert found["spike_ns"] == [pytest.approx(52.0, rel=1e-6)] * 4

    found = figures(capsys, "rate100", "--folder", str(tmp_path))
    assert found["f_khz"] == [pytest.approx(100.0, rel=1e-9)]
    assert len(found["spike_ns"]) == 5


def test_the_level_is_half_the_supply_at_the_end_of_a_run_that_ramps_it_up(tmp_path, capsys):
    # VDD ramps from 0 V over the first 200 ns, while SPIKE stays at 10 mV; read at the first point, half
    # the supply would be 0 V and the ramp's noise would count as edges
    spike = [(0.0, 0.01)] + pulses(TRAIN)[1:]
    run(tmp_path, "rate100.raw", 60e-6, spike, vdd=((0.0, 0.0), (200e-9, VDD)), dense=[1e-9])
    found = figures(capsys, "rate100", "--folder", str(tmp_path))
    assert found["f_khz"] == [pytest.approx(100.0, rel=1e-9)] and len(found["spike_ns"]) == 5


@pytest.mark.parametrize("skip, count", [(15.001e-6 - 1e-12, 4), (15.001e-6 + 1e-12, 3)])
def test_an_edge_at_the_skip_time_counts_only_from_its_side(tmp_path, capsys, skip, count):
    run(tmp_path, "leak.raw", 60e-6, pulses(TRAIN))
    assert figures(capsys, "leak", "--folder", str(tmp_path), "--skip", repr(skip)) == {"spikes_below": [count]}


def test_a_spike_that_the_run_cuts_is_left_out_by_the_guard(tmp_path, capsys):
    # the last spike rises 29 ns before the run ends; a guard of 200 ns drops it, one of 10 ns keeps it
    # with its width read to the end of the data
    run(tmp_path, "rate100.raw", 45.03e-6, pulses(TRAIN))
    kept = figures(capsys, "rate100", "--folder", str(tmp_path), "--guard", "10e-9")
    dropped = figures(capsys, "rate100", "--folder", str(tmp_path), "--guard", "200e-9")
    assert len(kept["spike_ns"]) == 5 and kept["spike_ns"][-1] == pytest.approx(29.0, rel=1e-6)
    assert len(dropped["spike_ns"]) == 4 and dropped["spike_ns"] == [pytest.approx(52.0, rel=1e-6)] * 4
    assert dropped["f_khz"] == [pytest.approx(100.0, rel=1e-9)]


@pytest.mark.parametrize("bench, option", [("hold", "--guard=1e-7"), ("wakeup", "--guard=1e-7"),
                                           ("wakeup", "--skip=1e-6")])
def test_an_option_that_a_bench_does_not_read_is_refused(tmp_path, capsys, bench, option):
    assert spikes.main([bench, "--folder", str(tmp_path), option]) == 1
    captured = capsys.readouterr()
    assert "means nothing" in captured.err and captured.out == ""


@pytest.mark.parametrize("guard", ["-1e-9", "nan", "inf"])
def test_a_guard_that_is_no_duration_is_refused(tmp_path, guard):
    run(tmp_path, "rate100.raw", 60e-6, pulses(TRAIN))
    assert spikes.main(["rate100", "--folder", str(tmp_path), f"--guard={guard}"]) == 1


@pytest.mark.parametrize("starts, widths", [([], 0), ([5e-6], 1)])
def test_fewer_than_two_spikes_give_no_rate_and_no_energy(tmp_path, capsys, starts, widths):
    run(tmp_path, "rate100.raw", 60e-6, pulses(starts))
    found = figures(capsys, "rate100", "--folder", str(tmp_path))
    assert found["f_khz"] == [0.0] and found["energy_pj"] == [None]
    assert len(found.get("spike_ns", [])) == widths


def test_a_stuck_spike_is_as_wide_as_the_rest_of_the_data(tmp_path, capsys):
    run(tmp_path, "rate100.raw", 100e-6, [(0.0, 0.0), (5e-6, 0.0), (5.002e-6, VDD), (100e-6, VDD)])
    found = figures(capsys, "rate100", "--folder", str(tmp_path))
    assert found["spike_ns"] == [pytest.approx(94999.0, rel=1e-9)]
    assert found["f_khz"] == [0.0] and found["energy_pj"] == [None]


def test_energy_of_a_constant_current_between_the_counted_edges(tmp_path, capsys):
    # 10 uA from VDD between the first and last counted edges, 1 mA outside them
    first, last = 15.001e-6, 45.001e-6
    current = [(0.0, 1e-3), (first - 1e-6, 1e-3), (first - 0.5e-6, 10e-6), (last + 0.5e-6, 10e-6),
               (last + 1e-6, 1e-3), (60e-6, 1e-3)]
    run(tmp_path, "rate100.raw", 60e-6, pulses(TRAIN), isupply=current)
    found = figures(capsys, "rate100", "--folder", str(tmp_path), "--skip", "10e-6")
    assert found["energy_pj"] == [pytest.approx(VDD * 10e-6 * 10e-6 * 1e12, rel=1e-9)]


def test_figures_from_a_raw_file_written_by_ngspice(capsys):
    # rate100.sp: a 1 us train, 100 ns wide at the 20 ns output step, and 1.8 uA at 1.8 V
    found = figures(capsys, "rate100", "--folder", str(CASES))
    assert found["f_khz"] == [pytest.approx(1000.0, rel=1e-6)]
    assert found["spike_ns"] == [pytest.approx(100.0, rel=1e-6)] * 4
    assert found["energy_pj"] == [pytest.approx(3.24, rel=1e-6)]


def test_leak_rate_is_counted_as_the_rate(tmp_path, capsys):
    run(tmp_path, "leak50.raw", 60e-6, pulses(TRAIN[::2]))
    assert figures(capsys, "leak50", "--folder", str(tmp_path)) == {"f_khz": [pytest.approx(50.0, rel=1e-9)]}


# rate ratios and reset levels

def rate_runs(folder, periods, vmem=((0.0, 0.02),)):
    for current, period in periods.items():
        starts = [1e-6 + index * period for index in range(5)] if period else [1e-6]
        run(folder, f"rate_{current}.raw", 1e-6 + 5 * (period or 10e-6), pulses(starts, width=20e-9), vmem=vmem)


@pytest.mark.parametrize("period_1u, period_10n, high, low", [(2e-6, 40e-6, 5.0, 0.25), (20e-6, 5e-6, 0.5, 2.0)])
def test_rate_ratios_are_over_the_100n_rate(tmp_path, capsys, period_1u, period_10n, high, low):
    rate_runs(tmp_path, {"10n": period_10n, "100n": 10e-6, "1u": period_1u})
    found = figures(capsys, "rate", "--folder", str(tmp_path))
    assert found["rate_100n_khz"] == [pytest.approx(100.0, rel=1e-9)]
    assert found["rate_1u_khz"] == [pytest.approx(1e-3 / period_1u, rel=1e-9)]
    assert found["rate_10n_khz"] == [pytest.approx(1e-3 / period_10n, rel=1e-9)]
    assert found["ratio_1u"] == [pytest.approx(high, rel=1e-9)]
    assert found["ratio_10n"] == [pytest.approx(low, rel=1e-9)]


def test_ratios_fail_without_a_100n_rate(tmp_path, capsys):
    rate_runs(tmp_path, {"10n": 40e-6, "100n": None, "1u": 2e-6})
    found = figures(capsys, "rate", "--folder", str(tmp_path))
    assert found["rate_100n_khz"] == [0.0]
    assert found["ratio_1u"] == [None] and found["ratio_10n"] == [None]
    assert found["rate_1u_khz"] == [pytest.approx(500.0, rel=1e-9)]


def test_each_reset_level_is_read_at_its_own_falling_edge(tmp_path, capsys):
    rate_runs(tmp_path, {"10n": 40e-6, "100n": 10e-6, "1u": 2e-6})
    # the 1u run's first two spikes fall through VDD/2 at 1.023 and 3.023 us
    vmem = [(0.0, 0.5), (1.023e-6, 0.012), (3.023e-6, 0.034), (11e-6, 0.5)]
    run(tmp_path, "rate_1u.raw", 11e-6, pulses([1e-6, 3e-6], width=20e-9), vmem=vmem)
    found = figures(capsys, "rate", "--folder", str(tmp_path))
    assert found["vreset_mv"] == [pytest.approx(12.0, abs=1e-9), pytest.approx(34.0, abs=1e-9)]


def test_reset_level_without_a_spike_or_with_a_stuck_one(tmp_path, capsys):
    rate_runs(tmp_path, {"10n": 40e-6, "100n": 10e-6, "1u": 2e-6})
    run(tmp_path, "rate_1u.raw", 11e-6, vmem=[(0.0, 0.5), (11e-6, 1.3)])
    assert figures(capsys, "rate", "--folder", str(tmp_path))["vreset_mv"] == [pytest.approx(1300.0)]

    stuck = [(0.0, 0.0), (1e-6, 0.0), (1.002e-6, VDD), (11e-6, VDD)]
    run(tmp_path, "rate_1u.raw", 11e-6, stuck, vmem=[(0.0, 0.5), (11e-6, 0.7)])
    assert figures(capsys, "rate", "--folder", str(tmp_path))["vreset_mv"] == [pytest.approx(700.0)]


# hold

CUT = pulses([2e-6])
FALL = 2.053e-6


def hold_runs(folder, cut=CUT, end=5e-6, isupply=((0.0, 40e-9),), dense=()):
    run(folder, "hold_droop.raw", 101e-6, vmem=[(0.0, 0.9), (1e-6, 0.8), (101e-6, 0.788)])
    run(folder, "hold_cut.raw", end, cut, vmem=[(0.0, 0.9), (FALL, 0.02), (end, 0.03)], isupply=isupply,
        dense=dense)


def test_hold_figures(tmp_path, capsys):
    # 20 nA for 50 ns into the window, a 20 ns ramp, then 60 nA, on a grid that is dense only at 20 nA,
    # so the time-weighted mean is 48 nA where a plain mean of the points is near 20 nA
    start = FALL + 0.9e-6
    current = [(0.0, 1e-6), (start - 0.1e-6, 1e-6), (start - 0.05e-6, 20e-9), (start + 0.05e-6, 20e-9),
               (start + 0.07e-6, 60e-9), (5e-6, 60e-9)]
    hold_runs(tmp_path, isupply=current, dense=np.linspace(start, start + 0.05e-6, 5001))
    found = figures(capsys, "hold", "--folder", str(tmp_path), "--skip", "1e-6")
    assert found["droop_mv"] == [pytest.approx(12.0, abs=1e-9)]
    assert found["cut_spike_vreset_mv"] == [pytest.approx(20.0, abs=1e-9)]
    assert found["cut_spike_ns"] == [pytest.approx(52.0, rel=1e-6)]
    assert found["cut_idle_na"] == [pytest.approx(48.0, rel=1e-6)]

    # without --skip the droop runs from the first point, at 0.9 V
    assert figures(capsys, "hold", "--folder", str(tmp_path))["droop_mv"] == [pytest.approx(112.0, abs=1e-9)]


@pytest.mark.parametrize("end, current", [(FALL + 1.0e-6, 29.5), (FALL + 0.5e-6, 25.0)])
def test_idle_current_where_the_data_ends_early(tmp_path, capsys, end, current):
    # isupply climbs 10 nA a microsecond from 20 nA at the falling edge, so the mean from 0.9 to 1.0 us
    # after it is 29.5 nA and the last point of a run ending 0.5 us after it is 25 nA
    hold_runs(tmp_path, end=end, isupply=[(0.0, 20e-9), (FALL, 20e-9), (FALL + 2e-6, 40e-9)])
    found = figures(capsys, "hold", "--folder", str(tmp_path))
    assert found["cut_idle_na"] == [pytest.approx(current, rel=1e-6)]


def test_hold_without_a_spike_or_with_a_stuck_one(tmp_path, capsys):
    hold_runs(tmp_path, cut=[(0.0, 0.0)])
    found = figures(capsys, "hold", "--folder", str(tmp_path))
    assert found["droop_mv"] == [pytest.approx(112.0, abs=1e-9)]
    for name in ("cut_spike_vreset_mv", "cut_spike_ns", "cut_idle_na"):
        assert found[name] == [None]

    hold_runs(tmp_path, cut=[(0.0, 0.0), (2e-6, 0.0), (2.002e-6, VDD), (5e-6, VDD)])
    found = figures(capsys, "hold", "--folder", str(tmp_path))
    assert found["cut_spike_ns"] == [pytest.approx(2999.0, rel=1e-9)]
    assert found["cut_spike_vreset_mv"] == [pytest.approx(30.0, abs=1e-9)]
    assert found["cut_idle_na"] == [None]


# wakeup

ENABLE = [(0.0, 0.0), (0.99e-6, 0.0), (1.01e-6, VDD), (3e-6, VDD)]


def test_wakeup_from_enable_to_the_next_spike(tmp_path, capsys):
    # a spike before EN rises is not the one that wakes up
    run(tmp_path, "wakeup.raw", 3e-6, pulses([0.3e-6, 1.199e-6]), en=ENABLE)
    assert figures(capsys, "wakeup", "--folder", str(tmp_path)) == {"twake_ns": [pytest.approx(200.0, rel=1e-9)]}

    run(tmp_path, "wakeup.raw", 3e-6, pulses([0.3e-6]), en=ENABLE)
    assert figures(capsys, "wakeup", "--folder", str(tmp_path)) == {"twake_ns": [pytest.approx(2000.0, rel=1e-9)]}


def test_wakeup_without_enable_is_an_error(tmp_path, capsys):
    run(tmp_path, "wakeup.raw", 3e-6, pulses([1.199e-6]), en=[(0.0, 0.0)])
    assert spikes.main(["wakeup", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "v(en) never rises" in captured.err and captured.out == ""


# inputs that cannot be measured

def replace(path, old, new):
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))


@pytest.mark.parametrize("spoil, words", [
    (lambda path: path.unlink(), "No such file"),
    (lambda path: replace(path, b"\t2\tv(vmem)", b"\t2\tv(vmm)"), r"no vector v(vmem)"),
    (lambda path: replace(path, b"i(isupply)", b"i(vdd)"), "no vector isupply"),
    (lambda path: replace(path, b"Plotname: ", b"Plotname "), "unparsed header line"),
    (lambda path: path.write_bytes(path.read_bytes()[:-8]), "bytes of data where"),
    (lambda path: replace(path, np.float64(VDD).tobytes(), np.float64(math.nan).tobytes()), "is nan"),
    (lambda path: replace(path, b"Flags: real", b"Flags: complex"), "only real data"),
])
def test_a_raw_file_that_cannot_be_read_is_an_error(tmp_path, capsys, spoil, words):
    spoil(run(tmp_path, "rate100.raw", 60e-6, pulses(TRAIN)))
    assert spikes.main(["rate100", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert words in captured.err and captured.out == ""
    assert len(captured.err.splitlines()) == 1


def test_time_that_stands_still_is_an_error(tmp_path, capsys):
    path = run(tmp_path, "leak.raw", 60e-6, pulses(TRAIN))
    time = np.linspace(0.0, 60e-6, 2001)
    replace(path, time[7].tobytes(), time[6].tobytes())
    assert spikes.main(["leak", "--folder", str(tmp_path)]) == 1
    assert "time does not increase at point 7" in capsys.readouterr().err


def test_no_folder_or_an_unknown_bench_is_an_error(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spikes.main(["leak"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err

    monkeypatch.setenv("SIGNOFF_DIR", str(run(tmp_path, "leak.raw", 60e-6, pulses(TRAIN)).parent))
    assert figures(capsys, "leak") == {"spikes_below": [5]}
    assert spikes.main(["leaks"]) == 1
    assert "unknown bench 'leaks'" in capsys.readouterr().err
