import argparse
import re
import sys
from pathlib import Path

from generated import write_or_check

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "benches" / "stand_in.inc"

# block, file; a group subcircuit stands for that many pixels' copies of the block in parallel
BLOCKS = [
    ("photoreceptor", "ip/photoreceptor.spice"),
    ("preamp", "ip/preamp.spice"),
    ("differencer_amp", "ip/differencer.spice"),
    ("comparator", "ip/comparator.spice"),
]
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")


class StandInError(ValueError):
    pass


def block_lines(text, name):
    """The lines of subcircuit name, header and .ends included, with comments and blank lines gone."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if inside:
                break
            inside = len(words) > 1 and words[1] == name
        if inside:
            lines.append(line)
            if words[0].lower() == ".ends":
                return lines
    raise StandInError(f"no complete subcircuit {name}")


def scaled_device(line):
    """A kit device line with its multiplicity times the pixels parameter."""
    words = line.split()
    if not words[0].lower().startswith("x") or not any(KIT_DEVICE.match(word) for word in words):
        raise StandInError(f"{words[0]}: only kit devices can be scaled, not {line!r}")
    counts = [index for index, word in enumerate(words) if word.lower().startswith("m=")]
    if len(counts) > 1:
        raise StandInError(f"{words[0]}: more than one m=")
    if counts:
        value = words[counts[0]][2:]
        try:
            count = int(value)
        except ValueError as error:
            raise StandInError(f"{words[0]}: m={value} is not a whole number") from error
        words[counts[0]] = f"m={{{count}*pixels}}"
    else:
        words.append("m={pixels}")
    return " ".join(words)


def group(text, name):
    lines = block_lines(text, name)
    header = lines[0].split()
    out = [" ".join([".subckt", f"{name}_group"] + header[2:] + ["pixels=1"])]
    out += [scaled_device(line) for line in lines[1:-1]]
    out.append(f".ends {name}_group")
    return out


def netlist(root=ROOT):
    lines = [
        "* Written by tools/stand_in.py; edit the generator or the blocks, not this file.",
        "* Each group is a block of ip/ with every device's count multiplied by pixels. ngspice does",
        "* not carry an instance's m into the kit's device subcircuits, so the count goes on each device.",
    ]
    for name, path in BLOCKS:
        source = Path(root) / path
        if not source.is_file():
            raise StandInError(f"{source}: no such file")
        lines.append("")
        lines += group(source.read_text(), name)
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="stand_in.py")
    parser.add_argument("--check", action="store_true", help="exit 1 if benches/stand_in.inc differs from the generator")
    options = parser.parse_args(arguments)
    try:
        text = netlist()
    except StandInError as error:
        print(f"stand_in.py: {error}", file=sys.stderr)
        return 1
    return write_or_check(OUTPUT, text, "stand_in.py", options.check)


if __name__ == "__main__":
    sys.exit(main())
