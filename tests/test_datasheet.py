import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_folder_names_give_corner_and_conditions():
    assert datasheet.parse_folder("ss_hot_iph_1e-09_ratio_0.8", CORNERS) == ("ss_hot", {"iph": 1e-9, "ratio": 0.8})
    assert datasheet.parse_folder("tt", CORNERS) == ("tt", {})
    assert datasheet.parse_folder("tt_sample_12", CORNERS) == ("tt", {"sample": 12})


def test_folder_without_a_corner_or_with_a_loose_key_fails():
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.parse_folder("nokit_iph_1e-09", CORNERS)
    with pytest.raises(datasheet.DatasheetError, match="pairs"):
        datasheet.parse_folder("tt_iph", CORNERS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_folder("tt_iph_fast", CORNERS)


def make_runs(root, values):
    """A spec folder of gain runs, one for each (corner, iph) with its printed figure."""
    for (corner, iph), gain in values.items():
        folder = root / "gain" / f"{corner}_iph_{iph:g}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Doing analysis\ngain_db = {gain}\npr_step_mv = 0.6\n")
    return root


def test_spread_takes_the_extremes_and_typical_whatever_the_order(tmp_path):
    values = {("tt", 1e-9): 30.6, ("ss_cold", 1e-9): 29.7, ("ss_hot", 1e-9): 31.6, ("ff_cold", 1e-9): 29.5,
              ("ff_hot", 1e-9): 31.7, ("tt", 1e-11): 25.0}
    found = datasheet.runs(make_runs(tmp_path / "a", values), "gain", CORNERS)
    assert datasheet.spread(found, "gain_db", CORNERS, iph=1e-9) == (29.5, 30.6, 31.7)
    swapped = dict(values)
    swapped[("ff_cold", 1e-9)], swapped[("ff_hot", 1e-9)] = 31.7, 29.5
    found = datasheet.runs(make_runs(tmp_path / "b", swapped), "gain", CORNERS)
    assert datasheet.spread(found, "gain_db", CORNERS, iph=1e-9) == (29.5, 30.6, 31.7)


def test_missing_figure_or_run_fails(tmp_path):
    found = datasheet.runs(make_runs(tmp_path, {("tt", 1e-9): 30.6}), "gain", CORNERS)
    with pytest.raises(datasheet.DatasheetError, match="not printed"):
        datasheet.pick(found, "latency_us", "tt", iph=1e-9)
    with pytest.raises(datasheet.DatasheetError, match="no run"):
        datasheet.pick(found, "gain_db", "ss_hot", iph=1e-9)
    with pytest.raises(datasheet.DatasheetError, match="no runs of bench step"):
        datasheet.runs(tmp_path, "step", CORNERS)


def test_garbled_line_is_not_read_as_a_figure(tmp_path):
    folder = tmp_path / "gain" / "tt_iph_1e-09"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("gain_db = 30.x6\n")
    found = datasheet.runs(tmp_path, "gain", CORNERS)
    with pytest.raises(datasheet.DatasheetError, match="not printed"):
        datasheet.pick(found, "gain_db", "tt")


def test_runs_gathered_from_one_folder_a_corner(tmp_path):
    for corner, value in (("tt", 11.1), ("ff_hot", 12.0)):
        folder = tmp_path / f"supply_{corner}" / "spec" / "supply" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"own_ua = {value}\n")
    found = datasheet.runs(tmp_path, "supply", CORNERS)
    assert sorted(datasheet.pick(found, "own_ua")) == [11.1, 12.0]


def test_table_is_restructuredtext_simple_table():
    text = datasheet.rst_table(["Parameter", "Max"], [["Gain", "31.7"], ["Latency, +20% step", "318"]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "==================  ===="
    assert lines[3].split() == ["Gain", "31.7"]
