from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class RawError(MeasureError):
    pass


HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "offset"}


def bare(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


class Plot:
    def __init__(self, title, name, vectors):
        self.title = title
        self.name = name
        self.vectors = vectors
        self.names = list(vectors)
        self.aliases = {bare(key): key for key in vectors}

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __contains__(self, name):
        return bare(name) in self.aliases

    def __getitem__(self, name):
        if name not in self:
            raise RawError(f"no vector {name} in plot '{self.name}'")
        return self.vectors[self.aliases[bare(name)]]


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror or error}") from None
    if not data:
        raise RawError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = read_plot(data, position, path)
        plots.append(plot)
        while data[position:position + 1].isspace():
            position += 1
    return plots


def read_line(data, position, path):
    if position >= len(data):
        raise RawError(f"{path}: file ends inside the header")
    end = data.find(b"\n", position)
    end = len(data) if end < 0 else end
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read_plot(data, position, path):
    # header fields up to the variable list
    fields = {}
    while True:
        line, position = read_line(data, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or (not fields and key != "title"):
            raise RawError(f"{path}: garbled header line {line!r}")
        if key == "variables":
            break
        if key not in HEADER_KEYS:
            raise RawError(f"{path}: garbled header line {line!r}")
        fields[key] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields["flags"].lower().split()
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a valid variable count, point count or flags") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: header promises {count} variables and {points} points")

    names = []
    for index in range(count):
        line, position = read_line(data, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())

    # values
    line, position = read_line(data, position, path)
    marker = line.strip().lower()
    width = 2 if "complex" in flags else 1
    if marker == "binary:":
        size = points * count * width * 8
        if len(data) - position < size:
            raise RawError(f"{path}: truncated, {points} points of {count} variables need "
                           f"{size} bytes of data, {len(data) - position} are present")
        table = np.frombuffer(data, "<f8", points * count * width, position).reshape(points, count, width)
        table = table[..., 0] + 1j * table[..., 1] if width == 2 else table[..., 0]
        position += size
    elif marker == "values:":
        words = []
        while len(words) < points * (count + 1):
            if position >= len(data):
                raise RawError(f"{path}: truncated, {points} points of {count} variables promised, "
                               f"{len(words) // (count + 1)} present")
            line, position = read_line(data, position, path)
            words += line.split()
        table = ascii_table(words, points, count, width, path)
    else:
        raise RawError(f"{path}: garbled header line {line!r}")

    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return Plot(fields["title"], fields.get("plotname", ""), vectors), position


def ascii_table(words, points, count, width, path):
    if len(words) != points * (count + 1):
        raise RawError(f"{path}: garbled values, {len(words)} words for {points} points of {count} variables")
    rows = np.array(words, dtype=object).reshape(points, count + 1)
    if list(rows[:, 0]) != [str(index) for index in range(points)]:
        raise RawError(f"{path}: point numbers out of order in the values")
    try:
        if width == 2:
            return np.array([[complex(*map(float, word.split(","))) for word in row] for row in rows[:, 1:]])
        return rows[:, 1:].astype(float)
    except (TypeError, ValueError):
        raise RawError(f"{path}: garbled values") from None
