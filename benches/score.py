import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SETTLE_TOLERANCE = 0.03
# diff settles with about 2.4 us of time constant against the comparators' inputs, so the
# pedestal is read eight time constants after the reset release. At 2 us it read several mV low.
PEDESTAL_DELAY = 20e-6


def figure_line(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    return f"{name} = {round(float(value), 4) + 0.0:.4f}"


def column(waves, name):
    if name not in waves:
        raise measure.WavesError(f"no column {name}")
    return waves[name]


def supply(waves, given):
    if given is not None:
        vdd = given
    elif "v(en)" in waves:
        vdd = float(np.max(waves["v(en)"]))
    else:
        raise measure.WavesError("no v(en) column to take the supply from, give --vdd")
    if vdd <= 0:
        raise measure.WavesError(f"supply of {vdd:g} V, en never rises")
    return vdd


def events(waves, vdd):
    t = waves["time"]
    on = measure.rising_edges(t, column(waves, "v(on)"), vdd / 2)
    off = measure.rising_edges(t, column(waves, "v(off)"), vdd / 2)
    return on, off


def first_reset_release(waves, vdd):
    if "v(rst)" not in waves:
        return None
    releases = measure.falling_edges(waves["time"], waves["v(rst)"], vdd / 2)
    return float(releases[0]) if len(releases) else None


def step_figures(waves, options):
    t = waves["time"]
    vdd = supply(waves, options.vdd)
    on, off = events(waves, vdd)
    figures = {}

    # step window
    window = measure.windows(t, column(waves, "v(stim)"), waves.get("v(en)"), vdd)[-1]
    if window.ratio is None:
        print("score.py: no stim step found", file=sys.stderr)
    else:
        on_in = measure.events_in(window, on, closed=True)
        off_in = measure.events_in(window, off, closed=True)
        wanted, wrong = (on_in, off_in) if window.ratio > 1 else (off_in, on_in)
        if len(wanted):
            figures["latency_us"] = (np.min(wanted) - window.start) * 1e6
        figures["wrong_events"] = len(wrong)
        figures["events"] = len(on_in) + len(off_in)

    # reset pedestal
    releases = measure.falling_edges(t, column(waves, "v(rst)"), vdd / 2)
    if not len(releases):
        raise measure.WavesError("rst is never released, so there is no pedestal to read")
    at = float(releases[0]) + PEDESTAL_DELAY
    if at > t[-1]:
        raise measure.WavesError(f"the record ends at {t[-1] * 1e6:.3f} us, before diff settles "
                                 f"{PEDESTAL_DELAY * 1e6:g} us after the reset release at {releases[0] * 1e6:.3f} us")
    difference = column(waves, "v(diff)") - column(waves, "v(vref)")
    figures["pedestal_mv"] = measure.value_at(t, difference, at) * 1e3

    # diff drift
    if options.drift_from is not None:
        diff = column(waves, "v(diff)")
        if t[0] <= options.drift_from <= t[-1] and t[0] <= options.drift_to <= t[-1]:
            start = measure.value_at(t, diff, options.drift_from)
            end = measure.value_at(t, diff, options.drift_to)
            figures["drift_mv"] = (end - start) * 1e3
        else:
            print("score.py: drift interval is outside the record", file=sys.stderr)
    return figures


def function_figures(waves, options):
    t = waves["time"]
    vdd = supply(waves, options.vdd)
    on, off = events(waves, vdd)
    windows = measure.windows(t, column(waves, "v(stim)"), column(waves, "v(en)"), vdd)
    if len(windows) < 2:
        return {"windows": len(windows)}

    result = measure.score(windows, on, off)
    for number, item in enumerate(result.results):
        if item.failed:
            window = item.window
            print(f"score.py: window {number} ({window.expected}, {window.start * 1e6:.3f} to "
                  f"{window.end * 1e6:.3f} us) failed with {item.on_events} ON and {item.off_events} OFF",
                  file=sys.stderr)

    figures = {"errors": result.failures}
    if result.latency is not None:
        figures["latency_us"] = result.latency * 1e6
    figures["windows"] = len(windows)
    return figures


def wake_figures(waves, options):
    t = waves["time"]
    vdd = supply(waves, options.vdd)
    on, off = events(waves, vdd)
    figures = {}

    # enable time
    t_en = options.t_en
    if t_en is None:
        rises = measure.rising_edges(t, column(waves, "v(en)"), vdd / 2)
        if not len(rises):
            raise measure.WavesError("en never rises, give --t-en")
        t_en = float(rises[0])

    # output settling
    settles = [measure.settle_time(t, column(waves, name), t_en, SETTLE_TOLERANCE) for name in ("v(a1)", "v(a2)")]
    if all(settle is not None for settle in settles):
        figures["settle_us"] = max(settles) * 1e6

    # events after release
    release = first_reset_release(waves, vdd)
    if release is not None:
        figures["events"] = int(np.sum(on > release) + np.sum(off > release))
    return figures


KINDS = {"step": step_figures, "function": function_figures, "wake": wake_figures}


def waves_path(name):
    path = Path(name)
    # signoff starts post scripts in the project's root while the deck writes in its run folder
    if not path.is_absolute() and not path.exists() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="score.py")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, help="supply in V (default: maximum of v(en))")
    parser.add_argument("--drift-from", type=float, help="step: start of the diff drift, s")
    parser.add_argument("--drift-to", type=float, help="step: end of the diff drift, s")
    parser.add_argument("--t-en", type=float, help="wake: en rise time, s (default: its first rising edge)")
    options = parser.parse_args(arguments)
    if (options.drift_from is None) != (options.drift_to is None):
        parser.error("--drift-from and --drift-to go together")

    path = waves_path(options.file)
    try:
        waves = measure.read_waves(path)
    except measure.WavesError as error:
        print(f"score.py: {error}", file=sys.stderr)
        return 1
    try:
        figures = KINDS[options.kind](waves, options)
    except ValueError as error:
        print(f"score.py: {path}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(figure_line(name, value))
    if options.kind == "function" and figures["windows"] < 2:
        print(f"score.py: {path}: {figures['windows']} window found, need at least 2", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
