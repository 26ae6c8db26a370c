import argparse
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BACKGROUNDS = [1e-11, 1e-9, 1e-8]
BACKGROUND_NAMES = {1e-11: "10 pA", 1e-9: "1 nA", 1e-8: "10 nA"}


class DatasheetError(RuntimeError):
    pass


# READING RUNS

def parse_folder(name, corners):
    """'ss_hot_iph_1e-09_ratio_0.8' -> ('ss_hot', {'iph': 1e-9, 'ratio': 0.8})."""
    corner = next((c for c in sorted(corners, key=len, reverse=True) if name == c or name.startswith(c + "_")), None)
    if corner is None:
        raise DatasheetError(f"run folder {name!r} names no corner")
    tokens = name[len(corner):].strip("_").split("_") if name != corner else []
    if len(tokens) % 2:
        raise DatasheetError(f"run folder {name!r} is not corner and key_value pairs")
    try:
        return corner, {tokens[n]: float(tokens[n + 1]) for n in range(0, len(tokens), 2)}
    except ValueError as error:
        raise DatasheetError(f"run folder {name!r}: {error}") from error


def printed(folder):
    """Every 'name = number' line of a run's logs, as lists in the order printed."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for name, value in re.findall(r"^([A-Za-z_][\w]*)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$",
                                      path.read_text(), re.MULTILINE):
            values.setdefault(name, []).append(float(value))
    return values


def runs(spec, bench, corners):
    """(corner, conditions, printed figures, folder) for each run of a bench. spec is a run's spec
    folder, or a folder of several runs (one for each corner) whose names start with the bench's."""
    folders = [spec / bench] if (spec / bench).is_dir() else sorted(spec.glob(f"{bench}_*/spec/{bench}"))
    found = []
    for folder in folders:
        for run in sorted(folder.iterdir()):
            if run.is_dir():
                corner, conditions = parse_folder(run.name, corners)
                found.append((corner, conditions, printed(run), run))
    if not found:
        raise DatasheetError(f"no runs of bench {bench} in {spec}")
    return found


def pick(found, name, corner=None, **conditions):
    """All values of one figure over the runs that match, or an error where none was printed."""
    values = []
    for run_corner, run_conditions, figures, _ in found:
        if corner is not None and run_corner != corner:
            continue
        if any(abs(run_conditions.get(key, float("nan")) - value) > 1e-6 * abs(value) for key, value in conditions.items()):
            continue
        if name not in figures:
            raise DatasheetError(f"{name} not printed at {run_corner} {run_conditions}")
        values += figures[name]
    if not values:
        raise DatasheetError(f"no run with {name} at {corner or 'any corner'} {conditions}")
    return values


def spread(found, name, corners, **conditions):
    """(minimum, value at tt, maximum) over the corners."""
    every = [value for corner in corners for value in pick(found, name, corner, **conditions)]
    typical = pick(found, name, "tt", **conditions)
    return min(every), typical[0] if len(typical) == 1 else statistics.mean(typical), max(every)


# TABLE

