import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import op_table  # noqa: E402


def figures(**values):
    base = {name: 0.5 for name in op_table.LEVELS}
    base.update(a1_in_vsd=0.3, a2_in_vsd=0.3, vldc1_headroom=0.3, vldc2_headroom=0.3)
    base.update(values)
    return base


def write_runs(folder, table):
    for (corner, current, ratio), values in table.items():
        run = folder / f"{corner}_iph_{current}_k_{ratio}"
        run.mkdir(parents=True)
        text = "Circuit: op\nDoing analysis at TEMP = 27\n" + "".join(f"{name} = {value}\n" for name, value in values.items())
        (run / "run.log").write_text(text)


def full_table(**overrides):
    table = {(corner, current, ratio): figures() for corner in op_table.CORNERS for current in op_table.CURRENTS
             for ratio in op_table.RATIOS}
    table.update(overrides)
    return table


def test_parse_log_reads_figures_only():
    text = "Doing analysis at TEMP = 70.000000\npr = 0.4025\nsat_a1_in_mv = 182.03\nv(pd) = 1\n"
    assert op_table.parse_log(text) == {"pr": 0.4025, "sat_a1_in_mv": 182.03}


def test_parse_log_rejects_garbled_number():
    with pytest.raises(op_table.TableError):
        op_table.parse_log("pr = 0.4x25\n")


def test_read_runs_round_trip(tmp_path):
    table = full_table()
    write_runs(tmp_path, table)
    assert op_table.read_runs(tmp_path) == table


def test_read_runs_fails_on_missing_run(tmp_path):
    table = full_table()
    del table["ff_hot", "1e-11", "4.0"]
    write_runs(tmp_path, table)
    with pytest.raises(op_table.TableError, match="missing run"):
        op_table.read_runs(tmp_path)


def test_read_runs_fails_on_missing_figure(tmp_path):
    table = full_table()
    del table["tt", "1e-09", "1.0"]["a2"]
    write_runs(tmp_path, table)
    with pytest.raises(op_table.TableError, match="no a2"):
        op_table.read_runs(tmp_path)


def test_gate_misses_low_vsd_at_its_own_corner_and_ratio():
    table = full_table()
    table["ff_hot", "1e-11", "0.25"] = figures(a1_in_vsd=0.149)
    table["tt", "1e-08", "1.0"] = figures(a1_in_vsd=0.01)  # 10 nA is not a gate photocurrent
    results = {(figure, corner, ratio): passed for figure, corner, _, ratio, _, _, passed in op_table.check_gates(table)}
    assert results["a1_in_vsd", "ff_hot", "0.25"] is False
    assert results["a1_in_vsd", "ff_hot", "1.0"] is True
    assert results["a1_in_vsd", "ff_hot", "4.0"] is True
    assert results["a1_in_vsd", "ss_hot", "0.25"] is True
    assert results["a1_in_vsd", "tt", "1.0"] is True


def test_gate_headroom_bound_is_inclusive():
    table = full_table()
    table["ss_cold", "1e-08", "4.0"] = figures(vldc1_headroom=0.2, vldc2_headroom=0.19)
    results = {figure: passed for figure, corner, _, ratio, _, _, passed in op_table.check_gates(table)
               if corner == "ss_cold" and ratio == "4.0" and figure.endswith("headroom")}
    assert results == {"vldc1_headroom": True, "vldc2_headroom": False}


@pytest.mark.parametrize("order", [(10.0, 250.0), (250.0, 10.0)])
def test_worst_margin_is_the_smallest_in_either_order(order):
    table = {("tt", "1e-11", "1.0"): {"sat_x_mv": order[0]}, ("ff_hot", "1e-08", "4.0"): {"sat_x_mv": order[1]}}
    name, value, corner, current, ratio = op_table.worst_margins(table)[0]
    assert (name, value) == ("sat_x_mv", 10.0)
    assert (corner, ratio) == (("tt", "1.0") if order[0] == 10.0 else ("ff_hot", "4.0"))


def test_render_marks_a_missed_gate():
    table = full_table()
    table["ss_cold", "1e-08", "0.25"] = figures(vldc1_headroom=0.05)
    text = op_table.render(table, "a test run")
    assert "MISSED" in text and "a test run" in text
