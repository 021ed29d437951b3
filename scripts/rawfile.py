# ============================================================================
# rawfile.py   reader for ngspice raw waveform files
# ============================================================================

import re
import struct
from pathlib import Path


class RawFileError(Exception):
    pass


class Plot:
    """One analysis of a raw file: vectors by lower-case name."""

    def __init__(self, name, vectors):
        self.name = name
        self.vectors = vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawFileError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.vectors)}")
        return self.vectors[key]

    def __contains__(self, name):
        return name.lower() in self.vectors


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
def _header(data, offset, path):
    fields, names = {}, []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its data section")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        if line in ("Binary:", "Values:"):
            return fields, names, line[:-1].lower(), offset
        if line.startswith("\t") and "Variables" in fields:
            words = line.split()
            if len(words) < 3:
                raise RawFileError(f"{path}: unreadable variable line {line!r}")
            names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unreadable header line {line!r}")
        fields[key.strip()] = value.strip()


def _count(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: the header has no valid '{key}'") from None


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def read(path):
    """Every plot of the file, in order. A short or garbled file raises RawFileError."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")
    plots, offset = [], 0
    while offset < len(data):
        fields, names, form, offset = _header(data, offset, path)
        variables, points = _count(fields, "No. Variables", path), _count(fields, "No. Points", path)
        if "complex" in fields.get("Flags", "real"):
            raise RawFileError(f"{path}: complex plots are not read")
        if len(names) != variables:
            raise RawFileError(f"{path}: {len(names)} variables listed, {variables} declared")
        if form == "binary":
            size = 8 * variables * points
            if offset + size > len(data):
                raise RawFileError(f"{path}: truncated, {points} points declared but only "
                                   f"{(len(data) - offset) // (8 * variables)} stored")
            numbers = struct.unpack(f"<{variables * points}d", data[offset:offset + size])
            offset += size
        else:
            numbers, offset = _values(data, offset, variables, points, path)
        columns = {name: list(numbers[index::variables]) for index, name in enumerate(names)}
        plots.append(Plot(fields.get("Plotname", ""), columns))
        while offset < len(data) and data[offset:offset + 1] in b"\r\n":
            offset += 1
    if not plots:
        raise RawFileError(f"{path}: no plot")
    return plots


def _values(data, offset, variables, points, path):
    end = data.find(b"Title:", offset)
    end = len(data) if end < 0 else end
    words = data[offset:end].decode("latin-1").split()
    numbers = []
    for point in range(points):
        start = point * (variables + 1)
        chunk = words[start:start + variables + 1]
        if len(chunk) < variables + 1:
            raise RawFileError(f"{path}: truncated, {points} points declared but only {point} stored")
        if not re.fullmatch(r"\d+", chunk[0]) or int(chunk[0]) != point:
            raise RawFileError(f"{path}: point {point} is garbled")
        try:
            numbers += [float(word) for word in chunk[1:]]
        except ValueError:
            raise RawFileError(f"{path}: point {point} holds a word that is not a number") from None
    return numbers, end


def last_plot(path, kind="transient"):
    """The last plot whose name names this kind of analysis."""
    found = [plot for plot in read(path) if kind in plot.name.lower()]
    if not found:
        raise RawFileError(f"{path}: no {kind} plot")
    return found[-1]
