import subprocess
import sys


class BenchError(RuntimeError):
    pass


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout
