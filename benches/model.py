import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402
from ngspice_batch import SimulationError, command_environment, simulate  # noqa: E402

BACKGROUNDS = [1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7]  # replica photocurrent of the DC sweeps
RATIOS = [0.1, 0.25, 0.5, 0.8, 1.0, 1.25, 2.0, 4.0, 10.0]  # pixel over replica
GAIN_BACKGROUNDS = [1e-11, 1e-9, 1e-8]  # those of the gain row
DIFF_STEP = 3e-3  # forced step of a2 for the differencer's gain
GLOBAL_BACKGROUND = 1e-7
GLOBAL_RATIO = 1.2
T_RELEASE = 10e-6  # differencer deck
T_A2_STEP = 40e-6
T_ON_RAMP = (150e-6, 550e-6)  # von from 0.45 to 0.65 V, 0.5 mV/us
T_OFF_RAMP = (600e-6, 1000e-6)  # voff from 0.65 to 0.45 V
COMPARATOR_LEAD = 2e-6


class BenchError(RuntimeError):
    pass


# TRANSISTOR DECKS

def fixture_top(root, header, netlist, title):
    return f"""{title}
.include {header}
.include {netlist}
.include {root}/ip/level_ctrl.spice
.include {root}/ip/channel.spice
"""


def dc_sweep_deck(root, header, netlist):
    """Operating points of the whole channel with rst high, pixel at k times the replica."""
    lines = []
    for background in BACKGROUNDS:
        lines.append(f"alter Vstim_rep dc={background:g}")
        for ratio in RATIOS:
            lines.append(f"alter Vstim dc={background * ratio:g}")
            lines.append("op")
            lines.append(f"echo dc {background:g} {ratio:g} $&v(xdut.pr) $&v(xdut.a1) $&v(xdut.a2) "
                         "$&v(xdut.xlevel.pr_rep) $&v(xdut.xlevel.a1_rep) $&v(xdut.xlevel.a2_rep)")
    control = "\n".join(lines)
    return fixture_top(root, header, netlist, "model: operating points against pixel and replica photocurrent") + f"""
Vdd vdd 0 {{vdd}}
Vstim stim 0 1e-9
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 {{vdd}}
Vrst rst_init 0 {{vdd}}
.include {root}/benches/fixture.inc
.control
{control}
.endc
.end
"""


