import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core_wake  # noqa: E402

LOG = """Circuit: operating point
vbp_pr_awake = 0.752886
vldc1_awake = 1.0765
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vbp_pr_asleep = 0.752891
vldc1_asleep = 0.36656
"""


def test_points_read_by_name_and_state():
    points = core_wake.parse_points(LOG, ["vbp_pr", "vldc1"])
    assert points[("vbp_pr", "awake")] == pytest.approx(0.752886)
    assert points[("vldc1", "awake")] == pytest.approx(1.0765)
    assert points[("vldc1", "asleep")] == pytest.approx(0.36656)
    assert len(points) == 4


def test_awake_and_asleep_are_not_swapped():
    points = core_wake.parse_points(LOG, ["vldc1"])
    assert points[("vldc1", "awake")] > 2 * points[("vldc1", "asleep")]


def test_missing_point_fails():
    with pytest.raises(core_wake.BenchError, match="vbn_sf_awake"):
        core_wake.parse_points(LOG, ["vbn_sf"])


def test_repeated_point_fails():
    with pytest.raises(core_wake.BenchError, match="2 lines"):
        core_wake.parse_points(LOG + "vldc1_awake = 1.0\n", ["vldc1"])


def test_garbled_value_fails():
    with pytest.raises(core_wake.BenchError, match="no number"):
        core_wake.parse_points(LOG.replace("1.0765", "1.07x5"), ["vldc1"])


def test_value_outside_the_supply_fails():
    with pytest.raises(core_wake.BenchError, match="outside the supply"):
        core_wake.parse_points(LOG.replace("0.36656", "36.656"), ["vldc1"])


def test_bias_sources_step_at_both_en_edges():
    points = {(pin, state): 0.5 if state == "awake" else 1.5 for pin in core_wake.BIAS_PINS for state in ("awake", "asleep")}
    deck = core_wake.wake_deck("h.spice", "n.spice", 1.8, points)
    line = next(text for text in deck.splitlines() if text.startswith("Vvldc1 "))
    values = line.split("pwl(")[1].rstrip(")").split()
    levels = [float(value) for value in values[1::2]]
    assert levels == [0.5, 0.5, 1.5, 1.5, 0.5]


def sleep_points(vldc2=0.2, vbp_diff=0.75):
    points = {(pin, state): 0.75 for pin in core_wake.BIAS_PINS for state in ("awake", "asleep")}
    points[("vldc1", "awake")] = points[("vldc2", "awake")] = 1.08
    points[("vldc1", "asleep")] = 1.3
    points[("vldc2", "asleep")] = vldc2
    points[("vbp_diff", "asleep")] = vbp_diff
    return points


def test_sleep_levels_pass_with_lines_cut_and_bias_held():
    core_wake.check_sleep(sleep_points(), 1.8)


def test_awake_values_left_in_sleep_fail():
    with pytest.raises(core_wake.BenchError, match="vldc2"):
        core_wake.check_sleep(sleep_points(vldc2=1.07), 1.8)


@pytest.mark.parametrize("vbp_diff", [0.73, 0.77, 1.8])
def test_bias_line_that_moves_in_sleep_fails(vbp_diff):
    with pytest.raises(core_wake.BenchError, match="vbp_diff"):
        core_wake.check_sleep(sleep_points(vbp_diff=vbp_diff), 1.8)
