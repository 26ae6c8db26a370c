import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from score import PEDESTAL_DELAY, figure_line, waves_path  # noqa: E402

SETTLE_TOLERANCE = 1e-3
# A cack below this no longer lets an acknowledged pixel's ack and cack pair beat its keeper.
CACK_LOW = 0.4


class BenchError(ValueError):
    pass


def first_after(edges, time, what):
    later = edges[edges > time]
    if not len(later):
        raise BenchError(f"no {what} after {time * 1e6:.3f} us")
    return float(later[0])


def minimum(t, v, start, end):
    inside = (t >= start) & (t <= end)
    if not np.any(inside):
        raise BenchError(f"no sample from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return float(np.min(v[inside]))


def integral(t, v):
    # np.trapezoid needs numpy 2, and CI allows 1.26
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)))


def average(t, v, start, end):
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return integral(t[inside], v[inside]) / (t[inside][-1] - t[inside][0])


class Edges:
    def __init__(self, waves, vdd):
        self.waves = waves
        self.t = waves["time"]
        self.vdd = vdd

    def v(self, name):
        key = f"v({name})"
        if key not in self.waves:
            raise BenchError(f"no column {key}")
        return self.waves[key]

    def rising(self, name, level=None):
        return measure.rising_edges(self.t, self.v(name), self.vdd / 2 if level is None else level)

    def falling(self, name, level=None):
        return measure.falling_edges(self.t, self.v(name), self.vdd / 2 if level is None else level)

    def high(self, name, time):
        return measure.value_at(self.t, self.v(name), time) > self.vdd / 2


def event_figures(edges, index, polarity, previous_end):
    line = "con_n" if polarity == "on" else "coff_n"
    other = "coff_n" if polarity == "on" else "con_n"
    sense = "con_sense" if polarity == "on" else "coff_sense"
    figures = {}
    errors = 0

    t_ack_in = float(edges.rising("ack_in")[index])
    t_cack_in = first_after(edges.rising("cack_in"), t_ack_in, "cack_in rise")
    t_cack_in_fall = first_after(edges.falling("cack_in"), t_cack_in, "cack_in fall")
    t_ack_in_fall = first_after(edges.falling("ack_in"), t_cack_in, "ack_in fall")

    # request
    fired = edges.rising(polarity)
    fired = fired[(fired > previous_end) & (fired < t_ack_in)]
    if len(fired) != 1:
        raise BenchError(f"{len(fired)} {polarity} events before ack_in at {t_ack_in * 1e6:.3f} us, expected one")
    t_fire = float(fired[0])
    t_req = first_after(edges.falling("req_n"), t_fire, "req_n fall")
    figures["req_fall_ns"] = (t_req - t_fire) * 1e9

    # polarity onto the column
    t_line = first_after(edges.falling(line), t_ack_in, f"{line} fall")
    figures[f"{line[:-2]}_fall_ns"] = (t_line - t_ack_in) * 1e9
    wrong = edges.falling(other)
    errors += int(np.count_nonzero((wrong > previous_end) & (wrong < t_ack_in_fall)))

    # reset by ack and cack
    t_ack = first_after(edges.rising("ack"), t_ack_in, "ack rise")
    t_cack = first_after(edges.rising("cack"), t_cack_in, "cack rise")
    t_both = max(t_ack, t_cack)
    t_rst = first_after(edges.rising("rst"), t_both, "rst rise")
    figures["rst_delay_ns"] = (t_rst - t_both) * 1e9

    # release
    t_req_up = first_after(edges.rising("req_n"), t_cack_in, "req_n rise")
    t_line_up = first_after(edges.rising(line), t_cack_in, f"{line} rise")
    figures["release_ns"] = (max(t_req_up, t_line_up) - t_cack_in) * 1e9

    # cack below the pixels' threshold
    t_cack_low = first_after(edges.falling("cack", CACK_LOW), t_cack_in_fall, "cack below threshold")
    figures["cack_fall_ns"] = (t_cack_low - t_cack_in_fall) * 1e9

    # refractory time, and diff's settling inside it
    t_ack_fall = first_after(edges.falling("ack"), t_ack_in_fall, "ack fall")
    t_rst_fall = first_after(edges.falling("rst"), t_ack_fall, "rst fall")
    figures["t_refr_us"] = (t_rst_fall - t_ack_fall) * 1e6
    held = (edges.t >= t_rst) & (edges.t <= t_rst_fall - 10e-9)
    settle = measure.settle_time(edges.t[held], edges.v("diff")[held], float(edges.t[held][0]), SETTLE_TOLERANCE)
    if settle is None:
        raise BenchError(f"diff does not settle within 1 mV before rst falls at {t_rst_fall * 1e6:.3f} us")
    figures["diff_settle_us"] = settle * 1e6
    figures["pedestal_mv"] = pedestal(edges, t_rst_fall)

    # the handshake's own current while refr ramps and rst falls
    current = column(edges.waves, "i_hs")
    ramp = (edges.t >= t_ack_fall + 50e-9) & (edges.t <= t_rst_fall - 20e-9)
    figures["i_hs_ramp_peak_ua"] = float(np.max(current[ramp])) * 1e6
    snap = (edges.t >= t_ack_fall + 50e-9) & (edges.t <= t_rst_fall + 100e-9)
    figures["q_hs_ramp_pc"] = integral(edges.t[snap], current[snap]) * 1e12

    # the controller's order: ack after the request, cack after the polarity, both low after release
    errors += int(not t_req < t_ack_in)
    errors += int(not first_after(edges.falling(sense), t_ack_in, f"{sense} fall") < t_cack_in)
    errors += sum(not edges.high(name, t_ack_in_fall) for name in ("req_sense", "con_sense", "coff_sense"))
    return figures, errors, t_rst_fall


