"""Reader for ngspice raw files (binary and ASCII, real transient data)."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of the last plot in an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots, offset = [], 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots[-1]


def _read_plot(path, data, offset):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends without data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(path, header)
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {words}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if not key:
            raise RawFileError(f"{path}: unexpected line {line!r} in the header")
        header[key] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    count, points = _count(path, header), _points(path, header)
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} announced")

    if key == "binary":
        size = 8 * count * points
        if offset + size > len(data):
            raise RawFileError(f"{path}: binary data is cut short ({len(data) - offset} of {size} bytes)")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=offset).reshape(points, count)
        offset += size
    else:
        following = data.find(b"\nTitle:", offset)
        stop = len(data) if following < 0 else following + 1
        words = data[offset:stop].decode("latin-1").split()
        if len(words) != points * (count + 1):
            raise RawFileError(f"{path}: {len(words)} ASCII words where {points} points of {count} vectors need {points * (count + 1)}")
        values = np.empty((points, count))
        for point in range(points):
            row = words[point * (count + 1):(point + 1) * (count + 1)]
            if row[0] != str(point):
                raise RawFileError(f"{path}: ASCII data lost its place at point {point}")
            try:
                values[point] = [float(word.split(",")[0]) for word in row[1:]]
            except ValueError as error:
                raise RawFileError(f"{path}: unreadable number at point {point}: {error}") from None
        offset = stop

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: data holds NaN or infinite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}, offset


def _count(path, header):
    try:
        return int(header["no. variables"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no variable count in the header") from None


def _points(path, header):
    try:
        return int(header["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: no point count in the header") from None
