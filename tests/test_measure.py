import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import score  # noqa: E402

VDD = 1.8
EDGE = 10e-9
BROKEN = ["missing.txt", "empty.txt", "header_only.txt", "single_row.txt", "no_time.txt",
          "garbled.txt", "ragged.txt", "backwards.txt", "not_finite.txt"]


# WAVE HELPERS

def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<14}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f"{value: .7e} " for value in row) + "\n")
    return path


def time_grid(end, *corners, step=0.5e-6):
    return np.unique(np.concatenate((np.arange(0, end, step), corners, [end])))


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def pulse_points(centres, width=1e-6, high=VDD, start_high=False):
    points = [(0.0, high if start_high else 0.0)]
    for centre in sorted(centres):
        points += [(centre - EDGE / 2, 0.0), (centre + EDGE / 2, high),
                   (centre + width - EDGE / 2, high), (centre + width + EDGE / 2, 0.0)]
    return points


def pulse_corners(centres, width=1e-6):
    return [c + offset for c in centres for offset in (-EDGE / 2, EDGE / 2, width - EDGE / 2, width + EDGE / 2)]


def stim_points(start_level, steps):
    points = [(0.0, start_level)]
    level = start_level
    for time, new_level in steps:
        points += [(time, level), (time + 1e-6, new_level)]
        level = new_level
    return points


def run_score(arguments, capsys):
    code = score.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured


def step_file(path, ratio, on=(), off=(), end=600e-6, diff_points=None):
    events = list(on) + list(off)
    t = time_grid(end, 100e-6, 101e-6, *pulse_corners(events), *pulse_corners([301e-6], 2e-6),
                  303e-6, 305e-6, 307e-6)
    columns = {
        "time": t,
        "v(stim)": pwl(t, stim_points(1e-9, [(100e-6, ratio * 1e-9)])),
        "v(en)": np.full_like(t, VDD),
        "v(rst)": pwl(t, pulse_points([301e-6], 2e-6)),
        "v(on)": pwl(t, pulse_points(on)),
        "v(off)": pwl(t, pulse_points(off)),
        "v(diff)": pwl(t, diff_points or [(0, 0.6), (303e-6, 0.6), (307e-6, 0.605)]),
        "v(vref)": np.full_like(t, 0.6),
    }
    return write_waves(path, columns)


# FUNCTION SCENARIO
# power-up, en rises at 10 us, +20% at 100 us, -20% at 200 us, +5% at 300 us,
# sleep from 400 us, wake at 450 us, end at 500 us

SCENARIO_STEPS = [(100e-6, 1.2e-9), (200e-6, 0.96e-9), (300e-6, 1.008e-9)]
SCENARIO_WINDOWS = [(0.0, "none"), (10e-6, "none"), (100.5e-6, "on"), (200.5e-6, "off"),
                    (300.5e-6, "none"), (400e-6, "none"), (450e-6, "none")]


def scenario(on=(), off=()):
    events = list(on) + list(off)
    t = time_grid(500e-6, *[time for time, _ in SCENARIO_STEPS], *[time + 1e-6 for time, _ in SCENARIO_STEPS],
                  *pulse_corners(events))
    en_points = [(0, 0), (10e-6 - EDGE / 2, 0), (10e-6 + EDGE / 2, VDD), (400e-6 - EDGE / 2, VDD),
                 (400e-6 + EDGE / 2, 0), (450e-6 - EDGE / 2, 0), (450e-6 + EDGE / 2, VDD)]
    return {
        "time": t,
        "v(stim)": pwl(t, stim_points(1e-9, SCENARIO_STEPS)),
        "v(en)": pwl(t, en_points),
        "v(rst)": np.zeros_like(t),
        "v(on)": pwl(t, pulse_points(on)),
        "v(off)": pwl(t, pulse_points(off)),
    }


def function_figures(tmp_path, capsys, on=(), off=()):
    path = write_waves(tmp_path / "waves.txt", scenario(on, off))
    code, figures, _ = run_score(["function", path], capsys)
    assert code == 0
    return figures


