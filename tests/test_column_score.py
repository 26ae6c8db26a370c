import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import column_score  # noqa: E402

VDD = 1.8
ROWS = (0, 21, 42, 63)
T_END = 600e-6


def pwl(t, points):
    times = [p[0] for p in points]
    values = [p[1] for p in points]
    return np.interp(t, times, values)


def pulse_low(t, edges):
    """A line at VDD that falls at each (fall, rise) pair, with 5 ns edges."""
    v = np.full_like(t, VDD)
    for fall, rise in edges:
        v = np.minimum(v, pwl(t, [(0, VDD), (fall, VDD), (fall + 5e-9, 0), (rise, 0), (rise + 5e-9, VDD), (1, VDD)]))
    return v


def pulse_high(t, edges):
    return VDD - pulse_low(t, edges)


def record(tmp_path, steps=None, requests=None, acks=None, events=(), edge=1e-6):
    """Waves and events of a small scenario: en rises at 20 us, steps given as row index -> [(time, ratio)]."""
    steps = steps or {0: [(200e-6, 1.2)], 1: [(300e-6, 0.8)]}
    requests = requests or {0: [(203e-6, 204e-6)], 1: [(305e-6, 306e-6)]}
    acks = acks or {0: [(203.3e-6, 204.5e-6)], 1: [(305.3e-6, 307e-6)]}
    grid = np.unique(np.concatenate([np.arange(0, T_END, 0.2e-6)]
                                    + [np.array([a, a + 5e-9, b, b + 5e-9]) for edges in list(requests.values())
                                       + list(acks.values()) for a, b in edges]
                                    + [np.array([T_END])]))
    columns = {"time": grid, "v(en)": pwl(grid, [(0, 0), (20e-6, 0), (20.005e-6, VDD), (1, VDD)])}
    for index in range(4):
        points = [(0, 1e-9)]
        level = 1e-9
        for time, ratio in steps.get(index, []):
            points += [(time, level), (time + edge, level * ratio)]
            level *= ratio
        points.append((1, level))
        columns[f"v(stim{index})"] = pwl(grid, points)
    for index in range(4):
        columns[f"v(req_n{index})"] = pulse_low(grid, requests.get(index, []))
        columns[f"v(ack{index})"] = pulse_high(grid, acks.get(index, []))

    names = list(columns)
    waves = tmp_path / "waves.txt"
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(waves, data, header=" ".join(names), comments="", fmt="%.9e")
    events_file = tmp_path / "events.txt"
    events_file.write_text("".join(f"{time:.9e} {row} {polarity}\n" for time, row, polarity in events))
    return waves, events_file


def figures_of(capsys, waves, events_file):
    code = column_score.main([str(waves), str(events_file), "--rows", ",".join(str(row) for row in ROWS)])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


GOOD_EVENTS = [(204e-6, 0, 1), (306e-6, 21, 0)]


def test_clean_scenario_has_no_errors(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=GOOD_EVENTS)
    code, figures, _ = figures_of(capsys, waves, events_file)
    assert code == 0
    # power-up, wake interval, the ON window and the OFF window
    assert figures["windows"] == 4
    assert figures["errors"] == 0
    assert figures["events"] == 2
    assert figures["requests"] == 2
    assert figures["lost_requests"] == 0
    assert figures["handshake_max_us"] == pytest.approx(1.7, abs=0.01)
    assert figures["request_wait_max_us"] == pytest.approx(2.0, abs=0.01)
    assert "event_spacing_min_us" not in figures


def test_missing_event_fails_its_window(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=GOOD_EVENTS[:1])
    code, figures, err = figures_of(capsys, waves, events_file)
    assert code == 0
    assert figures["errors"] == 1
    assert figures["lost_requests"] == 1
    assert "no OFF event from row 21" in err


def test_wrong_polarity_fails(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=[(204e-6, 0, 0), (306e-6, 21, 0)])
    _, figures, err = figures_of(capsys, waves, events_file)
    assert figures["errors"] == 1
    assert "no ON event from row 0" in err


def test_event_from_a_pixel_without_step_fails(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=GOOD_EVENTS + [(320e-6, 42, 1)])
    _, figures, err = figures_of(capsys, waves, events_file)
    assert figures["errors"] == 1
    assert figures["extra_events"] == 1
    assert "rows [42]" in err


def test_event_in_wake_interval_fails(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=[(50e-6, 63, 1)] + GOOD_EVENTS)
    _, figures, _ = figures_of(capsys, waves, events_file)
    assert figures["errors"] == 1


