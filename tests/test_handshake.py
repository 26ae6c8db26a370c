import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import handshake  # noqa: E402


def test_first_after_takes_the_next_edge_and_fails_without_one():
    edges = np.array([1e-6, 3e-6, 5e-6])
    assert handshake.first_after(edges, 2e-6, "edge") == 3e-6
    assert handshake.first_after(edges, 0.5e-6, "edge") == 1e-6
    with pytest.raises(handshake.BenchError, match="no edge after"):
        handshake.first_after(edges, 5e-6, "edge")


def test_average_and_integral_of_a_ramp():
    t = np.linspace(0, 10e-6, 101)
    v = 2.0 * t / 10e-6  # 0 to 2
    assert handshake.integral(t, v) == pytest.approx(10e-6)
    assert handshake.average(t, v, 0, 10e-6) == pytest.approx(1.0)
    # the second half only, where the ramp averages 1.5
    assert handshake.average(t, v, 5e-6, 10e-6) == pytest.approx(1.5)
    with pytest.raises(handshake.BenchError):
        handshake.average(t, v, 20e-6, 30e-6)


@pytest.mark.parametrize("dip_first", [True, False])
def test_minimum_in_a_window_either_order(dip_first):
    t = np.linspace(0, 10e-6, 11)
    v = np.full_like(t, 1.8)
    v[2], v[7] = (0.3, 0.9) if dip_first else (0.9, 0.3)
    assert handshake.minimum(t, v, 0, 10e-6) == pytest.approx(0.3)
    assert handshake.minimum(t, v, 5e-6, 10e-6) == pytest.approx(0.3 if not dip_first else 0.9)
    with pytest.raises(handshake.BenchError):
        handshake.minimum(t, v, 20e-6, 30e-6)


def test_missing_or_garbled_record_fails(tmp_path, capsys):
    assert handshake.main([str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "waves.txt"
    garbled.write_text("time v(en) v(stim)\n0 0 1e-9\n1e-6 oops 1e-9\n")
    assert handshake.main([str(garbled)]) == 1
    short = tmp_path / "short.txt"
    short.write_text("time v(en) v(stim)\n0 0 1e-9\n1e-6 1.8 1e-9\n2e-6 1.8 1e-9\n")
    assert handshake.main([str(short)]) == 1
    assert "handshake.py" in capsys.readouterr().err