# READING

def test_writer_matches_ngspice_format():
    lines = (CASES / "ngspice45_step.txt").read_text().splitlines(keepends=True)
    waves = measure.read_waves(CASES / "ngspice45_step.txt")
    names = lines[0].split()
    assert names == ["time", "v(stim)", "v(en)", "v(rst)", "v(on)", "v(off)", "v(diff)", "v(vref)"]
    assert "".join(f" {name:<14}" for name in names) + "\n" == lines[0]
    row = [waves[name][1] for name in names]
    assert "".join(f"{value: .7e} " for value in row) + "\n" == lines[2]


def test_read_ngspice_file():
    waves = measure.read_waves(CASES / "ngspice45_step.txt")
    assert len(waves["time"]) == 70
    assert waves["time"][0] == 0 and waves["time"][-1] == pytest.approx(70e-6)
    assert np.all(np.diff(waves["time"]) > 0)
    assert waves["v(stim)"][-1] == pytest.approx(1.2e-9)
    assert np.max(waves["v(en)"]) == pytest.approx(1.8)


@pytest.mark.parametrize("name", BROKEN)
def test_read_rejects_broken_file(name):
    with pytest.raises(measure.WavesError):
        measure.read_waves(CASES / name)


def test_read_merges_repeated_time(tmp_path):
    t = np.array([0, 1e-6, 1e-6, 2e-6])
    path = write_waves(tmp_path / "waves.txt", {"time": t, "v(on)": np.array([0, 0.2, 0.4, 0.6])})
    waves = measure.read_waves(path)
    assert list(waves["time"]) == [0, 1e-6, 2e-6]
    assert list(waves["v(on)"]) == [0, 0.4, 0.6]


def test_read_names_probes_inside_device(tmp_path):
    t = np.array([0, 1e-6, 2e-6])
    path = write_waves(tmp_path / "waves.txt", {"time": t, "v(xdut.diff)": np.array([0.6, 0.5, 0.4]), "v(vref)": np.full(3, 0.6)})
    waves = measure.read_waves(path)
    assert list(waves["v(diff)"]) == [0.6, 0.5, 0.4]
    assert "v(xdut.diff)" not in waves


# EDGES AND VALUES

def test_rising_edge_is_interpolated():
    t = np.array([0, 1, 2, 3.0])
    assert list(measure.rising_edges(t, np.array([0, 0, 1.8, 1.8]), 0.9)) == [1.5]
    assert list(measure.rising_edges(t, np.array([0, 0, 1.8, 1.8]), 0.45)) == [1.25]


def test_falling_edge_is_not_an_event():
    t = np.array([0, 1, 2, 3.0])
    assert len(measure.rising_edges(t, np.array([1.8, 1.8, 0, 0]), 0.9)) == 0
    assert list(measure.falling_edges(t, np.array([1.8, 1.8, 0, 0]), 0.9)) == [1.5]


def test_signal_starting_high_gives_no_edge_at_start():
    t = np.arange(6.0)
    v = np.array([1.8, 1.8, 0, 0, 1.8, 1.8])
    assert list(measure.rising_edges(t, v, 0.9)) == [3.5]


def test_edge_touching_level_counts_once():
    t = np.arange(5.0)
    assert list(measure.rising_edges(t, np.array([0, 0.9, 0.9, 1.8, 1.8]), 0.9)) == [1.0]


def test_value_at():
    t = np.array([0, 1e-6, 2e-6])
    v = np.array([0, 1.0, -1.0])
    assert measure.value_at(t, v, 1.5e-6) == pytest.approx(0.0)
    assert measure.value_at(t, v, 0.25e-6) == pytest.approx(0.25)
    with pytest.raises(ValueError):
        measure.value_at(t, v, 2.1e-6)
    with pytest.raises(ValueError):
        measure.value_at(t, v, -1e-9)


# SETTLING

