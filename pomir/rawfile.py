"""Reader for ngspice raw files."""

from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that can't be read."""


def read(path):
    """{vector name: numpy array} of the first plot of a binary or ASCII raw file."""
    data = Path(path).read_bytes()
    names, count, points, start, binary, complex_data = [], 0, 0, None, True, False
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header never ends")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_data = "complex" in rest.lower()
        elif key == "no. variables":
            count = int(rest)
        elif key == "no. points":
            points = int(rest)
        elif key == "variables":
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: a garbled variable line")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            start, binary = position, key == "binary"
            break
    if start is None or not names or points <= 0:
        raise RawError(f"{path}: no data")
    if not binary:
        raise RawError(f"{path}: an ASCII raw file; write it in binary")
    width = 2 if complex_data else 1
    size = points * count * width * 8
    if len(data) - start < size:
        raise RawError(f"{path}: {len(data) - start} bytes of data where {size} are due")
    table = np.frombuffer(data[start:start + size], dtype="<f8").reshape(points, count * width)
    if complex_data:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index] for index, name in enumerate(names)}

