"""Reads ngspice binary raw files of a transient run."""
import pathlib

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Vector names and an array of points by vectors, mapped from the file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    with path.open("rb") as handle:
        header = b""
        while not header.endswith(b"Binary:\n"):
            line = handle.readline()
            if not line:
                raise RawError(f"{path} is not a binary raw file")
            header += line
        offset = handle.tell()
    lines = header.decode(errors="replace").splitlines()
    fields = {}
    for line in lines:
        if ":" in line:
            key, _, value = line.partition(":")
            fields.setdefault(key.strip(), value.strip())
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path} header lacks its sizes") from error
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path} holds complex data")
    start = lines.index("Variables:") + 1
    names = []
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) < 3:
            raise RawError(f"{path} has a garbled variable line: {line}")
        names.append(_plain(parts[1]))
    size = path.stat().st_size - offset
    if size < points * count * 8:
        raise RawError(f"{path} is cut short")
    data = np.memmap(path, dtype=np.float64, mode="r", offset=offset, shape=(points, count))
    return names, data


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name
