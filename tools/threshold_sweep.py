import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from ngspice_batch import SimulationError, simulate  # noqa: E402

BACKGROUNDS = [1e-12 * 10 ** (n / 2) for n in range(11)]  # 1 pA to 100 nA, two points a decade
RATIOS = [0.25, 1.0, 4.0]  # pixel over replica
T_RELEASE = 10e-6
T_START = 20e-6
# The ramp is ten times the threshold bench's at 1 nA and 500 photoreceptor time constants at
# least, so the chain's lag reads under 0.03% of contrast.
RAMP_MIN = 25e-3
RAMP_OVER_TAU = 500
REACH = 1.0  # each ramp runs to +100% (ON) or -63% (OFF) of contrast


class SweepError(RuntimeError):
    pass


# CONTRAST

def ramp_time_constant(current, tau_1n, tau_exp):
    tau_pr = tau_1n * (1e-9 / current) ** tau_exp
    return max(RAMP_MIN, RAMP_OVER_TAU * tau_pr)


def contrast_at(t_event, ramp, polarity):
    """Contrast reached by an exponential ramp from T_START, in percent of the photocurrent:
    rising for ON, falling (given as a positive figure) for OFF."""
    elapsed = t_event - T_START
    if elapsed < 0:
        raise SweepError(f"event at {t_event:g} s, before the ramp starts")
    if polarity == "on":
        return 100 * (math.exp(elapsed / ramp) - 1)
    if polarity == "off":
        return 100 * (1 - math.exp(-elapsed / ramp))
    raise SweepError(f"no polarity {polarity!r}")


