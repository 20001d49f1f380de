import random


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path