def test_settle_time_of_ramp():
    t = np.linspace(0, 50e-6, 501)
    v = pwl(t, [(0, 1.0), (10e-6, 1.0), (20e-6, 0.5), (50e-6, 0.5)])
    assert measure.settle_time(t, v, 10e-6, 0.03) == pytest.approx(9.4e-6)


def test_settle_time_counts_from_last_exit():
    t = np.linspace(0, 50e-6, 501)
    v = pwl(t, [(0, 0), (5e-6, 1.0), (8e-6, 1.05), (10e-6, 1.0), (50e-6, 1.0)])
    assert measure.settle_time(t, v, 2e-6, 0.03) == pytest.approx(6.8e-6)


def test_settle_time_already_settled():
    t = np.linspace(0, 50e-6, 51)
    assert measure.settle_time(t, np.full_like(t, 0.7), 5e-6, 0.03) == 0.0


def test_settle_time_of_slow_ramp():
    t = np.linspace(0, 50e-6, 501)
    assert measure.settle_time(t, np.linspace(0, 1, 501), 5e-6, 0.03) == pytest.approx(43.5e-6)


def test_settle_time_never_settles():
    t = np.linspace(0, 50e-6, 51)
    assert measure.settle_time(t, np.linspace(0, 1, 51), 5e-6, 0.01) is None
    assert measure.settle_time(t, np.full_like(t, 0.7), 60e-6, 0.03) is None


# WINDOWS

def test_windows_of_scenario(tmp_path):
    path = write_waves(tmp_path / "waves.txt", scenario())
    waves = measure.read_waves(path)
    found = measure.windows(waves["time"], waves["v(stim)"], waves["v(en)"], VDD)
    assert [window.expected for window in found] == [expected for _, expected in SCENARIO_WINDOWS]
    assert [window.start for window in found] == pytest.approx([start for start, _ in SCENARIO_WINDOWS], abs=1e-10)
    assert [window.end for window in found] == pytest.approx([start for start, _ in SCENARIO_WINDOWS[1:]] + [500e-6],
                                                             abs=1e-10)
    assert found[2].ratio == pytest.approx(1.2)
    assert found[3].ratio == pytest.approx(0.8)
    assert found[4].ratio == pytest.approx(1.05)


@pytest.mark.parametrize("ratio, expected", [(1.1, "on"), (1.09, "none"), (1 / 1.1, "off"), (1 / 1.09, "none"),
                                             (0.95, "none"), (1.05, "none"), (1.2, "on"), (0.8, "off")])
def test_window_ratio_threshold(tmp_path, ratio, expected):
    path = step_file(tmp_path / "waves.txt", ratio)
    waves = measure.read_waves(path)
    found = measure.windows(waves["time"], waves["v(stim)"], waves["v(en)"], VDD)
    assert len(found) == 2
    assert found[-1].expected == expected
    assert found[-1].start == pytest.approx(100.5e-6, abs=1e-10)


def test_step_in_sleep_expects_nothing():
    t = time_grid(200e-6, 100e-6, 101e-6)
    stim = pwl(t, stim_points(1e-9, [(100e-6, 1.2e-9)]))
    en = pwl(t, [(0, VDD), (50e-6, VDD), (50.01e-6, 0)])
    found = measure.windows(t, stim, en, VDD)
    assert [window.expected for window in found] == ["none", "none", "none"]
    assert found[2].ratio == pytest.approx(1.2)


# SCORING

WINDOWS = [measure.Window(0.0, 10.0, "none"), measure.Window(10.0, 20.0, "on", 1.2),
           measure.Window(20.0, 30.0, "off", 0.8), measure.Window(30.0, 40.0, "none", 1.05)]


@pytest.mark.parametrize("on, off, failures", [
    ([12, 13, 14], [25], 0),
    ([], [25], 1),
    ([12], [], 1),
    ([12, 25], [25], 1),
    ([12], [15, 25], 1),
    ([5, 12], [25], 1),
    ([12], [25, 35], 1),
    ([12], [25, 40], 1),
    ([], [], 2),
    ([25], [12], 2),
])
def test_score_failures(on, off, failures):
    assert measure.score(WINDOWS, on, off).failures == failures


