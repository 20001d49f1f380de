import math
from pathlib import Path

COUNTS = {2: "two", 3: "three"}


def lines(path, count, meaning, error, prefix=""):
    """The words and numbers of each line of a wrdata record, which must hold count finite numbers a line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{prefix}no such file")

    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != count:
            raise error(f"{prefix}line {number} is not {meaning}: {line.strip()[:60]!r}")
        if not all(math.isfinite(value) for value in values):
            raise error(f"{prefix}line {number} holds {line.strip()!r}, which is not {COUNTS[count]} finite numbers")
        yield words, values
