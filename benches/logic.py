import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from icarus import BenchError, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "events")


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources():
    bench = ROOT / "benches" / "logic"
    files = [bench / "column_ctrl_tb.sv", bench / "pixel_column.sv"]
    files += sorted((ROOT / "rtl").glob("*.sv"))
    missing = [str(path) for path in files if not path.is_file()]
    if missing or len(files) == 2:
        raise BenchError(f"missing sources: {', '.join(missing) or 'rtl/*.sv'}")
    return files


def figures(output):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the testbench printed {len(values)} '{name} = N' lines")
        found[name] = int(values[0])
    return found


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = work_dir()
    image = folder / "column_ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    # the testbench goes first: its timescale then covers the RTL, which has none
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "column_ctrl_tb", "-o", str(image)]
        + [str(path) for path in sources()], folder)
    figures(run(["vvp", "-n", str(image)], folder))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
