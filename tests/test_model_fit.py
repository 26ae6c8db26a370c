import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402


# READING

def test_dark_current_halves_every_7_degrees():
    assert model_fit.dark_current(70) == pytest.approx(0.5e-12)
    assert model_fit.dark_current(63) == pytest.approx(0.25e-12)


LOG = """Circuit: model
gain_db = 30.5
diff_before = 0.6028
"""


def test_echo_read_by_name():
    assert model_fit.read_echoes(LOG, "gain_db", 1) == [pytest.approx(30.5)]
    assert model_fit.read_echoes(LOG, "diff_before", 1) == [pytest.approx(0.6028)]


def test_missing_or_repeated_echo_fails():
    with pytest.raises(model_fit.FitError, match="0 lines"):
        model_fit.read_echoes(LOG, "diff_after", 1)
    with pytest.raises(model_fit.FitError, match="2 lines"):
        model_fit.read_echoes(LOG + "gain_db = 30.6\n", "gain_db", 1)


def test_garbled_echo_fails():
    with pytest.raises(model_fit.FitError, match="not a number"):
        model_fit.read_echoes(LOG.replace("30.5", "30.x"), "gain_db", 1)


DC = """dc 1e-09 0.5 0.61 0.71 0.62 0.64 0.676 0.675
Note: Dynamic gmin stepping completed
dc 1e-09 2 0.66 0.64 0.73 0.64 0.676 0.674
"""


def test_dc_rows_in_the_order_asked():
    rows = model_fit.read_dc_rows(DC, [1e-9], [2, 0.5])
    assert list(rows["ratio"]) == [2, 0.5]
    assert list(rows["a1"]) == [0.64, 0.71]
    assert list(rows["a2_rep"]) == [0.674, 0.675]


def test_missing_or_garbled_dc_row_fails():
    with pytest.raises(model_fit.FitError, match="ratio 4"):
        model_fit.read_dc_rows(DC, [1e-9], [0.5, 4])
    with pytest.raises(model_fit.FitError, match="not read"):
        model_fit.read_dc_rows(DC.replace("0.71", "0.7.1"), [1e-9], [0.5])
    with pytest.raises(model_fit.FitError, match="fields"):
        model_fit.read_dc_rows(DC.replace(" 0.675\n", "\n"), [1e-9], [0.5])
    with pytest.raises(model_fit.FitError, match="repeated"):
        model_fit.read_dc_rows(DC + DC, [1e-9], [0.5])


# PHOTORECEPTOR

def test_log_cubic_recovers_its_coefficients():
    current = np.logspace(-12, -7, 11)
    x = np.log(current / 1e-9)
    pr = 0.64 + 0.031 * x + 4e-4 * x ** 2 + 3e-5 * x ** 3
    coefficients, rms = model_fit.fit_log_cubic(current, pr)
    assert coefficients == pytest.approx([0.64, 0.031, 4e-4, 3e-5], rel=1e-6)
    assert rms < 1e-9


def test_lowpass_of_a_step_and_a_ramp():
    t = np.linspace(0, 10e-6, 2001)
    step = np.where(t > 0, 1.0, 0.0)
    # the step is read as a ramp over the first 5 ns, so it acts 2.5 ns late
    assert model_fit.lowpass(t, step, 1e-6, 0.0)[200] == pytest.approx(1 - np.exp(-0.9975), rel=1e-4)
    ramp = t / 1e-6
    # a ramp through a lag of tau trails it by tau once settled
    assert model_fit.lowpass(t, ramp, 1e-6)[-1] == pytest.approx(ramp[-1] - 1.0, rel=1e-3)


def test_lag_fit_finds_tau_and_takes_the_gain_sign():
    t = np.linspace(0, 20e-6, 2001)
    drive = np.clip((t - 2e-6) / 1e-7, 0, 1) * 1e-3
    response = 0.6 - 12.5 * model_fit.lowpass(t, drive, 1.7e-6, 0.0)
    tau, error = model_fit.fit_lag(t, drive, response, -12.5)
    assert tau == pytest.approx(1.7e-6, rel=1e-3)
    assert error < 1e-4
    # with the sign swapped no lag fits, and the search runs to its longest time constant
    with pytest.raises(model_fit.FitError, match="edge"):
        model_fit.fit_lag(t, drive, response, 12.5)


def test_lag_fit_at_the_edge_of_its_range_fails():
    t = np.linspace(0, 20e-6, 201)
    drive = np.where(t > 2e-6, 1.0, 0.0)
    with pytest.raises(model_fit.FitError, match="edge"):
        model_fit.fit_lag(t, drive, model_fit.lowpass(t, drive, 1e-6, 0.0), 1.0, low=1e-5, high=1e-3)


def test_power_law_recovers_tau_and_exponent():
    current = np.array([1e-11, 1e-9, 1e-8])
    tau = 3.6e-6 * (1e-9 / current) ** 0.92
    tau_1n, exponent = model_fit.fit_power_law(current, tau)
    assert tau_1n == pytest.approx(3.6e-6, rel=1e-6)
    assert exponent == pytest.approx(0.92, rel=1e-6)


