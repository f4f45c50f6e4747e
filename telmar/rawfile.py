# ngspice raw file reader

import re
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


def vector_key(name):
    """Map v(x), x, i(x) and x#branch to one lower-case key."""
    key = name.strip().lower()
    match = re.fullmatch(r"([vi])\((.+)\)", key)
    if match:
        kind, inner = match.groups()
        key = inner if kind == "v" else f"{inner}#branch"
    return key


class Plot:
    def __init__(self, path, title, plotname, names, data, is_complex):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.names = list(names)
        self.is_complex = is_complex
        self.data = data
        self.keys = {vector_key(name): index for index, name in enumerate(self.names)}

    @property
    def scale(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return vector_key(name) in self.keys

    def __getitem__(self, name):
        index = self.keys.get(vector_key(name))
        if index is None:
            raise RawFileError(self.path, f"no vector {name!r} in plot {self.plotname!r} "
                                          f"(vectors: {', '.join(self.names)})")
        return self.data[:, index]


def read_raw(path):
    """Return every plot in an ngspice raw file, ascii or binary."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawFileError(path, f"cannot read raw file ({error.strerror})") from None
    if not blob:
        raise RawFileError(path, "raw file is empty")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = _read_plot(path, blob, position)
        plots.append(plot)
        while position < len(blob) and blob[position:position + 1].isspace():
            position += 1
        if position < len(blob) and not blob.startswith(b"Title:", position):
            raise RawFileError(path, f"garbled data after plot {len(plots)} at byte {position}")
    return plots


def load(path, analysis=None):
    """Return the one plot of a raw file, or the one whose name contains analysis."""
    plots = read_raw(path)
    if analysis:
        plots = [plot for plot in plots if analysis.lower() in plot.plotname.lower()]
    if len(plots) != 1:
        found = ", ".join(repr(plot.plotname) for plot in read_raw(path))
        raise RawFileError(path, f"expected one plot{' of ' + analysis if analysis else ''}, "
                                 f"found {len(plots)} (plots: {found})")
    return plots[0]


def _read_plot(path, blob, position):
    header = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(path, "truncated header (no data section)")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        field, _, value = line.partition(":")
        field = field.strip().lower()
        if field in ("binary", "values"):
            break
        if field == "variables":
            count = _header_int(path, header, "no. variables")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(path, "truncated variable list")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise RawFileError(path, f"garbled variable line {' '.join(parts)!r}")
                names.append(parts[1])
            continue
        if not value and line.strip():
            raise RawFileError(path, f"garbled header line {line!r}")
        header[field] = value.strip()

    if not names:
        raise RawFileError(path, "header has no variable list")
    count = len(names)
    points = _header_int(path, header, "no. points")
    flags = header.get("flags", "").lower().split()
    is_complex = "complex" in flags
    if not ({"real", "complex"} & set(flags)):
        raise RawFileError(path, f"unknown flags {header.get('flags')!r}")
    if points < 1:
        raise RawFileError(path, "raw file holds no points")

    # Read the values block
    if field == "binary":
        width = 16 if is_complex else 8
        size = points * count * width
        if len(blob) - position < size:
            raise RawFileError(path, f"truncated binary data ({len(blob) - position} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        data = values.reshape(points, count).copy()
        position += size
    else:
        data, position = _read_ascii(path, blob, position, points, count, is_complex)

    if not np.all(np.isfinite(data)):
        bad = [names[i] for i in range(count) if not np.all(np.isfinite(data[:, i]))]
        raise RawFileError(path, f"non-finite values in {', '.join(bad)} (garbled or failed run)")

    # Flag values no simulation makes, because garbled binary data is otherwise still finite
    magnitude = np.abs(data)
    if np.any((magnitude > 1e20) | ((magnitude > 0) & (magnitude < 1e-100))):
        raise RawFileError(path, "implausible values (garbled data)")
    scale = data[:, 0].real
    if points > 1 and np.any(np.diff(scale) < 0):
        raise RawFileError(path, f"scale {names[0]!r} is not monotonic (garbled data)")
    plot = Plot(path, header.get("title", ""), header.get("plotname", ""), names, data, is_complex)
    return plot, position


def _header_int(path, header, field):
    text = header.get(field)
    if text is None:
        raise RawFileError(path, f"header lacks {field!r}")
    try:
        return int(text)
    except ValueError:
        raise RawFileError(path, f"garbled header field {field!r}: {text!r}") from None


def _read_ascii(path, blob, position, points, count, is_complex):
    # Stop at the next plot, if any
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    text = blob[position:end].decode("latin-1")
    if not text.endswith("\n"):
        raise RawFileError(path, "truncated ascii data (last line incomplete)")
    tokens = text.split()
    per_point = count + 1
    if len(tokens) < points * per_point:
        raise RawFileError(path, f"truncated or garbled ascii data "
                                 f"({len(tokens) // per_point} of {points} points)")
    if len(tokens) > points * per_point:
        raise RawFileError(path, f"garbled ascii data ({len(tokens)} fields for {points} points)")

    table = np.array(tokens, dtype=object).reshape(points, per_point)
    index = [str(point) for point in range(points)]
    if list(table[:, 0]) != index:
        point = next(i for i in range(points) if table[i, 0] != index[i])
        raise RawFileError(path, f"garbled ascii data at point {point} (index {table[point, 0]!r})")
    fields = table[:, 1:].ravel()
    if is_complex:
        pairs = [field.split(",") for field in fields]
        if any(len(pair) != 2 for pair in pairs):
            raise RawFileError(path, "garbled ascii data (complex value without a comma)")
        fields = [part for pair in pairs for part in pair]
    try:
        values = np.array(fields, dtype=float)
    except ValueError:
        bad = next(field for field in fields if not _is_number(field))
        raise RawFileError(path, f"garbled ascii value {bad!r}") from None
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), end


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