def test_small_step_expects_nothing(tmp_path, capsys):
    steps = {0: [(200e-6, 1.05)], 1: [(300e-6, 0.8)]}
    waves, events_file = record(tmp_path, steps=steps, events=GOOD_EVENTS)
    _, figures, err = figures_of(capsys, waves, events_file)
    assert figures["errors"] == 1
    assert "rows [0]" in err


def test_steps_together_open_one_window_needing_both(tmp_path, capsys):
    steps = {0: [(200e-6, 1.2)], 3: [(200e-6, 0.8)]}
    requests = {0: [(203e-6, 204e-6)], 3: [(205e-6, 206e-6)]}
    acks = {0: [(203.3e-6, 204.5e-6)], 3: [(205.3e-6, 206.5e-6)]}
    both = [(204e-6, 0, 1), (206e-6, 63, 0)]
    waves, events_file = record(tmp_path, steps=steps, requests=requests, acks=acks, events=both)
    _, figures, _ = figures_of(capsys, waves, events_file)
    assert figures["windows"] == 3
    assert figures["errors"] == 0

    waves, events_file = record(tmp_path, steps=steps, requests=requests, acks=acks, events=both[:1])
    _, figures, err = figures_of(capsys, waves, events_file)
    assert figures["errors"] == 1
    assert "no OFF event from row 63" in err


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_longest_cycle_either_order(tmp_path, capsys, first, second):
    requests = {0: [(203e-6, 204e-6)], 1: [(305e-6, 306e-6)]}
    acks = {0: [(203.3e-6, 203e-6 + first * 1e-6)], 1: [(305.3e-6, 305e-6 + second * 1e-6)]}
    waves, events_file = record(tmp_path, requests=requests, acks=acks, events=GOOD_EVENTS)
    _, figures, _ = figures_of(capsys, waves, events_file)
    assert figures["handshake_max_us"] == pytest.approx(2.7, abs=0.01)
    assert figures["request_wait_max_us"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("text, message", [
    ("2.04e-4 0\n", "2 fields"),
    ("2.04e-4 zero 1\n", "not a number"),
    ("2.04e-4 64 1\n", "row 64"),
    ("2.04e-4 0 2\n", "polarity 2"),
    ("3e-4 0 1\n2e-4 21 0\n", "backwards"),
    ("nan 0 1\n", "bad time"),
])
def test_garbled_events_fail(tmp_path, capsys, text, message):
    waves, events_file = record(tmp_path, events=GOOD_EVENTS)
    events_file.write_text(text)
    code, _, err = figures_of(capsys, waves, events_file)
    assert code == 1
    assert message in err


def test_missing_files_fail(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=GOOD_EVENTS)
    code, _, err = figures_of(capsys, waves, tmp_path / "none.txt")
    assert code == 1 and "no such file" in err
    code, _, err = figures_of(capsys, tmp_path / "none.txt", events_file)
    assert code == 1 and "no such file" in err


def test_missing_wave_column_fails(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=GOOD_EVENTS)
    lines = waves.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(ack2)"]
    waves.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    code, _, err = figures_of(capsys, waves, events_file)
    assert code == 1
    assert "v(ack2)" in err


def test_each_request_pairs_with_the_next_acknowledge(tmp_path, capsys):
    steps = {0: [(200e-6, 3.0)]}
    requests = {0: [(203e-6, 204e-6), (250e-6, 251e-6)]}
    acks = {0: [(203.3e-6, 204.5e-6), (250.3e-6, 251.5e-6)]}
    events = [(204e-6, 0, 1), (251e-6, 0, 1)]
    waves, events_file = record(tmp_path, steps=steps, requests=requests, acks=acks, events=events)
    _, figures, _ = figures_of(capsys, waves, events_file)
    assert figures["errors"] == 0
    assert figures["requests"] == 2
    assert figures["handshake_max_us"] == pytest.approx(1.2, abs=0.01)
    assert figures["request_wait_max_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["event_spacing_min_us"] == pytest.approx(47.0, abs=0.01)


def test_a_slow_change_opens_its_window_where_it_starts(tmp_path, capsys):
    steps = {0: [(200e-6, 3.0)]}
    requests = {0: [(210e-6, 211e-6), (220e-6, 221e-6)]}
    acks = {0: [(210.3e-6, 211.5e-6), (220.3e-6, 221.5e-6)]}
    events = [(211e-6, 0, 1), (221e-6, 0, 1)]
    waves, events_file = record(tmp_path, steps=steps, requests=requests, acks=acks, events=events, edge=30e-6)
    _, figures, _ = figures_of(capsys, waves, events_file)
    assert figures["windows"] == 3
    assert figures["errors"] == 0
    assert figures["event_spacing_min_us"] == pytest.approx(10.0, abs=0.01)


# WAKE AFTER SLEEP
WAKE = 500e-6
RELEASE = 520e-6


def wake_record(tmp_path, settles=(5e-6, 5e-6), crst=True, end=700e-6, events=()):
    """en rises at 20 us, sleeps from 400 to 500 us; each live a1 and a2 falls 0.3 V exponentially
    from the wake and enters the 30 mV band at its given settling time (the first two outputs take
    the given times, the rest settle at 1 us)."""
    grid = np.unique(np.concatenate([np.arange(0, end, 0.1e-6), [end]]))
    columns = {"time": grid,
               "v(en)": pwl(grid, [(0, 0), (20e-6, 0), (20.005e-6, VDD), (400e-6, VDD), (400.005e-6, 0),
                                   (WAKE, 0), (WAKE + 5e-9, VDD), (1, VDD)])}
    for index in range(4):
        columns[f"v(stim{index})"] = np.full_like(grid, 1e-9)
        columns[f"v(req_n{index})"] = np.full_like(grid, VDD)
        columns[f"v(ack{index})"] = np.zeros_like(grid)
    if crst:
        columns["v(crst)"] = pwl(grid, [(0, VDD), (120e-6, VDD), (120.005e-6, 0), (400e-6, 0), (400.005e-6, VDD),
                                        (RELEASE, VDD), (RELEASE + 5e-9, 0), (1, 0)])
    times = list(settles) + [1e-6] * (8 - len(settles))
    names = [f"v(xslice.{stage}_{index})" for stage in ("a1", "a2") for index in range(4)]
    for name, settle in zip(names, times):
        tau = settle / np.log(0.3 / 0.03)
        after = np.clip(grid - WAKE, 0, None)
        columns[name] = 0.6 + np.where(grid < WAKE, 0.3, 0.3 * np.exp(-after / tau))

    names = list(columns)
    waves = tmp_path / "waves.txt"
    np.savetxt(waves, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="",
               fmt="%.9e")
    events_file = tmp_path / "events.txt"
    events_file.write_text("".join(f"{time:.9e} {row} {polarity}\n" for time, row, polarity in events))
    return waves, events_file


@pytest.mark.parametrize("settles", [(3e-6, 12e-6), (12e-6, 3e-6)])
def test_wake_settling_is_the_slowest_output(tmp_path, capsys, settles):
    waves, events_file = wake_record(tmp_path, settles=settles)
    code, figures, _ = figures_of(capsys, waves, events_file)
    assert code == 0
    assert figures["wake_settle_us"] == pytest.approx(12.0, abs=0.2)
    assert figures["wake_release_us"] == pytest.approx(20.0, abs=0.01)
    assert figures["wake_events"] == 0


def test_wake_counts_events_in_the_quiet_window_only(tmp_path, capsys):
    events = [(510e-6, 63, 1), (530e-6, 0, 0), (615e-6, 21, 1), (625e-6, 42, 0)]
    waves, events_file = wake_record(tmp_path, events=events)
    _, figures, _ = figures_of(capsys, waves, events_file)
    # 510 us comes before the release and 625 us after the window closes at 620 us
    assert figures["wake_events"] == 2


def test_wake_without_crst_fails(tmp_path, capsys):
    waves, events_file = wake_record(tmp_path, crst=False)
    code, _, err = figures_of(capsys, waves, events_file)
    assert code == 1
    assert "v(crst)" in err


def test_wake_record_cut_short_fails(tmp_path, capsys):
    waves, events_file = wake_record(tmp_path, end=600e-6)
    code, _, err = figures_of(capsys, waves, events_file)
    assert code == 1
    assert "before the quiet window" in err


def test_wake_with_one_output_missing_fails(tmp_path, capsys):
    waves, events_file = wake_record(tmp_path)
    lines = waves.read_text().splitlines()
    header = lines[0].split()
    drop = header.index("v(xslice.a2_3)")
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != drop) for line in lines]
    waves.write_text("\n".join(rows) + "\n")
    code, _, err = figures_of(capsys, waves, events_file)
    assert code == 1
    assert "v(xslice.a2_3)" in err


def test_no_wake_figures_without_a_sleep(tmp_path, capsys):
    waves, events_file = record(tmp_path, events=GOOD_EVENTS)
    _, figures, _ = figures_of(capsys, waves, events_file)
    assert "wake_events" not in figures
