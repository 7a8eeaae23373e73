# ==============================================================================
# raw.py    Reader of ngspice raw files
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    variables: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"no vector {name!r} in plot {self.name!r}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data


def read(path):
    """Return the plots of an ngspice raw file, binary or ASCII, real only."""
    blob = Path(path).read_bytes()
    if not blob:
        raise RawError(f"{path}: empty file")
    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(blob, position, path)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _read_plot(blob, position, path):
    header = {}
    variables = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawError(f"{path}: unreadable variable line {fields!r}")
                variables.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        if key not in ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option"):
            raise RawError(f"{path}: unexpected header line {line!r}")
        header[key] = value.strip()

    count = _count(header, path)
    points = _points(header, path)
    if len(variables) != count:
        raise RawError(f"{path}: {count} variables announced, {len(variables)} listed")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex plots are not read")

    if key == "binary":
        size = 8 * count * points
        if position + size > len(blob):
            raise RawError(f"{path}: binary data is truncated "
                           f"({len(blob) - position} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        values = values.reshape(points, count)
        position += size
    else:
        values, position = _ascii_values(blob, position, count, points, path)

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds values that are not finite")
    plot = Plot(header.get("title", ""), header.get("plotname", ""), variables)
    for index, name in enumerate(variables):
        plot.data[name] = values[:, index].copy()
    return plot, position


def _count(header, path):
    try:
        return int(header["no. variables"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable count in the header") from None


def _points(header, path):
    try:
        return int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in the header") from None


def _ascii_values(blob, position, count, points, path):
    values = np.empty((points, count))
    for point in range(points):
        for index in range(count):
            end = blob.find(b"\n", position)
            if end < 0:
                end = len(blob)
            fields = blob[position:end].split()
            position = end + 1
            if index == 0:
                if len(fields) != 2 or int(fields[0]) != point:
                    raise RawError(f"{path}: point {point} is missing or garbled")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"{path}: value {index} of point {point} is missing or garbled")
                text = fields[0]
            try:
                values[point, index] = float(text)
            except ValueError:
                raise RawError(f"{path}: value {text!r} of point {point} is not a number") from None
    return values, position
