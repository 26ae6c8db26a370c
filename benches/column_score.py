import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from score import waves_path  # noqa: E402

LIVE_ROWS = (60, 61, 62, 63)
ROW_COUNT = 64
STEP_GROUPING = 1e-6  # steps of several pixels this close open one window
SETTLE_TOLERANCE = 0.03
QUIET_WINDOW = 100e-6  # after crst's release at wake


class EventsError(ValueError):
    pass


class Event(NamedTuple):
    time: float
    row: int
    polarity: str


class ColumnWindow(NamedTuple):
    start: float
    end: float
    expected: dict  # row -> "on" or "off", for the pixels that must fire


class WindowResult(NamedTuple):
    window: ColumnWindow
    events: list
    failed: bool
    reason: str


def read_events(path):
    path = Path(path)
    if not path.is_file():
        raise EventsError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EventsError(f"{path}: cannot read ({error})") from error

    events = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise EventsError(f"{path}:{number}: {len(fields)} fields, need time, row and polarity")
        try:
            time = float(fields[0])
            row = int(fields[1])
            polarity = int(fields[2])
        except ValueError as error:
            raise EventsError(f"{path}:{number}: not a number ({error})") from error
        if not math.isfinite(time) or time < 0:
            raise EventsError(f"{path}:{number}: bad time {fields[0]}")
        if not 0 <= row < ROW_COUNT:
            raise EventsError(f"{path}:{number}: row {row} outside 0 to {ROW_COUNT - 1}")
        if polarity not in (0, 1):
            raise EventsError(f"{path}:{number}: polarity {polarity} is neither 0 nor 1")
        if events and time < events[-1].time:
            raise EventsError(f"{path}:{number}: time goes backwards")
        events.append(Event(time, row, "on" if polarity else "off"))
    return events


def light_changes(t, stim):
    """(start, ratio) of each change between two settled levels; a ramp starts where its old level ends."""
    changes = []
    levels = measure.flat_levels(t, stim)
    for (_, old_end, old), (_, _, new) in zip(levels, levels[1:]):
        if abs(new - old) <= measure.LEVEL_TOLERANCE * max(abs(old), 1e-30):
            continue
        changes.append((float(t[old_end]), new / old if old > 0 else np.inf))
    return changes


def column_windows(t, stims, en, vdd):
    """Windows between enable edges and light changes; stims maps row -> photocurrent."""
    boundaries = []

    # enable edges
    for time in np.concatenate((measure.rising_edges(t, en, vdd / 2), measure.falling_edges(t, en, vdd / 2))):
        boundaries.append((float(time), None, None))

    # light changes
    for row, stim in stims.items():
        for time, ratio in light_changes(t, stim):
            awake = measure.value_at(t, en, time) >= vdd / 2
            boundaries.append((time, row, measure.expected_polarity(ratio) if awake else "none"))
    boundaries.sort(key=lambda item: item[0])

    # group changes that come together
    starts = []
    for time, row, expected in boundaries:
        if starts and row is not None and starts[-1][2] and time - starts[-1][0] <= STEP_GROUPING:
            starts[-1][1][row] = expected
            continue
        starts.append((time, {} if row is None else {row: expected}, row is not None))
    starts = [(float(t[0]), {}, False)] + [item for item in starts if item[0] > t[0]]

    ends = [item[0] for item in starts[1:]] + [float(t[-1])]
    windows = []
    for (start, expected, _), end in zip(starts, ends):
        wanted = {row: polarity for row, polarity in expected.items() if polarity in ("on", "off")}
        windows.append(ColumnWindow(start, end, wanted))
    return windows


def score_windows(windows, events):
    results = []
    for number, window in enumerate(windows):
        last = number == len(windows) - 1
        inside = [event for event in events
                  if event.time >= window.start and (event.time <= window.end if last else event.time < window.end)]
        reasons = []
        for row, polarity in sorted(window.expected.items()):
            right = [event for event in inside if event.row == row and event.polarity == polarity]
            wrong = [event for event in inside if event.row == row and event.polarity != polarity]
            if not right:
                reasons.append(f"no {polarity.upper()} event from row {row}")
            if wrong:
                reasons.append(f"{len(wrong)} wrong-polarity events from row {row}")
        strays = [event for event in inside if event.row not in window.expected]
        if strays:
            rows = sorted({event.row for event in strays})
            reasons.append(f"{len(strays)} events from rows {rows} that had no step")
        results.append(WindowResult(window, inside, bool(reasons), "; ".join(reasons)))
    return results


class RequestFigures(NamedTuple):
    requests: int
    lost: int
    extra: int
    longest_service: float | None  # acknowledge high, for one event
    longest_wait: float | None  # request to acknowledge falling, queueing included


def request_figures(t, requests, acks, events, vdd):
    """Requests lost or events invented per row, and the longest handshake of one row."""
    count = lost = extra = 0
    services = []
    waits = []
    for row, request in requests.items():
        falls = measure.falling_edges(t, request, vdd / 2)
        count += len(falls)
        reported = sum(1 for event in events if event.row == row)
        lost += max(0, len(falls) - reported)
        extra += max(0, reported - len(falls))

        # each request, then this row's acknowledge rising and falling
        ack_rises = measure.rising_edges(t, acks[row], vdd / 2)
        ack_falls = measure.falling_edges(t, acks[row], vdd / 2)
        for fall in falls:
            rises = ack_rises[ack_rises > fall]
            if not len(rises):
                continue
            ends = ack_falls[ack_falls > rises[0]]
            if len(ends):
                services.append(float(ends[0] - rises[0]))
                waits.append(float(ends[0] - fall))
    return RequestFigures(count, lost, extra, max(services) if services else None, max(waits) if waits else None)


