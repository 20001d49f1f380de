import errno
import os
import shutil
import tempfile
from pathlib import Path


def failure(error, path):
    """The error again, naming the path that was meant rather than a staging file."""
    return OSError(error.errno or errno.EIO, error.strerror or str(error), str(path))


def write_all(writers):
    """Write every path through its writer, or none of them.

    Each writer takes the path to write. The files are written into a staging folder beside their
    targets and moved into place only when all of them are written.
    """
    staging = {}
    try:
        for path in writers:
            if path.is_dir():
                raise OSError(errno.EISDIR, os.strerror(errno.EISDIR), str(path))
            if path.parent not in staging:
                try:
                    path.parent.mkdir(parents=True, exist_ok=True)
                    staging[path.parent] = Path(tempfile.mkdtemp(prefix=".staging.", dir=path.parent))
                except OSError as error:
                    raise failure(error, path.parent) from error
        for path, writer in writers.items():
            try:
                writer(staging[path.parent] / path.name)
            except OSError as error:
                raise failure(error, path) from error
        for path in writers:
            try:
                os.replace(staging[path.parent] / path.name, path)
            except OSError as error:
                raise failure(error, path) from error
    finally:
        for stage in staging.values():
            shutil.rmtree(stage, ignore_errors=True)
