import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngspice_batch  # noqa: E402

DECK = """divider
V1 in 0 1.8
R1 in out 1k
R2 out 0 2k
.control
op
echo "out = $&v(out)"
{extra}
.endc
.end
"""


def test_log_kept_and_returned(tmp_path):
    log = ngspice_batch.simulate(tmp_path, "divider", DECK.format(extra=""))
    assert "out = 1.2" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_failed_measure_fails(tmp_path):
    extra = "tran 1u 10u\nmeas tran late find v(out) at=20u"
    with pytest.raises(ngspice_batch.SimulationError, match="divider"):
        ngspice_batch.simulate(tmp_path, "divider", DECK.format(extra=extra))


def test_broken_netlist_fails(tmp_path):
    with pytest.raises(ngspice_batch.SimulationError):
        ngspice_batch.simulate(tmp_path, "divider", DECK.format(extra="").replace("R2 out 0 2k", "R2 out 0 2k\nR2 in 0 1k"))
