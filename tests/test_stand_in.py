import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stand_in  # noqa: E402

BLOCK = """.subckt amp in out bias vdd vss
* TAIL
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 $ two units
xin out in tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ; matched
xcap out vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends amp
.subckt other a b
xr a b sky130_fd_pr__res_generic_po w=1 l=10
.ends other
"""


def test_committed_file_is_the_generators():
    assert stand_in.main(["--check"]) == 0


def test_every_count_is_multiplied_by_pixels():
    lines = stand_in.group(BLOCK, "amp")
    assert lines[0] == ".subckt amp_group in out bias vdd vss pixels=1"
    assert lines[1] == "xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m={2*pixels} ad=0.29 as=0.29"
    assert lines[2] == "xin out in tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 m={pixels}"
    assert lines[3] == "xcap out vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m={pixels}"
    assert lines[-1] == ".ends amp_group"
    assert len(lines) == 5


def test_generated_groups_follow_the_blocks():
    text = stand_in.netlist()
    assert ".subckt comparator_group inp inn out hold vbp en vdd vss pixels=1" in text
    assert "xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m={2*pixels}" in text
    assert text.count(".ends ") == len(stand_in.BLOCKS)


@pytest.mark.parametrize("text, name, message", [
    (BLOCK, "missing", "no complete subcircuit missing"),
    (BLOCK.replace(".ends amp\n", ""), "amp", "no complete subcircuit amp"),
    (BLOCK.replace("xcap out vss", "Cw_out out vss 5f\nxcap out vss"), "amp", "only kit devices"),
    (BLOCK.replace("m=2", "m=2.5"), "amp", "not a whole number"),
    (BLOCK.replace("m=2", "m=2 m=3"), "amp", "more than one m="),
])
def test_garbled_blocks_fail(text, name, message):
    with pytest.raises(stand_in.StandInError, match=message):
        stand_in.group(text, name)


def test_changed_or_missing_file_fails_the_check(tmp_path, monkeypatch):
    copy = tmp_path / "stand_in.inc"
    copy.write_text(stand_in.netlist().replace("m={2*pixels}", "m={pixels}", 1))
    monkeypatch.setattr(stand_in, "OUTPUT", copy)
    assert stand_in.main(["--check"]) == 1
    monkeypatch.setattr(stand_in, "OUTPUT", tmp_path / "missing.inc")
    assert stand_in.main(["--check"]) == 1