def column(waves, wanted):
    for name, values in waves.items():
        if name.lower() == wanted:
            return values
    raise BenchError(f"no column {wanted}")


def supply_current(edges):
    return -column(edges.waves, "i(vdd_if)")


def pedestal(edges, t_release):
    # read as score.py reads it, once diff has settled against the comparators' inputs
    t_read = t_release + PEDESTAL_DELAY
    return (measure.value_at(edges.t, edges.v("diff"), t_read) - measure.value_at(edges.t, edges.v("vref"), t_read)) * 1e3


def wake_figures(edges):
    figures = {}
    t = edges.t
    t_sleep = float(edges.falling("en")[0])
    t_wake = first_after(edges.rising("en"), t_sleep, "en rise")
    t_crst_off = first_after(edges.falling("crst"), t_sleep, "crst fall in sleep")
    t_crst_on = first_after(edges.rising("crst"), t_crst_off, "crst rise")
    t_crst_end = first_after(edges.falling("crst"), t_wake, "crst release")

    # en alone, then crst alone, holds rst
    figures["rst_min_sleep_v"] = minimum(t, edges.v("rst"), t_crst_off, t_crst_on)
    figures["rst_min_crst_v"] = minimum(t, edges.v("rst"), t_wake, t_crst_end)
    t_release = first_after(edges.falling("rst"), t_crst_end, "rst fall after crst")
    figures["t_refr_crst_us"] = (t_release - t_crst_end) * 1e6
    figures["pedestal_crst_mv"] = pedestal(edges, t_release)

    # line interface current, reference currents included
    current = supply_current(edges)
    figures["i_if_sleep_na"] = average(t, current, t_crst_off + 2e-6, t_crst_on - 1e-6) * 1e9
    figures["i_hs_sleep_na"] = average(t, column(edges.waves, "i_hs"), t_crst_off + 2e-6, t_crst_on - 1e-6) * 1e9
    return figures, t_release


def idle_figures(edges, t_release, t_first_step):
    start, end = t_release + 5e-6, t_first_step - 1e-6
    return {"i_if_idle_na": average(edges.t, supply_current(edges), start, end) * 1e9,
            "i_hs_idle_na": average(edges.t, column(edges.waves, "i_hs"), start, end) * 1e9}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="handshake.py")
    parser.add_argument("file")
    options = parser.parse_args(arguments)

    path = waves_path(options.file)
    try:
        waves = measure.read_waves(path)
        edges = Edges(waves, float(np.max(waves["v(en)"])))
        steps = measure.stim_steps(waves["time"], waves["v(stim)"])
        if len(steps) != 2:
            raise BenchError(f"{len(steps)} stim steps, expected an up step and a down step")

        figures, t_release = wake_figures(edges)
        figures.update(idle_figures(edges, t_release, steps[0][0]))
        errors = 0
        previous_end = steps[0][0]
        for index, polarity in enumerate(("on", "off")):
            event, event_errors, previous_end = event_figures(edges, index, polarity, previous_end)
            errors += event_errors
            figures.update({f"{name}_{polarity}" if not name.startswith("co") else name: value
                            for name, value in event.items()})
        figures["sequence_errors"] = errors

        # exactly one ON and one OFF event after the first release
        fired = np.concatenate((edges.rising("on"), edges.rising("off")))
        figures["events"] = int(np.count_nonzero(fired > t_release))
    except (measure.WavesError, ValueError) as error:
        print(f"handshake.py: {path}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