def read_event_time(log):
    """The event_time line of a model run: a time, or -1 where no event came."""
    found = re.findall(r"^event_time\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SweepError(f"{len(found)} event_time lines in the run's log")
    try:
        value = float(found[0])
    except ValueError as error:
        raise SweepError(f"event_time = {found[0]!r} is no number") from error
    return None if value < 0 else value


def read_cards(text):
    """tau_1n and tau_exp of the photoreceptor card."""
    line = next((line for line in text.splitlines() if line.startswith(".model photoreceptor_fit ")), None)
    if line is None:
        raise SweepError("no photoreceptor_fit card")
    values = dict(re.findall(r"(\w+)=(\S+)", line))
    try:
        return float(values["tau_1n"]), float(values["tau_exp"])
    except (KeyError, ValueError) as error:
        raise SweepError(f"photoreceptor_fit card not read ({error})") from error


# MODEL RUNS

def sweep_deck(header, cards, background, ratio, polarity, ramp, vdd):
    pixel = background * ratio
    sign = 1 if polarity == "on" else -1
    t_end = T_START + REACH * ramp
    output = "on" if polarity == "on" else "off"
    return f"""threshold of the model: {polarity} at {background:g} A, pixel at {ratio:g} times
.include {header}
.include {cards}
.include {ROOT}/model/channel_model.spice
Vdd vdd 0 {{vdd}}
Bstim stim 0 V = {pixel:g}*exp({sign}*max(time - {T_START:g}, 0)/{ramp:g})
Vstim_rep stim_rep 0 {background:g}
Vrst rst 0 pwl(0 {{vdd}} {T_RELEASE:g} {{vdd}} {T_RELEASE + 5e-9:g} 0)
Vref vref 0 0.6
Von von 0 0.495
Voff voff 0 0.705
Xmodel stim stim_rep rst vref von voff on off pr a1 a2 diff vdd channel_model
.tran {t_end / 4000:g} {t_end:g} 0 {t_end / 4000:g}
.control
run
* the crossing is measured only where there is one, so that no event is no failed measure
let t_event = -1
meas tran out_peak max v({output}) from={T_RELEASE:g}
if out_peak > {vdd / 2:g}
  meas tran t_event when v({output})={vdd / 2:g} rise=1 from={T_RELEASE:g}
end
echo "event_time = $&t_event"
.endc
.end
"""


def current_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")


def model_bench(corner, out, reuse=False):
    """The model bench at one corner through signoff, for its cards and header, and the commit
    that it ran at."""
    run = out / "spec" / "model" / corner
    if reuse and (run / "model_cards.spice").is_file() and (out / "commit.txt").is_file():
        return run, (out / "commit.txt").read_text().strip()
    commit = current_commit()
    result = subprocess.run(["signoff", "sim", "signoff/channel.toml", "model", "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (run / "model_cards.spice").is_file():
        raise SweepError(f"model bench failed at {corner}, see {out.parent / corner}.log")
    (out / "commit.txt").write_text(commit + "\n")
    return run, commit


def sweep_corner(corner, build, reuse=False):
    """Every threshold at one corner; a dict keyed by (background, ratio, polarity) whose value
    is the contrast in percent, or the reason for none."""
    run, commit = model_bench(corner, build / corner, reuse)
    tau_1n, tau_exp = read_cards((run / "model_cards.spice").read_text())
    folder = build / corner / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, vdd = model_fit.corner_header((run / "header.spice").read_text())
    except model_fit.FitError as error:
        raise SweepError(f"{corner}: {error}") from error
    (folder / "header.spice").write_text(header)
    results = {}
    for background in BACKGROUNDS:
        for ratio in RATIOS:
            ramp = ramp_time_constant(background * ratio, tau_1n, tau_exp)
            for polarity in ("on", "off"):
                name = f"{polarity}_{background:.3g}_{ratio:g}"
                text = sweep_deck(folder / "header.spice", run / "model_cards.spice", background, ratio, polarity, ramp,
                                  vdd)
                environment = dict(os.environ, SPICE_USERINIT_DIR=str(build / corner / "spice"))
                try:
                    t_event = read_event_time(simulate(folder, name, text, environment, timeout=600))
                except (SweepError, SimulationError) as error:
                    results[(background, ratio, polarity)] = f"failed: {error}"
                    continue
                if t_event is None:
                    results[(background, ratio, polarity)] = "no event"
                    continue
                try:
                    results[(background, ratio, polarity)] = contrast_at(t_event, ramp, polarity)
                except SweepError as error:
                    results[(background, ratio, polarity)] = f"failed: {error}"
    return results, commit


# REPORT

def corners_of(config):
    limits = ROOT / tomllib.loads((ROOT / config).read_text())["include"]
    return [corner["name"] for corner in tomllib.loads(limits.read_text())["corner"]]


def cell(value):
    return f"{value:.2f}" if isinstance(value, float) else "none" if value == "no event" else "fail"


def table(results, corners, ratio):
    header = ["Background"] + [f"{corner} {polarity.upper()}" for corner in corners for polarity in ("on", "off")]
    rows = [header]
    for background in BACKGROUNDS:
        row = [f"{background:.3g} A"]
        for corner in corners:
            for polarity in ("on", "off"):
                row.append(cell(results[corner].get((background, ratio, polarity), "failed: not run")))
        rows.append(row)
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def report(results, corners, failures, bench_commit, sweep_commit):
    ratio_names = {0.25: "a quarter of", 1.0: "equal to", 4.0: "four times"}
    parts = [
        "..",
        "   Generated by tools/threshold_sweep.py (make threshold-sweep). Do not edit.",
        "",
        "Threshold sweep of the model",
        "============================",
        "",
        f"Contrast thresholds of the Verilog-A model, in percent of the pixel's photocurrent, at von 0.495 V,"
        f" voff 0.705 V and vref 0.6 V. Each corner's parameters come from the model bench run at that corner"
        f" (extracted core) at commit {bench_commit}, and the sweep ran at commit {sweep_commit}."
        f" The pixel's photocurrent ramps exponentially from its"
        f" level, slowly against the photoreceptor, and the threshold is the contrast reached when the output"
        f" rises. \"none\" means no event up to +100% (ON) or -63% (OFF), and \"fail\" a run that did not"
        f" complete.",
        "",
    ]
    if failures:
        parts += ["Failures:", ""] + [f"- {line}" for line in failures] + [""]
    for ratio in RATIOS:
        title = f"Pixel {ratio_names[ratio]} the replica's photocurrent"
        parts += [title, "-" * len(title), "", table(results, corners, ratio), ""]
    return "\n".join(parts)


def plot(results, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = dict(zip(corners, ["black", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))
    for corner in corners:
        for polarity, style in (("on", "-"), ("off", "--")):
            points = [(b, results[corner].get((b, 1.0, polarity))) for b in BACKGROUNDS]
            points = [(b, value) for b, value in points if isinstance(value, float)]
            if points:
                axes.semilogx([b for b, _ in points], [value for _, value in points], style, marker=".",
                              color=colours[corner], label=f"{corner} {polarity.upper()}")
    axes.set_xlabel("background photocurrent (A)")
    axes.set_ylabel("threshold (% contrast)")
    axes.set_title("Model: ON and OFF thresholds, pixel at the background", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.99, 0.01, "tools/threshold_sweep.py", fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    figure.savefig(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="threshold against background from the model at every corner")
    parser.add_argument("--config", default="signoff/channel.toml")
    parser.add_argument("--build", default="build/threshold_sweep")
    parser.add_argument("--table", default="doc/threshold_sweep.rst")
    parser.add_argument("--plot", default="doc/threshold_sweep.png")
    parser.add_argument("--corners", nargs="*", help="some corners only, while working")
    parser.add_argument("--reuse", action="store_true", help="keep model bench runs already in the build folder")
    options = parser.parse_args(arguments)

    build = ROOT / options.build
    build.mkdir(parents=True, exist_ok=True)
    corners = options.corners or corners_of(options.config)
    results, commits, failures = {}, set(), []
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {corner: pool.submit(sweep_corner, corner, build, options.reuse) for corner in corners}
        for corner, future in futures.items():
            try:
                results[corner], commit = future.result()
                commits.add(commit)
            except SweepError as error:
                results[corner] = {}
                failures.append(str(error))
    for corner in corners:
        failures += [f"{corner}, {b:.3g} A, pixel at {r:g}, {p.upper()}: {value}"
                     for (b, r, p), value in sorted(results[corner].items())
                     if isinstance(value, str) and value.startswith("failed")]
    commit = " and ".join(sorted(commits)) or "none"
    (ROOT / options.table).write_text(report(results, corners, failures, commit, current_commit()) + "\n")
    records = [{"corner": corner, "background": b, "ratio": r, "polarity": p, "threshold_pct": value}
               for corner in corners for (b, r, p), value in sorted(results[corner].items())]
    (build / "thresholds.json").write_text(json.dumps({"commit": commit, "thresholds": records}, indent=1))
    plot(results, corners, ROOT / options.plot)
    print(f"threshold sweep: {len(corners)} corners, {len(failures)} failures; wrote {options.table} and {options.plot}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
