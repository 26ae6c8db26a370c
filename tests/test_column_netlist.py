import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import column_netlist  # noqa: E402


def test_committed_netlist_is_the_generators():
    assert column_netlist.main(["--check"]) == 0


def test_every_row_has_a_pixel_and_an_interface_on_its_own_lines():
    text = column_netlist.netlist()
    pixels = re.findall(r"^Xpix(\d+) pd(\d+) en ack(\d+) cack crst vrefr req_n(\d+) ", text, re.M)
    rows = re.findall(r"^Xrow(\d+) req_n(\d+) req_sense(\d+) ack_in(\d+) ack(\d+) ", text, re.M)
    assert [int(p[0]) for p in pixels] == list(range(64))
    assert all(len(set(p)) == 1 for p in pixels)
    assert [int(r[0]) for r in rows] == list(range(64))
    assert all(len(set(r)) == 1 for r in rows)


def test_changed_file_fails_the_check(tmp_path, monkeypatch):
    copy = tmp_path / "column.spice"
    copy.write_text(column_netlist.netlist().replace("Xpix7 pd7", "Xpix7 pd8"))
    monkeypatch.setattr(column_netlist, "OUTPUT", copy)
    assert column_netlist.main(["--check"]) == 1
    monkeypatch.setattr(column_netlist, "OUTPUT", tmp_path / "missing.spice")
    assert column_netlist.main(["--check"]) == 1
