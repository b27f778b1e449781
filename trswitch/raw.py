import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED = ("plotname", "flags", "no. variables", "no. points")
BLANK = re.compile(rb"\s*")


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    scale: str
    vectors: dict = field(default_factory=dict)
    types: dict = field(default_factory=dict)

    @property
    def complex(self):
        return self.flags == "complex"

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}")
        return self.vectors[key]


def read(path):
    """Every plot in the raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror or error})") from None
    if not data:
        raise RawError(f"{path}: empty file")
    plots = []
    position = 0
    while True:
        start = BLANK.match(data, position).end()
        if start == len(data):
            break
        if not data.startswith(b"Title:", start):
            if plots:
                raise RawError(f"{path}: {len(data) - start} bytes after plot {len(plots)} do not start a plot "
                               f"(more data than its header declares?)")
            raise RawError(f"{path}: not an ngspice raw file (no 'Title:' line at the start)")
        plot, position = _plot(data, start, path, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plots")
    return plots


def select(plots, name):
    """The one plot whose name starts with name (case-insensitive)."""
    found = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(found) != 1:
        names = ", ".join(plot.name for plot in plots) or "none"
        raise RawError(f"{len(found)} plots named '{name}' (plots: {names})")
    return found[0]


def _line(data, position, path, number):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: plot {number}: header ends without a data section")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(header, key, path, number):
    text = header[key]
    if not text.isdigit():
        raise RawError(f"{path}: plot {number}: '{key}' is not a count: '{text}'")
    return int(text)


def _plot(data, position, path, number):
    where = f"{path}: plot {number}"
    header = {}
    while True:
        line, position = _line(data, position, path, number)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key or not all(ch.isprintable() or ch == "\t" for ch in line):
            raise RawError(f"{where}: garbled header line '{line[:60]}'")
        if key in header:
            raise RawError(f"{where}: header repeats '{key}'")
        if key == "variables":
            break
        header[key] = value.strip()
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawError(f"{where}: header lacks {', '.join(missing)}")

    flags = header["flags"].lower().split()
    if len(flags) != 1 or flags[0] not in ("real", "complex"):
        raise RawError(f"{where}: unknown flags '{header['flags']}'")
    kind = flags[0]
    count = _count(header, "no. variables", path, number)
    points = _count(header, "no. points", path, number)
    if count < 1:
        raise RawError(f"{where}: no variables")
    if points < 1:
        raise RawError(f"{where}: no points")

    names, types = [], []
    for index in range(count):
        line, position = _line(data, position, path, number)
        words = line.split()
        if len(words) < 3 or words[0] != str(index) or words[1].endswith(":"):
            raise RawError(f"{where}: variable {index} is garbled or missing ('{line[:60]}'); "
                           f"the header declares {count}")
        if any(word.startswith("dims=") for word in words[3:]):
            raise RawError(f"{where}: vector {words[1]} is multi-dimensional, which is not supported")
        names.append(words[1].lower())
        types.append(words[2])

    line, position = _line(data, position, path, number)
    section = line.strip().lower()
    if section == "binary:":
        table, position = _binary(data, position, points, count, kind, where)
    elif section == "values:":
        table, position = _ascii(data, position, points, count, kind, where)
    else:
        raise RawError(f"{where}: expected 'Binary:' or 'Values:' after {count} variables, found '{line[:60]}'")

    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise RawError(f"{where}: vector {names[column]} is not finite at point {row}")

    vectors, units = {}, {}
    for column, (name, unit) in enumerate(zip(names, types)):
        values = table[:, column].copy()
        if name in vectors:
            if not np.array_equal(vectors[name], values):
                raise RawError(f"{where}: vector {name} appears twice with different data")
            continue
        vectors[name] = values
        units[name] = unit

    # ngspice stores the scale of a complex plot as complex, with a zero imaginary part
    scale = names[0]
    if kind == "complex" and not np.any(vectors[scale].imag):
        vectors[scale] = vectors[scale].real.copy()

    plot = Plot(title=header.get("title", ""), name=header["plotname"], flags=kind, scale=scale,
                vectors=vectors, types=units)
    return plot, position


def _binary(data, position, points, count, kind, where):
    width = 2 if kind == "complex" else 1
    size = points * count * width * 8
    if position + size > len(data):
        have = (len(data) - position) // (count * width * 8)
        raise RawError(f"{where}: truncated binary data ({len(data) - position} of {size} bytes, "
                       f"{have} of {points} points)")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    if kind == "complex":
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0].copy()
    return table, position + size


def _number(text, kind, where, point, column):
    try:
        if kind == "complex":
            real, comma, imag = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"{where}: point {point}, variable {column}: '{text[:40]}' is not a "
                       f"{'complex ' if kind == 'complex' else ''}number") from None


def _ascii(data, position, points, count, kind, where):
    table = np.empty((points, count), dtype=complex if kind == "complex" else float)
    column = count
    point = -1
    while point < points - 1 or column < count:
        if position >= len(data):
            raise RawError(f"{where}: truncated ASCII data ({point + (column >= count)} of {points} "
                           f"points complete)")
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{where}: truncated ASCII data (point {max(point, 0)} ends without a newline)")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        words = line.split()
        if not words:
            continue
        if column == count:
            point += 1
            if len(words) != 2 or words[0] != str(point):
                raise RawError(f"{where}: expected point {point} with its scale value, found '{line[:60]}'")
            column = 0
        elif len(words) != 1:
            raise RawError(f"{where}: point {point}, variable {column}: garbled line '{line[:60]}'")
        table[point, column] = _number(words[-1], kind, where, point, column)
        column += 1
    return table, position