def number(value, digits=3):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def rst_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def characteristics(run, extra, corners, sweep):
    spec = run / "spec"
    rows = []

    def add(parameter, conditions, low, typical, high, unit, source, digits=3):
        rows.append([parameter, conditions, number(low, digits), number(typical, digits), number(high, digits), unit, source])

    # events
    step = runs(spec, "step", corners)
    for ratio, sign in ((1.2, "+20%"), (0.8, "-20%")):
        for background in BACKGROUNDS:
            add(f"Latency, {sign} step", f"{BACKGROUND_NAMES[background]}", *spread(step, "latency_us", corners,
                iph=background, ratio=ratio), "us", "E")
    wrong = max(max(pick(step, "wrong_events", iph=b, ratio=r)) for b in BACKGROUNDS for r in (1.2, 0.8))
    add("Events of the other polarity, +-20% step", "10 pA to 10 nA, 2 ms", None, None, wrong, "", "E")
    small = max(max(pick(step, "events", iph=b, ratio=r)) for b in BACKGROUNDS for r in (1.05, 0.95))
    add("Events after a +-5% step", "10 pA to 10 nA, 2 ms", None, None, small, "", "E")

    # gain and levels
    gain = runs(spec, "gain", corners)
    for background in BACKGROUNDS:
        add("Gain, pr to diff", f"{BACKGROUND_NAMES[background]}, 2% step", *spread(gain, "gain_db", corners,
            iph=background), "dB", "E")
    level = runs(spec, "level", corners)
    for stage in ("a1", "a2"):
        add(f"{stage.upper()} level from its set point", "10 pA to 10 nA", None, None,
            max(pick(level, f"{stage}_error_mv")), "mV", "E")

    # wake
    wake = runs(spec, "wake", corners)
    add("Wake, A1 and A2 within 30 mV", "1 nA, after 400 us asleep", *spread(wake, "settle_us", corners), "us", "E")
    add("Events after reset release", "100 us after wake", None, None, max(pick(wake, "events")), "", "E")

    # column wake and supply
    column = runs(spec, "column", corners)
    add("Column wake, A1 and A2 within 30 mV", "10 nA, after 60 us asleep", *spread(column, "wake_settle_us", corners,
        iph=1e-8), "us", "S")
    add("Column events after crst release", "100 us, 1 nA and 10 nA", None, None, max(pick(column, "wake_events")), "",
        "S")
    add("Column supply current, awake", "10 nA, bench references included", *spread(column, "supply_awake_ua",
        corners, iph=1e-8), "uA", "S")
    add("Column supply current, asleep", "10 nA, bench references included", *spread(column, "supply_asleep_ua",
        corners, iph=1e-8), "uA", "S")

    # threshold
    threshold = runs(spec, "threshold", corners)
    samples = pick(threshold, "on_pct", "tt")
    add("ON threshold, mean of mismatch samples", f"1 nA, tt, {len(samples)} samples", None,
        statistics.mean(samples), None, "%", "E")
    add("ON threshold, sigma", f"1 nA, tt, {len(samples)} samples", None, statistics.stdev(samples), None, "%", "E")
    for polarity in ("on", "off"):
        values = {record["corner"]: record["threshold_pct"] for record in sweep["thresholds"]
                  if record["background"] == 1e-9 and record["ratio"] == 1.0 and record["polarity"] == polarity}
        if any(not isinstance(values.get(corner), float) for corner in corners):
            raise DatasheetError(f"the threshold sweep has no {polarity} threshold at 1 nA for every corner")
        add(f"{polarity.upper()} threshold", "1 nA, slow ramp", min(values.values()), values["tt"], max(values.values()),
            "%", "M")

    # supply
    supply = runs(extra, "supply", corners)
    add("Supply current, awake", "1 nA, bench references apart", *spread(supply, "own_ua", corners), "uA", "E2")
    add("Supply current, asleep", "1 nA, bench references apart", *spread(supply, "own_sleep_ua", corners), "uA", "E2")
    add("Supply current with bench references", "1 nA, awake", *spread(supply, "idd_ua", corners), "uA", "E2")

    # noise
    noise = runs(spec, "noise", corners)
    for background in BACKGROUNDS:
        low, typical, high = spread(noise, "noise_uv", corners, iph=background)
        add("Noise on diff, rms", f"{BACKGROUND_NAMES[background]}, 80 Hz to 100 MHz", low / 1e3, typical / 1e3,
            high / 1e3, "mV", "B")
    for background in BACKGROUNDS:
        add("5% step over threshold, in noise sigma", f"{BACKGROUND_NAMES[background]}", *spread(noise,
            "margin_sigma", corners, iph=background), "", "B")

    # local range and global change
    local = runs(spec, "local_range", corners)
    add("Failed windows, pixel off the background", "1 nA, pixel at 1/4 and 4 times", None, None,
        max(pick(local, "errors")), "", "E")
    global_runs = runs(extra, "global", corners)
    global_events = [value for name in ("on_events", "off_events") for prefix in ("up", "down")
                     for value in pick(global_runs, f"{prefix}_{name}")]
    add("Events after a +-20% step of the whole scene", "10 pA and 1 nA", None, None, max(global_events), "", "E2")
    excursion = [value for prefix in ("up", "down") for value in pick(global_runs, f"{prefix}_excursion_mv")]
    add("diff from vref during those steps", "10 pA and 1 nA, pedestal included", None, None, max(excursion), "mV",
        "E2")

    # model and area
    model = runs(spec, "model", corners)
    add("Model gain against the transistors", "10 pA, 1 nA, 10 nA", None, None,
        max(pick(model, "gain_error_db")), "dB", "M")
    tile = json.loads((run.parent / "pixel" / "report.json").read_text())["figures"]
    add("Area of the pixel tile", "chan_core and handshake, drawn", None, tile["pixel.area_um2"], None, "um2", "L",
        digits=4)
    return rows


