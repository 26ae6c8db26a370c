from pathlib import Path
from typing import NamedTuple

import numpy as np

EVENT_RATIO = 1.1
RATIO_SLACK = 1e-6  # wrdata keeps 8 digits, so 1/1.1 comes back as 0.90909091
LEVEL_TOLERANCE = 1e-4  # relative, for a stim level to count as flat
SETTLED_LENGTH = 5e-6  # shortest flat stretch that counts as a settled level


class WavesError(ValueError):
    pass


class Window(NamedTuple):
    start: float
    end: float
    expected: str
    ratio: float | None = None  # None unless the window starts at a stim step


class WindowResult(NamedTuple):
    window: Window
    on_events: int
    off_events: int
    failed: bool


class Score(NamedTuple):
    results: list
    failures: int
    latency: float | None


def probe_name(name):
    # nets inside the device under test are probed as v(xdut.net)
    return name.replace("v(xdut.", "v(")


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise WavesError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WavesError(f"{path}: cannot read ({error})") from error
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WavesError(f"{path}: empty file")

    # header
    names = [probe_name(name) for name in lines[0][1].split()]
    if "time" not in names:
        raise WavesError(f"{path}: header has no 'time' column: {lines[0][1].strip()[:80]}")
    if len(set(names)) != len(names):
        raise WavesError(f"{path}: repeated column name in header")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WavesError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WavesError(f"{path}:{number}: not a number ({error})") from error
        if not all(np.isfinite(values)):
            raise WavesError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WavesError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)

    # time order
    time = data[:, names.index("time")]
    step = np.diff(time)
    if np.any(step < 0):
        number = lines[int(np.argmax(step < 0)) + 2][0]
        raise WavesError(f"{path}:{number}: time goes backwards")

    # Steps below the printed resolution of time (about 1e-10 s at 1 ms with numdgt=7)
    # come out as repeated times. Keep the last sample of each repeat.
    keep = np.append(step > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise WavesError(f"{path}: time does not advance")
    return {name: data[:, column] for column, name in enumerate(names)}


def rising_edges(t, v, level):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def falling_edges(t, v, level):
    return rising_edges(t, -np.asarray(v, dtype=float), -level)


def value_at(t, v, t_at):
    if not t[0] <= t_at <= t[-1]:
        raise ValueError(f"time {t_at:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(t_at, t, v))


def settle_time(t, v, t0, tol):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t0 < t[-1]:
        return None
    after = t > t0
    times = np.concatenate(([t0], t[after]))
    values = np.concatenate(([value_at(t, v, t0)], v[after]))
    final = values[-1]

    outside = np.nonzero(np.abs(values - final) > tol)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # A signal that reaches the band only at its final sample has not settled.
    if last >= len(values) - 2:
        return None

    # band crossing
    edge = final + tol * np.sign(values[last] - final)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t0)


def flat_levels(t, stim):
    levels = []
    start = 0
    for index in range(1, len(stim) + 1):
        if index < len(stim):
            reference = stim[start]
            if abs(stim[index] - reference) <= LEVEL_TOLERANCE * max(abs(reference), 1e-30):
                continue
        if t[index - 1] - t[start] >= SETTLED_LENGTH:
            levels.append((start, index - 1, float(np.mean(stim[start:index]))))
        start = index
    return levels


def stim_steps(t, stim):
    steps = []
    levels = flat_levels(t, stim)
    for (_, old_end, old), (new_start, _, new) in zip(levels, levels[1:]):
        if abs(new - old) <= LEVEL_TOLERANCE * max(abs(old), 1e-30):
            continue

        # middle of the edge
        span = slice(old_end, new_start + 1)
        middle = (old + new) / 2
        if new > old:
            crossings = rising_edges(t[span], stim[span], middle)
        else:
            crossings = falling_edges(t[span], stim[span], middle)
        time = crossings[0] if len(crossings) else (t[old_end] + t[new_start]) / 2
        ratio = new / old if old > 0 else np.inf
        steps.append((float(time), ratio))
    return steps


def expected_polarity(ratio):
    if ratio >= EVENT_RATIO * (1 - RATIO_SLACK):
        return "on"
    if ratio <= (1 + RATIO_SLACK) / EVENT_RATIO:
        return "off"
    return "none"


def windows(t, stim, en, vdd):
    t = np.asarray(t, dtype=float)
    stim = np.asarray(stim, dtype=float)
    boundaries = []

    # enable edges
    if en is not None:
        en = np.asarray(en, dtype=float)
        for time in np.concatenate((rising_edges(t, en, vdd / 2), falling_edges(t, en, vdd / 2))):
            boundaries.append((float(time), "none", None))

    # stim steps
    for time, ratio in stim_steps(t, stim):
        awake = en is None or value_at(t, en, time) >= vdd / 2
        expected = expected_polarity(ratio) if awake else "none"
        boundaries.append((time, expected, ratio))

    boundaries.sort(key=lambda item: item[0])
    starts = [(float(t[0]), "none", None)] + [item for item in boundaries if item[0] > t[0]]
    ends = [item[0] for item in starts[1:]] + [float(t[-1])]
    return [Window(start, end, expected, ratio) for (start, expected, ratio), end in zip(starts, ends)]


def events_in(window, times, closed=False):
    times = np.asarray(times, dtype=float)
    before_end = times <= window.end if closed else times < window.end
    return times[(times >= window.start) & before_end]


def score(windows, on_times, off_times):
    results = []
    latency = None
    latency_taken = False
    for number, window in enumerate(windows):
        last = number == len(windows) - 1
        on = events_in(window, on_times, closed=last)
        off = events_in(window, off_times, closed=last)

        if window.expected == "on":
            failed = len(on) == 0 or len(off) > 0
        elif window.expected == "off":
            failed = len(off) == 0 or len(on) > 0
        else:
            failed = len(on) + len(off) > 0
        results.append(WindowResult(window, len(on), len(off), failed))

        # first latency
        if window.expected != "none" and not latency_taken:
            latency_taken = True
            wanted = on if window.expected == "on" else off
            if len(wanted):
                latency = float(np.min(wanted) - window.start)

    failures = sum(result.failed for result in results)
    return Score(results, failures, latency)
