import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import threshold_sweep as sweep  # noqa: E402


def test_contrast_of_the_ramp_on_and_off():
    ramp = 2.5e-3
    t_event = sweep.T_START + ramp * math.log(1.112)
    assert sweep.contrast_at(t_event, ramp, "on") == pytest.approx(11.2)
    # the same time on a falling ramp is a smaller contrast, 1 - 1/1.112
    assert sweep.contrast_at(t_event, ramp, "off") == pytest.approx(100 * (1 - 1 / 1.112))


def test_event_before_the_ramp_or_unknown_polarity_fails():
    with pytest.raises(sweep.SweepError, match="before the ramp"):
        sweep.contrast_at(sweep.T_START / 2, 2.5e-3, "on")
    with pytest.raises(sweep.SweepError, match="polarity"):
        sweep.contrast_at(sweep.T_START * 2, 2.5e-3, "up")


def test_ramp_is_slow_against_the_photoreceptor():
    assert sweep.ramp_time_constant(1e-9, 3.6e-6, 0.92) == pytest.approx(25e-3)
    slow = sweep.ramp_time_constant(1e-13, 3.6e-6, 0.92)
    assert slow == pytest.approx(500 * 3.6e-6 * 10000 ** 0.92)


LOG = """No. of Data Rows : 4023
t_event             =  2.926419e-04
event_time = 0.000292642
"""


def test_event_time_read_and_no_event():
    assert sweep.read_event_time(LOG) == pytest.approx(2.92642e-4)
    assert sweep.read_event_time(LOG.replace("0.000292642", "-1")) is None


def test_missing_or_garbled_event_time_fails():
    with pytest.raises(sweep.SweepError, match="0 event_time"):
        sweep.read_event_time("No. of Data Rows : 4023\n")
    with pytest.raises(sweep.SweepError, match="no number"):
        sweep.read_event_time(LOG.replace("0.000292642", "0.0002x"))


def test_cards_give_the_photoreceptor_time_constant():
    cards = ".model photoreceptor_fit photoreceptor_va pr_0=0.6377 tau_1n=3.64e-06 tau_exp=0.92\n"
    assert sweep.read_cards(cards) == (pytest.approx(3.64e-6), pytest.approx(0.92))
    with pytest.raises(sweep.SweepError, match="no photoreceptor_fit"):
        sweep.read_cards(".model preamp1_fit preamp_va g1_0=1.6\n")
    with pytest.raises(sweep.SweepError, match="not read"):
        sweep.read_cards(cards.replace(" tau_exp=0.92", ""))


def test_table_marks_no_event_and_failure():
    results = {"tt": {(1e-9, 1.0, "on"): 11.52, (1e-9, 1.0, "off"): "no event"}}
    text = sweep.table(results, ["tt"], 1.0)
    row = next(line for line in text.splitlines() if line.startswith("1e-09 A"))
    assert row.split() == ["1e-09", "A", "11.52", "none"]
    # a background never run reads as a failure
    assert next(line for line in text.splitlines() if line.startswith("1e-12 A")).split()[2:] == ["fail", "fail"]
