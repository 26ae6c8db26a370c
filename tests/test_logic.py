import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_figures_read():
    output = "case random: 482 events, 0 failures\nfailures = 0\nevents = 1731\n"
    assert logic.figures(output) == {"failures": 0, "events": 1731}


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="events"):
        logic.figures("failures = 0\n")


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError, match="2 'failures"):
        logic.figures("failures = 0\nfailures = 3\nevents = 10\n")


# the d_cosim wrapper alone in Icarus: power-up, two events, a sleep that stops the clock, one more event
def test_cosim_wrapper_stand_alone(tmp_path):
    image = tmp_path / "column_cosim_tb.vvp"
    sources = [ROOT / "benches" / "logic" / "column_cosim_tb.sv", ROOT / "benches" / "column_cosim.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "column_cosim_tb", "-DPOWERUP_CYCLES=1000",
                    "-o", str(image)] + [str(path) for path in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert "cosim failures 0" in result.stdout

    lines = (tmp_path / "events.txt").read_text().split()
    times = [float(value) for value in lines[0::3]]
    assert [(int(addr), int(pol)) for addr, pol in zip(lines[1::3], lines[2::3])] == [(62, 1), (63, 0), (60, 1)]
    assert times == sorted(times)
    assert 100e-6 < times[0] < 200e-6
