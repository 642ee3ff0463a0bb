"""ngspice raw files, binary or ASCII, real transient data only."""

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {vector name in lower case: numpy array}, with 'time' among them."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    header, names, count, points = {}, [], None, None
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            if count is None:
                raise RawError(f"{path}: no 'No. Variables' line before the variables")
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: a garbled variable line")
                names.append(_plain(words[1].lower()))
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
        if key == "no. variables":
            count = _integer(path, value)
        elif key == "no. points":
            points = _integer(path, value)
    if count is None or points is None or len(names) != count:
        raise RawError(f"{path}: the header lacks its variable or point count")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not a transient")
    if key == "binary":
        table = _binary(path, data[offset:], count, points)
    else:
        table = _ascii(path, data[offset:].decode("latin-1"), count, points)
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    time = vectors.get("time")
    if time is None:
        raise RawError(f"{path}: there is no time vector")
    if len(time) < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise RawError(f"{path}: time does not increase, or the data holds a non-finite value")
    return vectors


def _plain(name):
    """ngspice writes v(node) and i(source) where a .save names them, and node and source#branch otherwise."""
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    return name


def _integer(path, value):
    try:
        return int(value.strip())
    except ValueError:
        raise RawError(f"{path}: '{value.strip()}' is not a count") from None


def _binary(path, body, count, points):
    wanted = count * points * 8
    if len(body) < wanted:
        raise RawError(f"{path}: truncated, {len(body) // (8 * count)} of {points} points")
    return np.frombuffer(body[:wanted], dtype="<f8").reshape(points, count)


def _ascii(path, body, count, points):
    numbers = body.split()
    table = np.empty((points, count))
    position = 0
    try:
        for point in range(points):
            if int(numbers[position]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            row = numbers[position + 1:position + 1 + count]
            if len(row) < count:
                raise IndexError
            table[point] = [float(word.split(",")[0]) for word in row]
            position += count + 1
    except IndexError:
        raise RawError(f"{path}: truncated, {point} of {points} points") from None
    except ValueError as error:
        raise RawError(f"{path}: an unreadable number at point {point} ({error})") from None
    return table