# PREAMPS

def test_stage_surface_recovers_level_and_gain_against_background():
    truth = {"level_0": 0.6757, "level_1": -1.3e-4, "g1_0": 1.63, "g1_1": 2.8e-3, "g2_0": -1.5, "g3_0": -1.7}
    background = np.repeat([1e-12, 1e-9, 1e-7], 7)
    u = np.tile(np.linspace(-0.1, 0.1, 7), 3)
    out = model_fit.stage_value(truth, background, u)
    fitted, rms = model_fit.fit_stage_over_background(background, u, out)
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12)
    assert rms < 1e-9


def test_one_stage_cubic_and_too_few_points():
    u = np.linspace(-0.1, 0.1, 9)
    coefficients, _ = model_fit.fit_stage(u, 0.67 + 1.6 * u - 1.4 * u ** 2)
    assert coefficients[:3] == pytest.approx([0.67, 1.6, -1.4], rel=1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_stage(u[:4], u[:4])


# DIFFERENCER AND COMPARATORS

def test_comparator_offset_from_a_ramp_both_ways():
    t = np.linspace(0, 1e-3, 10001)
    threshold = 0.40 + 0.35 * t / 1e-3
    diff = np.full_like(t, 0.57)
    # out rises 2 mV past balance, so the offset read 2 us earlier is 2 mV less 1 us of ramp
    trip = np.argmax(threshold - diff > 2e-3)
    out = np.where(np.arange(len(t)) >= trip, 1.8, 0.0)
    on = model_fit.comparator_offset(t, threshold, diff, out, 1.8, 0.0, 2e-6)
    assert on == pytest.approx(2e-3 - 0.35 * 2e-6 / 1e-3, abs=5e-5)
    off = model_fit.comparator_offset(t, diff, threshold, out, 1.8, 0.0, 2e-6)
    assert off == pytest.approx(-on)


def test_comparator_that_never_trips_fails():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(model_fit.FitError, match="no rising crossing"):
        model_fit.comparator_offset(t, t, t, np.zeros_like(t), 1.8, 0.0, 2e-6)


def test_gain_in_db():
    assert model_fit.gain_db(-0.0196, 0.00058) == pytest.approx(20 * np.log10(0.0196 / 0.00058))
    assert model_fit.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(model_fit.FitError):
        model_fit.gain_db(1.0, 0.0)


# BENCH

def test_gain_deck_is_the_gain_bench_at_one_background():
    deck = model.gain_deck(Path(__file__).resolve().parents[1], "head.spice", "cells.spice", 1e-11, "w.txt")
    assert ".param iph=1e-11\n" in deck
    assert "{iph}" not in deck.split(".param iph=1e-11", 1)[1].split("\n", 1)[0]
    assert "wrdata w.txt v(xdut.pr)" in deck
    assert deck.index(".include head.spice") < deck.index(".include cells.spice")


def test_stim_wave_is_a_two_percent_step_with_a_1_us_edge():
    t = np.array([39e-6, 40.5e-6, 41e-6, 50e-6])
    assert model.stim_wave(t, 1e-9) == pytest.approx([1e-9, 1.01e-9, 1.02e-9, 1.02e-9])


def test_corner_header_keeps_temperature_supply_and_options_only():
    header = ("* ss_hot\n.include /kit/models_fet.spice\n.option seed=1 gmin=1e-15\n.temp 70\n"
              ".param vdd=1.62\n.param corner_factor=1\n")
    text, vdd = model_fit.corner_header(header)
    assert vdd == pytest.approx(1.62)
    assert text.splitlines() == [".option seed=1 gmin=1e-15", ".temp 70", ".param vdd=1.62"]
    with pytest.raises(model_fit.FitError, match="vdd"):
        model_fit.corner_header(header.replace(".param vdd=1.62\n", ""))


def test_uniform_grid_and_a_window_outside_the_record():
    waves = {"time": np.array([0.0, 1e-6, 3e-6]), "v(a)": np.array([0.0, 1.0, 3.0])}
    grid = model_fit.uniform(waves, 0.0, 3e-6, 0.5e-6)
    assert list(grid["time"]) == pytest.approx([0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6])
    assert list(grid["v(a)"]) == pytest.approx([0, 0.5, 1, 1.5, 2, 2.5])
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.uniform(waves, 0.0, 4e-6, 0.5e-6)


def test_uniform_and_uneven_grids_lag_alike():
    t = np.linspace(0, 10e-6, 2001)
    x = np.sin(t * 1e6) + (t > 2e-6)
    uneven = t.copy()
    uneven[5] += 1e-12
    assert model_fit.lowpass(t, x, 1e-6, 0.3) == pytest.approx(model_fit.lowpass(uneven, x, 1e-6, 0.3), abs=1e-6)
