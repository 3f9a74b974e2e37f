"""ngspice raw file reader."""

import numpy as np


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.complex = "complex" in flags
        self.names = names
        self.data = data

    def __getitem__(self, name):
        key = name.lower()
        for index, known in enumerate(self.names):
            if known.lower() == key:
                return self.data[:, index]
        raise RawFileError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.names)}")

    def __contains__(self, name):
        return name.lower() in (known.lower() for known in self.names)

    @property
    def scale(self):
        values = self.data[:, 0]
        return values.real if self.complex else values


def _header_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError("the file ends inside a header")
    return blob[position:end].decode("ascii", errors="strict").rstrip("\r"), end + 1


def _read_plot(blob, position):
    fields = {}
    while True:
        try:
            line, position = _header_line(blob, position)
        except UnicodeDecodeError:
            raise RawFileError("the header holds bytes that are not text") from None
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(fields, "no. variables")
            names = []
            for _ in range(count):
                line, position = _header_line(blob, position)
                words = line.split()
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawFileError(f"unreadable variable line: {line!r}")
                names.append(words[1])
            fields["names"] = names
            continue
        if not key:
            raise RawFileError(f"unreadable header line: {line!r}")
        fields[key] = value.strip()
    for needed in ("plotname", "flags", "no. variables", "no. points", "names"):
        if needed not in fields:
            raise RawFileError(f"the header has no '{needed}'")
    variables, points = _count(fields, "no. variables"), _count(fields, "no. points")
    flags = fields["flags"].lower().split()
    width = 2 if "complex" in flags else 1
    if key == "binary":
        size = variables * points * width * 8
        if position + size > len(blob):
            raise RawFileError(f"plot '{fields['plotname']}' is cut short: {points} points announced")
        values = np.frombuffer(blob, dtype="<f8", count=variables * points * width, offset=position)
        position += size
    else:
        values, position = _ascii_values(blob, position, variables, points, width)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"plot '{fields['plotname']}' holds values that are not finite")
    values = values.reshape(points, variables, width)
    data = values[..., 0] + 1j * values[..., 1] if width == 2 else values[..., 0].copy()
    return Plot(fields["plotname"], flags, fields["names"], data), position


def _count(fields, key):
    text = fields.get(key, "")
    if not text.isdigit():
        raise RawFileError(f"'{key}' is not a count: {text!r}")
    return int(text)


def _ascii_values(blob, position, variables, points, width):
    values = []
    for point in range(points):
        for variable in range(variables):
            line, position = _header_line(blob, position)
            words = line.split()
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawFileError(f"unreadable value line: {line!r}")
                words = words[1:]
            if len(words) != 1:
                raise RawFileError(f"unreadable value line: {line!r}")
            parts = words[0].split(",")
            if len(parts) != width:
                raise RawFileError(f"value {words[0]!r} does not fit the plot's flags")
            try:
                values.extend(float(part) for part in parts)
            except ValueError:
                raise RawFileError(f"unreadable value: {words[0]!r}") from None
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return np.array(values, dtype=float), position


def read(path):
    """Every plot of a raw file, in the order written."""
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise RawFileError(f"can't read {path}: {error.strerror}") from None
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(blob, position)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def plot(path, kind=None):
    """The one plot of a file, or the only one whose name starts with kind (for example 'Transient')."""
    found = [item for item in read(path) if kind is None or item.name.lower().startswith(kind.lower())]
    if len(found) != 1:
        raise RawFileError(f"{path} holds {len(found)} plots of kind {kind or 'any'}, not one")
    return found[0]
