import sys


def write_or_check(path, text, program, check):
    """Write a generated file, or with check only compare it; 1 where the committed file differs."""
    if check:
        if not path.is_file() or path.read_text() != text:
            print(f"{program}: {path} is not what the generator writes", file=sys.stderr)
            return 1
        return 0
    path.write_text(text)
    return 0