def test_score_latency_from_window_start():
    assert measure.score(WINDOWS, [14, 16], [25]).latency == pytest.approx(4.0)
    assert measure.score(WINDOWS, [5, 16], [11, 25]).latency == pytest.approx(6.0)
    assert measure.score(WINDOWS, [], [25]).latency is None
    assert measure.score(WINDOWS[2:], [], [27]).latency == pytest.approx(7.0)


# STEP BENCH

def test_step_up(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 1.2, on=[50e-6, 300e-6, 400e-6])
    code, figures, _ = run_score(["step", path], capsys)
    assert code == 0
    assert figures == {"latency_us": pytest.approx(199.5), "wrong_events": 0, "events": 2,
                       "pedestal_mv": pytest.approx(5.0)}


def test_step_up_with_wrong_event(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 1.2, on=[300e-6], off=[200e-6, 50e-6])
    _, figures, _ = run_score(["step", path], capsys)
    assert figures["latency_us"] == pytest.approx(199.5)
    assert figures["wrong_events"] == 1
    assert figures["events"] == 2


def test_step_down(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 0.8, on=[400e-6], off=[300e-6])
    _, figures, _ = run_score(["step", path], capsys)
    assert figures["latency_us"] == pytest.approx(199.5)
    assert figures["wrong_events"] == 1
    assert figures["events"] == 2


@pytest.mark.parametrize("ratio, on, off, wrong", [(1.05, [300e-6], [], 0), (1.05, [], [300e-6], 1),
                                                   (0.95, [300e-6], [], 1), (0.95, [], [300e-6], 0)])
def test_small_step_counts_events(tmp_path, capsys, ratio, on, off, wrong):
    path = step_file(tmp_path / "waves.txt", ratio, on=on, off=off)
    _, figures, _ = run_score(["step", path], capsys)
    assert figures["events"] == 1
    assert figures["wrong_events"] == wrong


def test_step_without_event_prints_no_latency(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 1.2, off=[50e-6])
    code, figures, _ = run_score(["step", path], capsys)
    assert code == 0
    assert "latency_us" not in figures
    assert figures["events"] == 0 and figures["wrong_events"] == 0


def test_step_drift_keeps_sign(tmp_path, capsys):
    diff = [(0, 0.600), (100e-6, 0.597), (303e-6, 0.597), (307e-6, 0.600)]
    path = step_file(tmp_path / "waves.txt", 1.2, diff_points=diff)
    _, figures, _ = run_score(["step", path, "--drift-from", "10e-6", "--drift-to", "90e-6"], capsys)
    assert figures["drift_mv"] == pytest.approx(-2.4)
    assert figures["pedestal_mv"] == pytest.approx(0.0)
    _, figures, _ = run_score(["step", path, "--drift-from", "90e-6", "--drift-to", "10e-6"], capsys)
    assert figures["drift_mv"] == pytest.approx(2.4)


def test_step_drift_outside_record(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 1.2)
    code, figures, _ = run_score(["step", path, "--drift-from", "0", "--drift-to", "2e-3"], capsys)
    assert code == 0
    assert "drift_mv" not in figures


def test_step_without_step_prints_no_count(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 1.0, on=[300e-6])
    code, figures, captured = run_score(["step", path], capsys)
    assert code == 0
    assert set(figures) == {"pedestal_mv"}
    assert "no stim step" in captured.err


def test_step_from_ngspice_file(capsys):
    code, figures, _ = run_score(["step", CASES / "ngspice45_step_settled.txt"], capsys)
    assert code == 0
    assert figures == {"latency_us": pytest.approx(20.0), "wrong_events": 0, "events": 1,
                       "pedestal_mv": pytest.approx(4.0, abs=0.01)}


# PEDESTAL

def settling_diff(release, start_mv, final_mv, tau=2.4e-6, step=0.1e-6):
    times = release + np.arange(0, 60e-6, step)
    values = 0.6 + 1e-3 * (final_mv + (start_mv - final_mv) * np.exp(-(times - release) / tau))
    return [(0.0, 0.6 + 1e-3 * start_mv)] + list(zip(times, values))


def test_step_pedestal_read_once_diff_settles(tmp_path, capsys):
    # Read 2 us after release, this record gives 0.8 mV.
    path = step_file(tmp_path / "waves.txt", 1.2, diff_points=settling_diff(303e-6, -2.0, 3.0))
    code, figures, _ = run_score(["step", path], capsys)
    assert code == 0
    assert figures["pedestal_mv"] == pytest.approx(3.0, abs=0.01)


def test_step_pedestal_from_first_release(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 1.2, on=[400e-6], diff_points=settling_diff(303e-6, 1.0, -4.0))
    _, figures, _ = run_score(["step", path], capsys)
    assert figures["pedestal_mv"] == pytest.approx(-4.0, abs=0.01)


def test_step_record_ending_before_diff_settles_fails(capsys):
    # The reset is released at 55.5 us and the record ends at 70 us.
    code, figures, captured = run_score(["step", CASES / "ngspice45_step.txt"], capsys)
    assert code != 0 and figures == {}
    assert "before diff settles" in captured.err


@pytest.mark.parametrize("name", ["v(rst)", "v(diff)", "v(vref)"])
def test_step_without_pedestal_input_fails(tmp_path, capsys, name):
    path = step_file(tmp_path / "waves.txt", 1.2, on=[300e-6])
    waves = measure.read_waves(path)
    del waves[name]
    write_waves(path, waves)
    code, figures, captured = run_score(["step", path], capsys)
    assert code != 0 and figures == {}
    assert name in captured.err


def test_step_without_reset_release_fails(tmp_path, capsys):
    path = step_file(tmp_path / "waves.txt", 1.2, on=[300e-6])
    waves = measure.read_waves(path)
    waves["v(rst)"] = np.zeros_like(waves["time"])
    write_waves(path, waves)
    code, figures, captured = run_score(["step", path], capsys)
    assert code != 0 and figures == {}
    assert "never released" in captured.err


def test_step_missing_column_fails(tmp_path, capsys):
    t = time_grid(200e-6, 100e-6, 101e-6)
    path = write_waves(tmp_path / "waves.txt", {"time": t, "v(stim)": pwl(t, stim_points(1e-9, [(100e-6, 1.2e-9)])),
                                                "v(en)": np.full_like(t, VDD), "v(on)": np.zeros_like(t)})
    code, figures, captured = run_score(["step", path], capsys)
    assert code != 0 and figures == {}
    assert "v(off)" in captured.err


# FUNCTION BENCH

def test_function_passes(tmp_path, capsys):
    figures = function_figures(tmp_path, capsys, on=[150e-6, 160e-6], off=[260e-6])
    assert figures == {"errors": 0, "latency_us": pytest.approx(49.5), "windows": 7}


@pytest.mark.parametrize("on, off, errors", [
    ([150e-6], [], 1),
    ([150e-6, 250e-6], [260e-6], 1),
    ([150e-6], [180e-6, 260e-6], 1),
    ([150e-6, 350e-6], [260e-6], 1),
    ([5e-6, 150e-6], [260e-6], 1),
    ([150e-6, 420e-6], [260e-6], 1),
    ([150e-6], [260e-6, 460e-6], 1),
    ([], [], 2),
    ([250e-6], [150e-6], 2),
])
def test_function_errors(tmp_path, capsys, on, off, errors):
    assert function_figures(tmp_path, capsys, on, off)["errors"] == errors


def test_function_without_event_prints_no_latency(tmp_path, capsys):
    figures = function_figures(tmp_path, capsys, off=[260e-6])
    assert figures["errors"] == 1
    assert "latency_us" not in figures


