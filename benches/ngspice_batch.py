import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*error|aborted|iteration limit|singular matrix|failed!", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def simulate(folder, name, text, environment=None, timeout=None):
    """Writes NAME.sp in folder, runs ngspice on it in batch and keeps its log as NAME.log. A
    non-zero exit, an error line, a failed measure or a time-out raise SimulationError."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"{name}: ngspice failed (exit {result.returncode}), see {folder / name}.log")
    return log


def command_environment():
    """Folder, header, netlist, supply and temperature that signoff gives a command bench. A
    missing or garbled variable raises KeyError or ValueError."""
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
