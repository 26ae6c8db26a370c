import re

import numpy as np
from scipy import optimize, signal

I_REF = 1e-9  # the model's logs are of current over 1 nA


class FitError(ValueError):
    pass


# READING

def dark_current(temp_c):
    """The bench photodiode's dark current: 0.5 pA at 70 C, halving every 7 C."""
    return 0.5e-12 * 2.0 ** ((temp_c - 70.0) / 7.0)


def read_echoes(text, name, count):
    """The 'name = value' lines of a log, exactly count of them, as floats in order."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != count:
        raise FitError(f"{len(found)} lines for {name}, expected {count}")
    try:
        values = [float(value) for value in found]
    except ValueError as error:
        raise FitError(f"{name}: not a number ({error})") from error
    if not all(np.isfinite(values)):
        raise FitError(f"{name}: value is not finite")
    return values


def read_dc_rows(text, backgrounds, ratios):
    """The 'dc BACKGROUND RATIO pr a1 a2 pr_rep a1_rep a2_rep' lines, one for each pair, as a
    dict of arrays in the order given."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "dc":
            continue
        if len(fields) != 9:
            raise FitError(f"dc line with {len(fields)} fields: {line.strip()[:80]}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise FitError(f"dc line not read: {line.strip()[:80]}") from error
        if not all(np.isfinite(values)):
            raise FitError(f"dc line not finite: {line.strip()[:80]}")
        key = (values[0], values[1])
        if key in rows:
            raise FitError(f"dc line repeated for {key}")
        rows[key] = values[2:]
    table = []
    for background in backgrounds:
        for ratio in ratios:
            key = (float(f"{background:g}"), float(f"{ratio:g}"))
            if key not in rows:
                raise FitError(f"no dc line for background {background:g} and ratio {ratio:g}")
            table.append([background, ratio, *rows[key]])
    table = np.array(table)
    names = ["background", "ratio", "pr", "a1", "a2", "pr_rep", "a1_rep", "a2_rep"]
    return {name: table[:, column] for column, name in enumerate(names)}


def corner_header(header_text):
    """The corner's temperature, supply and options from signoff's header, without the kit's
    models, which the Verilog-A model does not use and which take most of a short run to read."""
    keep = [line for line in header_text.splitlines() if line.startswith((".temp ", ".param vdd=", ".option "))]
    found = re.findall(r"^\.param vdd=(\S+)\s*$", header_text, re.MULTILINE)
    if len(found) != 1 or not any(line.startswith(".temp ") for line in keep):
        raise FitError("the header has no single '.param vdd=' line or no '.temp' line")
    return "\n".join(keep) + "\n", float(found[0])


# PHOTORECEPTOR

def fit_log_cubic(current, value):
    """value = c0 + c1 x + c2 x^2 + c3 x^3 with x = ln(current / 1 nA); coefficients and rms."""
    current = np.asarray(current, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(current) < 5 or np.any(current <= 0):
        raise FitError("need five or more positive currents")
    x = np.log(current / I_REF)
    coefficients = np.polynomial.polynomial.polyfit(x, value, 3)
    residual = value - np.polynomial.polynomial.polyval(x, coefficients)
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def lowpass(t, x, tau, y0=None):
    """First-order lag of a piecewise-linear x, exact between samples."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if tau <= 0:
        raise FitError("time constant must be positive")
    start = x[0] if y0 is None else y0
    steps = np.diff(t)
    if len(steps) and np.all(steps > 0) and np.ptp(steps) < 1e-6 * steps[0]:
        # on a uniform grid the same update is a fixed first-order filter
        h = steps[0]
        decay = np.exp(-h / tau)
        b = [1 - tau / h * (1 - decay), -decay + tau / h * (1 - decay)]
        y, _ = signal.lfilter(b, [1, -decay], x[1:], zi=[decay * start + b[1] * x[0]])
        return np.concatenate(([start], y))
    y = np.empty_like(x)
    y[0] = start
    for n in range(1, len(t)):
        h = t[n] - t[n - 1]
        if h <= 0:
            y[n] = y[n - 1]
            continue
        slope = (x[n] - x[n - 1]) / h
        decay = np.exp(-h / tau)
        y[n] = x[n] - slope * tau + (y[n - 1] - x[n - 1] + slope * tau) * decay
    return y


def uniform(waves, start, end, step):
    """Every column of a record interpolated onto a uniform time grid."""
    t = waves["time"]
    if start < t[0] or end > t[-1]:
        raise FitError(f"{start:g} to {end:g} s is outside the record")
    grid = np.arange(start, end, step)
    return {name: (grid if name == "time" else np.interp(grid, t, values)) for name, values in waves.items()}


def fit_lag(t, drive, response, gain, low=1e-9, high=1e-2):
    """tau for which response - response[0] is best matched by gain times the lag of
    drive - drive[0]; tau and the rms error relative to the response's swing."""
    t = np.asarray(t, dtype=float)
    drive = np.asarray(drive, dtype=float) - drive[0]
    response = np.asarray(response, dtype=float) - response[0]
    swing = np.max(np.abs(response))
    if swing == 0 or len(t) < 10:
        raise FitError("no response to fit a time constant to")

    def error(log_tau):
        predicted = gain * lowpass(t, drive, np.exp(log_tau), 0.0)
        return float(np.mean((predicted - response) ** 2))

    # coarse grid, then a bounded search around its best point
    grid = np.linspace(np.log(low), np.log(high), 41)
    errors = [error(value) for value in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise FitError(f"time constant at the edge of {low:g} to {high:g} s")
    result = optimize.minimize_scalar(error, bounds=(grid[best - 1], grid[best + 1]), method="bounded")
    return float(np.exp(result.x)), float(np.sqrt(result.fun) / swing)


def fit_power_law(current, tau):
    """tau = tau_1n (1 nA / current) ** exponent, by least squares in logs."""
    current = np.asarray(current, dtype=float)
    tau = np.asarray(tau, dtype=float)
    if len(current) < 2 or np.any(current <= 0) or np.any(tau <= 0):
        raise FitError("need two or more positive currents and time constants")
    slope, intercept = np.polyfit(np.log(current / I_REF), np.log(tau), 1)
    return float(np.exp(intercept)), float(-slope)


# PREAMPS

def fit_stage(u, out):
    """out = level + g1 u + g2 u^2 + g3 u^3 at one background; coefficients and rms."""
    u = np.asarray(u, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(u) < 5:
        raise FitError("need five or more points for a stage")
    coefficients = np.polynomial.polynomial.polyfit(u, out, 3)
    residual = out - np.polynomial.polynomial.polyval(u, coefficients)
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_stage_over_background(background, u, out):
    """A stage over several backgrounds: level and g1 linear in x = ln(background / 1 nA), g2 and
    g3 common. Returns the parameters and the rms error of the whole surface."""
    background = np.asarray(background, dtype=float)
    u = np.asarray(u, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(set(background)) < 2:
        raise FitError("need two or more backgrounds")
    x = np.log(background / I_REF)
    basis = np.column_stack([np.ones_like(u), x, u, x * u, u ** 2, u ** 3])
    solution, *_ = np.linalg.lstsq(basis, out, rcond=None)
    residual = out - basis @ solution
    names = ["level_0", "level_1", "g1_0", "g1_1", "g2_0", "g3_0"]
    return dict(zip(names, map(float, solution))), float(np.sqrt(np.mean(residual ** 2)))


def stage_value(parameters, background, u):
    x = np.log(np.asarray(background, dtype=float) / I_REF)
    p = parameters
    return (p["level_0"] + p["level_1"] * x + (p["g1_0"] + p["g1_1"] * x) * u
            + p["g2_0"] * u ** 2 + p["g3_0"] * u ** 3)


# DIFFERENCER AND COMPARATORS

def crossing_time(t, v, level, after, rising=True):
    """First time after 'after' at which v crosses level in the given direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) if rising else -np.asarray(v, dtype=float)
    level = level if rising else -level
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] > after))[0]
    if len(index) == 0:
        raise FitError(f"no {'rising' if rising else 'falling'} crossing of {abs(level):g} after {after:g} s")
    n = index[0]
    return float(t[n] + (level - v[n]) / (v[n + 1] - v[n]) * (t[n + 1] - t[n]))


def comparator_offset(t, inp, inn, out, vdd, after, lead):
    """Offset of a comparator whose out rises once inp - inn passes it: inp - inn 'lead'
    seconds before out first crosses vdd/2 after 'after', so that the kick of the output's own
    edge on its input is left out."""
    t_trip = crossing_time(t, out, vdd / 2, after)
    t_read = t_trip - lead
    return float(np.interp(t_read, t, inp) - np.interp(t_read, t, inn))


def gain_db(delta_out, delta_in):
    if delta_in == 0:
        raise FitError("no input step")
    return float(20 * np.log10(abs(delta_out / delta_in)))
