"""Raw file reader"""

from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def _header(path):
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section (write it with filetype=binary)")
    fields = {}
    for line in data[:marker].decode("ascii", errors="replace").splitlines():
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: garbled header ({error})") from error
    flags = fields.get("Flags", "")
    width = 16 if "complex" in flags else 8
    payload = len(data) - marker - len(b"Binary:\n")
    if payload != variables * points * width:
        raise MeasureError(
            f"{path}: {payload} bytes of data where the header promises "
            f"{points} points of {variables} variables")
    return points


def read(path, names):
    """Return the time axis and the named vectors of a binary raw file."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: missing or empty raw file")
    points = _header(path)
    if points < 2:
        raise MeasureError(f"{path}: {points} points, too few to measure")

    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
        available = {name.lower(): name for name in raw.get_trace_names()}
        time = np.asarray(raw.get_trace("time").get_wave(), dtype=float)
        vectors = {}
        for name in names:
            key = available.get(name.lower())
            if key is None:
                raise MeasureError(f"{path}: no vector {name} (has {sorted(available)})")
            vectors[name] = np.asarray(raw.get_trace(key).get_wave(), dtype=float)
    except (SpiceReadException, AssertionError, ValueError, IndexError, KeyError) as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error

    # check the data itself
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    for name, values in vectors.items():
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: vector {name} is garbled")
    return time, vectors
