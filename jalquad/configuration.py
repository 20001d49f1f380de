import tomllib
from pathlib import Path


def read(path):
    """A signoff configuration's table, with the rows and corners of its included files before its own, and their kind
    and kit where it names none.

    An included file's path is the project root's, as signoff reads it, so this runs from the root. A missing
    file raises FileNotFoundError and unreadable TOML raises tomllib.TOMLDecodeError.
    """
    table = tomllib.loads(Path(path).read_text())

    # included files add up, so their rows and corners join the configuration's own
    included = table.get("include", [])
    for part in reversed([included] if isinstance(included, str) else included):
        other = tomllib.loads(Path(part).read_text())
        for key in ("spec", "corner"):
            table[key] = other.get(key, []) + table.get(key, [])
        for key in ("kind", "kit"):
            if key in other:
                table.setdefault(key, other[key])
    return table