def gain_deck(root, header, netlist, background, waves):
    """The gain bench's own deck at one background, with its first run's waves written out."""
    text = (root / "benches" / "gain.sp").read_text()
    body = text.split("\n", 1)[1]
    if ".param iph={iph}" not in body or "\nrun\n" not in body:
        raise BenchError("benches/gain.sp: no '.param iph={iph}' line or no first run")
    body = body.replace(".param iph={iph}", f".param iph={background:g}", 1)
    body = body.replace("\nrun\n", f"\nrun\nwrdata {waves} v(xdut.pr) v(xdut.a1) v(xdut.a2) v(xdut.diff)\n", 1)
    body = body.replace(".control\n", ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n", 1)
    return fixture_top(root, header, netlist, f"model: gain deck at {background:g} A") + body


def global_deck(root, header, netlist):
    """Pixel and replica step together, rst high throughout, for the level loops' time constant."""
    low, high = GLOBAL_BACKGROUND, GLOBAL_BACKGROUND * GLOBAL_RATIO
    return fixture_top(root, header, netlist, "model: global step with rst high") + f"""
Vdd vdd 0 {{vdd}}
Vstim stim 0 pwl(0 {low:g} 40u {low:g} 41u {high:g})
Vstim_rep stim_rep 0 pwl(0 {low:g} 40u {low:g} 41u {high:g})
Ven en_src 0 {{vdd}}
Vrst rst_init 0 {{vdd}}
.include {root}/benches/fixture.inc
.tran 0.2u 440u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata global.txt v(xdut.pr) v(xdut.a1) v(xdut.a2) v(xdut.xlevel.pr_rep) v(xdut.xlevel.a1_rep) v(xdut.xlevel.a2_rep)
.endc
.end
"""


def differencer_deck(root, header, netlist, a2_level):
    """The channel at 1 nA with a2 forced: reset, release, a step of a2, then both thresholds
    ramped slowly across diff, for the differencer's offset, pedestal, gain and time constant
    and each comparator's offset. chan_core, the level control and the bias generator are
    wired as in the channel, with a2 brought out to the source."""
    step = a2_level + DIFF_STEP
    return f"""model: differencer and comparators with a2 forced
.include {header}
.include {netlist}
.include {root}/ip/level_ctrl.spice
Xcore pd en rst on off ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von_ramp voff_ramp pr a1 a2 diff vdd 0 chan_core
Xlevel pd_rep vldc1 vldc2 ib_a1 ib_a2 ib_pr ib_sf ib_lc en en_b vdd 0 level_ctrl
Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd 0 bias_gen
Cw_vldc1 vldc1 0 10f
Cw_vldc2 vldc2 0 10f
Vdd vdd 0 {{vdd}}
Vstim stim 0 1e-9
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 {{vdd}}
Ren en_src en 1k
Vrst rst_src 0 pwl(0 {{vdd}} {T_RELEASE} {{vdd}} {T_RELEASE + 5e-9} 0)
Rrst rst_src rst 1k
Va2 a2 0 pwl(0 {a2_level:.6f} {T_A2_STEP} {a2_level:.6f} {T_A2_STEP + 1e-7} {step:.6f})
Von_ramp von_ramp_src 0 pwl(0 0.45 {T_ON_RAMP[0]} 0.45 {T_ON_RAMP[1]} 0.65)
Ron_ramp von_ramp_src von_ramp 10k
Voff_ramp voff_ramp_src 0 pwl(0 0.65 {T_OFF_RAMP[0]} 0.65 {T_OFF_RAMP[1]} 0.45)
Roff_ramp voff_ramp_src voff_ramp 10k
Con on 0 10f
Coff off 0 10f
.include {root}/benches/sources.inc
.tran 0.2u {T_OFF_RAMP[1]}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata differencer.txt v(rst) v(a2) v(diff) v(vref) v(von_ramp) v(voff_ramp) v(on) v(off)
.endc
.end
"""


# MODEL DECKS

def model_gain_deck(root, header, cards, background):
    """The gain bench's stimulus and measurement on the model."""
    return f"""model: chain gain of the model at {background:g} A
.include {header}
.include {cards}
.include {root}/model/channel_model.spice
.param iph={background:g}
.param t_rel=10u t_step=40u t_settle={{max(100u, 2m*1e-11/iph)}}
.param t_meas={{t_step+t_settle}} t_end={{t_step+1.5*t_settle}}
.param step_on=1
Vdd vdd 0 {{vdd}}
Vstim stim 0 pwl(0 {{iph}} {{t_step}} {{iph}} {{t_step+1u}} {{iph*(1+0.02*step_on)}})
Vstim_rep stim_rep 0 {{iph}}
Vrst rst 0 pwl(0 {{vdd}} {{t_rel}} {{vdd}} {{t_rel+5n}} 0)
Vref vref 0 0.6
Von von 0 0.495
Voff voff 0 0.705
Xmodel stim stim_rep rst vref von voff on off pr a1 a2 diff vdd channel_model
.tran 0.5u {{t_end}}
.csparam t_before={{t_step-1u}}
.csparam t_after={{t_meas}}
.control
run
meas tran pr_before find v(pr) at=$&t_before
meas tran pr_after find v(pr) at=$&t_after
meas tran diff_after find v(diff) at=$&t_after
meas tran on_step max v(on) from=0 to=$&t_after
meas tran off_step max v(off) from=0 to=$&t_after
alterparam step_on=0
reset
run
meas tran diff_flat find v(diff) at=$&t_after
let delta_pr = tran1.pr_after - tran1.pr_before
let delta_diff = diff_flat - tran1.diff_after
echo "model_delta_pr = $&delta_pr"
echo "model_delta_diff = $&delta_diff"
echo "model_on_step = $&tran1.on_step"
echo "model_off_step = $&tran1.off_step"
.endc
.end
"""


# FITS

def fit_dc(dc, temp):
    """Photoreceptor curve and both stages from the operating points."""
    pixel_current = dc["background"] * dc["ratio"] + model_fit.dark_current(temp)
    pr_coefficients, pr_rms = model_fit.fit_log_cubic(pixel_current, dc["pr"])
    stage1, stage1_rms = model_fit.fit_stage_over_background(dc["background"], dc["pr_rep"] - dc["pr"], dc["a1"])
    stage2, stage2_rms = model_fit.fit_stage_over_background(dc["background"], dc["a1_rep"] - dc["a1"], dc["a2"])
    return pr_coefficients, stage1, stage2, {"pr_fit_rms_mv": 1e3 * pr_rms, "a1_fit_rms_mv": 1e3 * stage1_rms,
                                             "a2_fit_rms_mv": 1e3 * stage2_rms}


def stim_wave(t, background, t_step=40e-6, ratio=1.02):
    """The gain deck's pixel photocurrent: a 2% step with a 1 us edge at t_step."""
    return background * (1 + (ratio - 1) * np.clip((t - t_step) / 1e-6, 0, 1))


def fit_step(waves, background, pr_coefficients, temp, t_end):
    """Photoreceptor time constant, and the preamps' own time constants, from a gain run."""
    part = model_fit.uniform(waves, 39e-6, t_end, 20e-9 if background >= 1e-9 else 200e-9)
    t = part["time"]
    x = np.log((stim_wave(t, background) + model_fit.dark_current(temp)) / model_fit.I_REF)
    target = np.polynomial.polynomial.polyval(x, pr_coefficients)
    tau_pr, pr_error = model_fit.fit_lag(t, target, part["v(pr)"], 1.0)
    results = {"tau_pr": tau_pr, "pr_error": pr_error}
    for stage, drive, out in (("a1", "v(pr)", "v(a1)"), ("a2", "v(a1)", "v(a2)")):
        settled = (part[out][-1] - part[out][0]) / (part[drive][-1] - part[drive][0])
        tau, error = model_fit.fit_lag(t, part[drive], part[out], settled)
        results[f"tau_{stage}"] = tau
        results[f"{stage}_error"] = error
    return results


def fit_loop(waves, stage1):
    """Level loop 1's time constant from the global step: the pixel's a1 moves by g1 times the
    lag of the line behind the replica's pr, while pixel and replica pr move together."""
    part = model_fit.uniform(waves, 39e-6, 100e-6, 5e-9)
    t = part["time"]
    gain = stage1["g1_0"] + stage1["g1_1"] * np.log(GLOBAL_BACKGROUND / model_fit.I_REF)
    reference = part["v(xlevel.pr_rep)"]
    a1 = part["v(a1)"] - part["v(a1)"][0]
    offset = part["v(pr)"] - reference

    def error(log_tau):
        line = model_fit.lowpass(t, reference, np.exp(log_tau))
        return float(np.mean((gain * (line - reference - offset + offset[0]) - a1) ** 2))

    grid = np.linspace(np.log(1e-9), np.log(1e-4), 51)
    errors = [error(value) for value in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise BenchError("level loop: time constant at the edge of 1 ns to 100 us")
    return float(np.exp(grid[best]))


def fit_differencer(waves, vdd):
    t = waves["time"]
    diff = waves["v(diff)"]
    vref = measure.value_at(t, waves["v(vref)"], T_RELEASE - 1e-6)
    offset = measure.value_at(t, diff, T_RELEASE - 1e-6) - vref
    before = measure.value_at(t, diff, T_A2_STEP - 1e-6)
    after = measure.value_at(t, diff, T_A2_STEP + 100e-6)
    gain = -(after - before) / DIFF_STEP
    # a2 as the source drove it, since a record's samples may straddle its 100 ns edge
    part = model_fit.uniform(waves, T_A2_STEP - 1e-6, T_A2_STEP + 100e-6, 10e-9)
    forced = DIFF_STEP * np.clip((part["time"] - T_A2_STEP) / 1e-7, 0, 1)
    tau, error = model_fit.fit_lag(part["time"], forced, part["v(diff)"], -gain)
    on_offset = model_fit.comparator_offset(t, waves["v(von_ramp)"], diff, waves["v(on)"], vdd,
                                            T_ON_RAMP[0], COMPARATOR_LEAD)
    off_offset = model_fit.comparator_offset(t, diff, waves["v(voff_ramp)"], waves["v(off)"], vdd,
                                             T_OFF_RAMP[0], COMPARATOR_LEAD)
    return {"vref": vref, "offset": offset, "gain": gain, "tau": tau, "error": error,
            "on_offset": on_offset, "off_offset": off_offset}


# MODEL CARDS

def model_cards(pr_coefficients, tau_1n, tau_exp, stage1, stage2, tau_a1, tau_a2, tau_loop, differencer):
    def card(name, module, values):
        return f".model {name} {module} " + " ".join(f"{key}={value:.6g}" for key, value in values.items())

    photoreceptor = {f"pr_{n}": value for n, value in enumerate(pr_coefficients)}
    photoreceptor.update(tau_1n=tau_1n, tau_exp=tau_exp)
    lines = ["* model cards written by benches/model.py from this corner's block runs",
             card("photoreceptor_fit", "photoreceptor_va", photoreceptor)]
    for number, stage, tau in ((1, stage1, tau_a1), (2, stage2, tau_a2)):
        lines.append(card(f"preamp{number}_fit", "preamp_va", {**stage, "tau": tau}))
        loop = {key: stage[key] for key in ("level_0", "level_1", "g1_0")}
        lines.append(card(f"level_loop{number}_fit", "level_loop_va", {**loop, "tau": tau_loop}))
    lines.append(card("differencer_fit", "differencer_va",
                      {"gain": differencer["gain"], "offset": differencer["offset"],
                       "pedestal": differencer["pedestal"], "tau": differencer["tau"]}))
    lines.append(card("comparator_on_fit", "comparator_va", {"offset": differencer["on_offset"]}))
    lines.append(card("comparator_off_fit", "comparator_va", {"offset": differencer["off_offset"]}))
    return "\n".join(lines) + "\n"


# MAIN

def label(background):
    return {1e-11: "10pa", 1e-9: "1na", 1e-8: "10na"}[background]


def run(root, folder, header, netlist, vdd, temp):
    figures = {}

    # operating points
    log = simulate(folder, "dc", dc_sweep_deck(root, header, netlist))
    dc = model_fit.read_dc_rows(log, BACKGROUNDS, RATIOS)
    pr_coefficients, stage1, stage2, residuals = fit_dc(dc, temp)
    figures.update(residuals)
    at_1n = (dc["background"] == 1e-9) & (dc["ratio"] == 1.0)
    a2_level = float(dc["a2"][at_1n][0])

    # gain runs of the transistor chain
    transistor_gain, taus, pedestals = {}, [], []
    for background in GAIN_BACKGROUNDS:
        name = f"gain_{label(background)}"
        log = simulate(folder, name, gain_deck(root, header, netlist, background, f"{name}.txt"))
        transistor_gain[background] = model_fit.read_echoes(log, "gain_db", 1)[0]
        diff_before = model_fit.read_echoes(log, "diff_before", 1)[0]
        pedestals.append(diff_before)
        t_settle = max(100e-6, 2e-3 * 1e-11 / background)
        waves = measure.read_waves(folder / f"{name}.txt")
        taus.append(fit_step(waves, background, pr_coefficients, temp, 40e-6 + t_settle))
    tau_1n, tau_exp = model_fit.fit_power_law(GAIN_BACKGROUNDS, [fit["tau_pr"] for fit in taus])
    fastest = taus[GAIN_BACKGROUNDS.index(1e-8)]

    # level loop
    simulate(folder, "global", global_deck(root, header, netlist))
    tau_loop = fit_loop(measure.read_waves(folder / "global.txt"), stage1)

    # differencer and comparators with a2 forced
    simulate(folder, "differencer", differencer_deck(root, header, netlist, a2_level))
    differencer = fit_differencer(measure.read_waves(folder / "differencer.txt"), vdd)
    # The pedestal is read in place, 29 us after release in the gain runs, because A2's own
    # recovery after the release kick is part of it there and missing with a2 forced.
    differencer["pedestal"] = float(np.mean(pedestals)) - differencer["vref"] - differencer["offset"]

    model_header = folder / "model_header.spice"
    model_header.write_text(model_fit.corner_header(Path(header).read_text())[0])
    cards = folder / "model_cards.spice"
    cards.write_text(model_cards(pr_coefficients, tau_1n, tau_exp, stage1, stage2, fastest["tau_a1"],
                                 fastest["tau_a2"], tau_loop, differencer))

    # the model through the gain deck's stimulus
    model_gain = {}
    for background in GAIN_BACKGROUNDS:
        name = f"model_gain_{label(background)}"
        log = simulate(folder, name, model_gain_deck(root, model_header, cards, background))
        delta_pr = model_fit.read_echoes(log, "model_delta_pr", 1)[0]
        delta_diff = model_fit.read_echoes(log, "model_delta_diff", 1)[0]
        events = model_fit.read_echoes(log, "model_on_step", 1) + model_fit.read_echoes(log, "model_off_step", 1)
        if max(events) > 0.5 * vdd:
            raise BenchError(f"{name}: the model fired during the gain step")
        model_gain[background] = model_fit.gain_db(delta_diff, delta_pr)

    # figures
    errors = [abs(model_gain[b] - transistor_gain[b]) for b in GAIN_BACKGROUNDS]
    lines = [("gain_error_db", max(errors))]
    lines += [("chain_gain_db", model_gain[b]) for b in GAIN_BACKGROUNDS]
    for b in GAIN_BACKGROUNDS:
        lines.append((f"transistor_gain_{label(b)}_db", transistor_gain[b]))
        lines.append((f"model_gain_{label(b)}_db", model_gain[b]))
    lines += [
        ("pr_slope_mv", 1e3 * pr_coefficients[1]),
        ("tau_pr_1na_us", 1e6 * tau_1n),
        ("tau_pr_exponent", tau_exp),
        ("a1_gain", stage1["g1_0"]),
        ("a2_gain", stage2["g1_0"]),
        ("a1_level_v", stage1["level_0"]),
        ("a2_level_v", stage2["level_0"]),
        ("tau_a1_us", 1e6 * fastest["tau_a1"]),
        ("tau_a2_us", 1e6 * fastest["tau_a2"]),
        ("tau_loop_ns", 1e9 * tau_loop),
        ("diff_gain", differencer["gain"]),
        ("diff_offset_mv", 1e3 * differencer["offset"]),
        ("diff_pedestal_mv", 1e3 * differencer["pedestal"]),
        ("tau_diff_us", 1e6 * differencer["tau"]),
        ("on_offset_mv", 1e3 * differencer["on_offset"]),
        ("off_offset_mv", 1e3 * differencer["off_offset"]),
        ("lag_fit_error_pct", 100 * max([differencer["error"]] + [fit[key] for fit in taus
                                                                     for key in ("pr_error", "a1_error", "a2_error")])),
    ]
    lines += sorted(figures.items())
    return lines


def main():
    # signoff runs this as a command bench, once for each corner, in its environment
    try:
        folder, header, netlist, vdd, temp = command_environment()
    except (KeyError, ValueError) as error:
        print(f"model.py: needs signoff's environment ({error})", file=sys.stderr)
        return 1
    try:
        lines = run(Path.cwd(), folder, header, netlist, vdd, temp)
    except (BenchError, SimulationError, model_fit.FitError, measure.WavesError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