def test_function_needs_two_windows(tmp_path, capsys):
    t = time_grid(100e-6)
    path = write_waves(tmp_path / "waves.txt", {"time": t, "v(stim)": np.full_like(t, 1e-9),
                                                "v(en)": np.full_like(t, VDD), "v(on)": np.zeros_like(t),
                                                "v(off)": np.zeros_like(t)})
    code, figures, _ = run_score(["function", path], capsys)
    assert code != 0
    assert figures == {"windows": 1}


# WAKE BENCH

def wake_file(path, a1_points, a2_points, on=(), off=()):
    events = list(on) + list(off)
    corners = [time for time, _ in a1_points + a2_points]
    t = time_grid(150e-6, *corners, *pulse_corners(events), step=0.25e-6)
    columns = {
        "time": t,
        "v(en)": pwl(t, [(0, 0), (10e-6 - EDGE / 2, 0), (10e-6 + EDGE / 2, VDD)]),
        "v(rst)": pwl(t, [(0, VDD), (30e-6 - EDGE / 2, VDD), (30e-6 + EDGE / 2, 0)]),
        "v(on)": pwl(t, pulse_points(on)),
        "v(off)": pwl(t, pulse_points(off)),
        "v(a1)": pwl(t, a1_points),
        "v(a2)": pwl(t, a2_points),
    }
    return write_waves(path, columns)


SLOW = [(0, 0), (10e-6, 0), (22e-6, 0.8)]
FAST = [(0, 0), (10e-6, 0), (17e-6, 0.5)]


@pytest.mark.parametrize("a1, a2", [(SLOW, FAST), (FAST, SLOW)])
def test_wake_takes_slower_output(tmp_path, capsys, a1, a2):
    path = wake_file(tmp_path / "waves.txt", a1, a2, on=[25e-6], off=[60e-6])
    for options in ([], ["--t-en", "10e-6"]):
        code, figures, _ = run_score(["wake", path, *options], capsys)
        assert code == 0
        assert figures == {"settle_us": pytest.approx(11.55), "events": 1}


def test_wake_from_later_enable_time(tmp_path, capsys):
    path = wake_file(tmp_path / "waves.txt", SLOW, FAST)
    _, figures, _ = run_score(["wake", path, "--t-en", "12e-6"], capsys)
    assert figures["settle_us"] == pytest.approx(9.55)


def test_wake_counts_both_polarities_after_release(tmp_path, capsys):
    path = wake_file(tmp_path / "waves.txt", SLOW, FAST, on=[20e-6, 40e-6], off=[28e-6, 50e-6, 90e-6])
    _, figures, _ = run_score(["wake", path], capsys)
    assert figures["events"] == 3


JUMP = [(0, 0), (10e-6, 0), (17e-6, 0.5), (149.75e-6, 0.5), (150e-6, 0.6)]


@pytest.mark.parametrize("a1, a2", [(SLOW, JUMP), (JUMP, SLOW)])
def test_wake_unsettled_output_prints_no_settle(tmp_path, capsys, a1, a2):
    path = wake_file(tmp_path / "waves.txt", a1, a2)
    code, figures, _ = run_score(["wake", path], capsys)
    assert code == 0
    assert figures == {"events": 0}


# BROKEN INPUT

@pytest.mark.parametrize("kind", ["step", "function", "wake"])
@pytest.mark.parametrize("name", BROKEN)
def test_broken_input_fails(capsys, kind, name):
    code, figures, captured = run_score([kind, CASES / name], capsys)
    assert code != 0
    assert figures == {}
    assert name in captured.err


def test_command_line(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "score.py")]
    result = subprocess.run(command + ["step", str(CASES / "ngspice45_step_settled.txt")], capture_output=True,
                            text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["latency_us = 20.0000", "wrong_events = 0", "events = 1",
                                          "pedestal_mv = 3.9982"]
    for name in ["missing.txt", "garbled.txt"]:
        result = subprocess.run(command + ["function", str(CASES / name)], capture_output=True, text=True)
        assert result.returncode != 0
        assert result.stdout == "" and "score.py" in result.stderr