# PLOTS

def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6.4, 3.4), dpi=100)


def finish(figure, axes, title, path, **legend):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(**legend)
    figure.text(0.99, 0.01, "tools/datasheet.py", fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    figure.savefig(path)


def plot_step(run, corners, path):
    step = runs(run / "spec", "step", corners)
    figure, axes = new_figure()
    for background, colour in zip(BACKGROUNDS, ["tab:blue", "tab:green", "tab:red"]):
        folder = next(f for c, cond, _, f in step if c == "tt" and cond.get("iph") == background and cond.get("ratio") == 1.2)
        waves = measure.read_waves(folder / "waves.txt")
        t, stim = waves["time"], waves["v(stim)"]
        t_step = measure.stim_steps(t, stim)[0][0]
        after = t > t_step
        axes.semilogx(1e6 * (t[after] - t_step), 1e3 * (waves["v(diff)"][after] - waves["v(vref)"][after]),
                      color=colour, label=f"{BACKGROUND_NAMES[background]}")
        events = measure.rising_edges(t, waves["v(on)"], 0.9)
        events = events[events > t_step]
        if len(events):
            axes.axvline(1e6 * (events[0] - t_step), color=colour, linestyle=":", linewidth=1)
    axes.axhline(-105, color="grey", linewidth=0.8)
    axes.text(1.2, -100, "von - vref", fontsize=7, color="grey")
    axes.set_xlim(1, 2000)
    axes.set_xlabel("time after a +20% step (us)")
    axes.set_ylabel("diff - vref (mV)")
    finish(figure, axes, "Step response, tt, extracted core (dotted: ON event)", path, fontsize=8)


def plot_gain(run, corners, path):
    gain = runs(run / "spec", "gain", corners)
    model = runs(run / "spec", "model", corners)
    figure, axes = new_figure()
    colours = dict(zip(corners, ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))
    for corner in corners:
        values = [pick(gain, "gain_db", corner, iph=b)[0] for b in BACKGROUNDS]
        axes.semilogx(BACKGROUNDS, values, "-o", color=colours[corner], markersize=4, label=f"{corner}")
        modelled = [pick(model, f"model_gain_{label}_db", corner)[0] for label in ("10pa", "1na", "10na")]
        axes.semilogx(BACKGROUNDS, modelled, "--", color=colours[corner], linewidth=1)
    axes.axhspan(27, 33, color="green", alpha=0.06)
    axes.set_ylim(26, 34)
    axes.set_xlabel("background photocurrent (A)")
    axes.set_ylabel("gain pr to diff (dB)")
    finish(figure, axes, "Gain, extracted core (solid) and model (dashed)", path, fontsize=7, ncol=5,
           loc="lower center")


def plot_local_range(run, corners, path):
    figure, axes = new_figure()
    colours = dict(zip(corners, ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))
    for corner in corners:
        lines = [line.split() for line in (run / "spec" / "model" / corner / "dc.log").read_text().splitlines()
                 if line.startswith("dc 1e-09 ")]
        if len(lines) < 5:
            raise DatasheetError(f"model bench at {corner}: too few dc lines at 1 nA")
        ratio = np.array([float(line[2]) for line in lines])
        a1 = np.array([float(line[4]) for line in lines])
        a2 = np.array([float(line[5]) for line in lines])
        axes.semilogx(ratio, a1, "-", color=colours[corner], label=f"{corner} a1")
        axes.semilogx(ratio, a2, "--", color=colours[corner], label=f"{corner} a2")
    axes.axvspan(0.25, 4, color="green", alpha=0.06)
    axes.set_xlabel("pixel over replica photocurrent (replica at 1 nA)")
    axes.set_ylabel("operating point (V)")
    finish(figure, axes, "A1 (solid) and A2 (dashed) of a pixel off the background, extracted core", path,
           fontsize=6, ncol=5, loc="upper center")


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="the datasheet's table and plots from a sign-off run")
    parser.add_argument("--run", default="build/signoff/channel", help="signoff run of signoff/channel.toml")
    parser.add_argument("--run-name", required=True, help="how the datasheet names that run")
    parser.add_argument("--extra", default="build/datasheet", help="make datasheet-runs: supply and global")
    parser.add_argument("--extra-name", required=True, help="how the datasheet names those runs")
    parser.add_argument("--sweep", default="build/threshold_sweep/thresholds.json")
    parser.add_argument("--table", default="doc/datasheet_table.rst")
    options = parser.parse_args(arguments)

    run, extra = ROOT / options.run, ROOT / options.extra
    limits = ROOT / tomllib.loads((ROOT / "signoff/channel.toml").read_text())["include"]
    corners = [corner["name"] for corner in tomllib.loads(limits.read_text())["corner"]]
    try:
        report = json.loads((run / "report.json").read_text())
        sweep = json.loads((ROOT / options.sweep).read_text())
        rows = characteristics(run, extra, corners, sweep)
    except (OSError, KeyError, ValueError, DatasheetError, measure.WavesError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "From"]
    sources = [
        f"E: extracted chan_core with schematic level control and bias generator, {options.run_name}"
        f" (signoff verdict {report['verdict']})",
        f"E2: extracted chan_core as in E, {options.extra_name}",
        f"B: the blocks' schematics with the extracted core's node capacitances (.noise), {options.run_name}",
        f"M: the Verilog-A model with its parameters from the model bench at each corner, {options.run_name}"
        f" (gain error) and the threshold sweep at commit {sweep['commit']}",
        f"L: the drawn layout of the pixel tile (Magic, signoff/pixel.toml), {options.run_name}",
        f"S: the column bench, an extracted slice of four tiles and a stand-in for the other 60 pixels with schematic"
        f" level control, bias generator and line interface and the controller's RTL, {options.run_name}",
    ]
    text = "\n".join([
        "..",
        "   Generated by tools/datasheet.py (make datasheet) from the runs named below. Do not edit.",
        "",
        rst_table(header, rows),
        "",
        "Min and Max are over the five corners (tt, ss and ff at 0 C and 70 C, 1.62 to 1.98 V), Typ is tt."
        " A row with only Max gives the worst case over every corner and condition listed.",
        "",
    ] + [f"* {line}" for line in sources]) + "\n"
    (ROOT / options.table).write_text(text)
    plot_step(run, corners, ROOT / "doc/datasheet_step.png")
    plot_gain(run, corners, ROOT / "doc/datasheet_gain.png")
    plot_local_range(run, corners, ROOT / "doc/datasheet_local_range.png")
    print(f"datasheet: {len(rows)} rows into {options.table}, three plots into doc/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
