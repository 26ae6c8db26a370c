import argparse
import sys
from pathlib import Path

from generated import write_or_check

ROWS = 64
OUTPUT = Path(__file__).resolve().parents[1] / "ip" / "column.spice"


def pixels(names):
    return " ".join(f"{name}{row}" for row in range(ROWS) for name in names)


def netlist():
    ports = ["en", pixels(["pd"]), "pd_rep",
             "ib_pr", "ib_sf", "ib_a1", "ib_a2", "ib_lc", "ib_diff", "ib_cmp", "vbp_pu", "vrefr",
             "vref", "von", "voff",
             pixels(["req_sense"]), pixels(["ack_in"]),
             "con_sense", "coff_sense", "any_sense", "cack_in", "crst_in", "vdd", "vss"]
    lines = [
        "* Written by tools/column_netlist.py; edit the generator, not this file.",
        f".subckt column {' '.join(ports)}",
        "",
        "* PIXELS",
    ]
    for row in range(ROWS):
        lines.append(f"Xpix{row} pd{row} en ack{row} cack crst vrefr req_n{row} con_n coff_n ib_pr ib_sf vldc1 vldc2"
                     f" ib_diff ib_cmp vref von voff vdd vss on{row} off{row} rst{row} pr{row} a1_{row} a2_{row}"
                     f" diff{row} pixel")
    lines += ["", "* ROW INTERFACES"]
    for row in range(ROWS):
        lines.append(f"Xrow{row} req_n{row} req_sense{row} ack_in{row} ack{row} any_n vbp_pu vdd vss row_if")
    lines += [
        "",
        "* COLUMN EDGE",
        "Xcol con_n coff_n any_n con_sense coff_sense any_sense cack_in cack crst_in crst vbp_pu vrefr vdd vss column_if",
        "Xlevel pd_rep vldc1 vldc2 ib_a1 ib_a2 ib_pr ib_sf ib_lc en en_b vdd vss level_ctrl",
        "Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd vss bias_gen",
        ".ends column",
        "",
    ]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="column_netlist.py")
    parser.add_argument("--check", action="store_true", help="exit 1 if ip/column.spice differs from the generator")
    options = parser.parse_args(arguments)
    return write_or_check(OUTPUT, netlist(), "column_netlist.py", options.check)


if __name__ == "__main__":
    sys.exit(main())
