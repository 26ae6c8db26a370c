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


def test_command_environment_read_and_missing(monkeypatch, tmp_path):
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice",
              "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "70"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    assert ngspice_batch.command_environment() == (tmp_path, "h.spice", "c.spice", 1.62, 70.0)
    monkeypatch.setenv("SIGNOFF_VDD", "1.6x")
    with pytest.raises(ValueError):
        ngspice_batch.command_environment()
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(KeyError):
        ngspice_batch.command_environment()