def shortest_spacing(events):
    """Shortest time between two events of one row, or None."""
    spacings = []
    for row in {event.row for event in events}:
        times = np.array([event.time for event in events if event.row == row])
        if len(times) > 1:
            spacings.append(float(np.min(np.diff(times))))
    return min(spacings) if spacings else None


class WakeFigures(NamedTuple):
    wake: float
    release: float
    settle: float | None  # slowest a1 or a2 of the live pixels, from en rising
    events: int  # on the event stream in the quiet window after release


def wake_figures(t, en, crst, outputs, events, vdd):
    """The last wake after a sleep: settling of a1 and a2, and events after crst's release.

    outputs lists the live pixels' a1 and a2 records. None where the record holds no wake after
    a sleep; an error where the wake's quiet window is cut short.
    """
    rises = measure.rising_edges(t, en, vdd / 2)
    if len(rises) < 2:
        return None
    wake = float(rises[-1])
    releases = measure.falling_edges(t, crst, vdd / 2)
    releases = releases[releases > wake]
    if not len(releases):
        raise measure.WavesError(f"crst is never released after the wake at {wake * 1e6:.3f} us")
    release = float(releases[0])
    end = release + QUIET_WINDOW
    if end > t[-1]:
        raise measure.WavesError(f"the record ends at {t[-1] * 1e6:.3f} us, before the quiet window "
                                 f"after the release at {release * 1e6:.3f} us")

    # settling against the level at the end of the quiet window
    inside = t <= end
    settles = [measure.settle_time(t[inside], output[inside], wake, SETTLE_TOLERANCE) for output in outputs]
    settle = None if any(value is None for value in settles) else max(settles)
    count = sum(1 for event in events if release <= event.time <= end)
    return WakeFigures(wake, release, settle, count)


def column_figures(waves, events, rows, vdd):
    t = waves["time"]
    en = waves["v(en)"]
    stims = {row: waves[f"v(stim{index})"] for index, row in enumerate(rows)}
    requests = {row: waves[f"v(req_n{index})"] for index, row in enumerate(rows)}
    acks = {row: waves[f"v(ack{index})"] for index, row in enumerate(rows)}

    windows = column_windows(t, stims, en, vdd)
    results = score_windows(windows, events)
    for number, result in enumerate(results):
        if result.failed:
            window = result.window
            print(f"column_score.py: window {number} ({window.start * 1e6:.3f} to {window.end * 1e6:.3f} us, "
                  f"expected {window.expected or 'none'}) failed: {result.reason}", file=sys.stderr)

    handshakes = request_figures(t, requests, acks, events, vdd)
    figures = {
        "errors": sum(result.failed for result in results),
        "windows": len(windows),
        "events": len(events),
        "requests": handshakes.requests,
        "lost_requests": handshakes.lost,
        "extra_events": handshakes.extra,
    }
    if handshakes.longest_service is not None:
        figures["handshake_max_us"] = handshakes.longest_service * 1e6
        figures["request_wait_max_us"] = handshakes.longest_wait * 1e6
    spacing = shortest_spacing(events)
    if spacing is not None:
        figures["event_spacing_min_us"] = spacing * 1e6

    # wake after sleep, where the deck records the live pixels' a1 and a2
    outputs = [f"v(xslice.{stage}_{index})" for stage in ("a1", "a2") for index in range(len(rows))]
    if any(name in waves for name in outputs):
        missing = [name for name in outputs + ["v(crst)"] if name not in waves]
        if missing:
            raise measure.WavesError(f"no column {', '.join(missing)}")
        wake = wake_figures(t, en, waves["v(crst)"], [waves[name] for name in outputs], events, vdd)
        if wake is not None:
            if wake.settle is not None:
                figures["wake_settle_us"] = wake.settle * 1e6
            figures["wake_events"] = wake.events
            figures["wake_release_us"] = (wake.release - wake.wake) * 1e6
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="column_score.py")
    parser.add_argument("waves")
    parser.add_argument("events")
    parser.add_argument("--vdd", type=float, help="supply in V (default: maximum of v(en))")
    parser.add_argument("--rows", default=",".join(str(row) for row in LIVE_ROWS),
                        help="rows of the live pixels, in the order of the stim, req_n and ack columns")
    options = parser.parse_args(arguments)
    try:
        rows = [int(row) for row in options.rows.split(",")]
    except ValueError:
        parser.error("--rows takes comma-separated integers")

    try:
        waves = measure.read_waves(waves_path(options.waves))
        events = read_events(waves_path(options.events))
        names = ["v(en)"] + [f"v({kind}{index})" for kind in ("stim", "req_n", "ack") for index in range(len(rows))]
        missing = [name for name in names if name not in waves]
        if missing:
            raise measure.WavesError(f"{options.waves}: no column {', '.join(missing)}")
        vdd = options.vdd if options.vdd is not None else float(np.max(waves["v(en)"]))
        if vdd <= 0.5:
            raise measure.WavesError(f"{options.waves}: en never rises (maximum {vdd:.3f} V), give --vdd")
        figures = column_figures(waves, events, rows, vdd)
    except (measure.WavesError, EventsError, ValueError) as error:
        print(f"column_score.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["windows"] < 2:
        print(f"column_score.py: {figures['windows']} window found, need at least 2", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
