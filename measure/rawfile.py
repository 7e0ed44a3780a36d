import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, is_complex, names, vectors):
        self.title = title
        self.name = name
        self.is_complex = is_complex
        self.names = names
        self.vectors = vectors

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector '{name}'") from None


def read(path):
    with open(path, "rb") as file:
        data = file.read()
    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _read_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends early")
    try:
        return data[position:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None


def _count(header, key, path):
    try:
        value = int(header[key])
    except KeyError:
        raise RawError(f"{path}: header has no '{key}'") from None
    except ValueError:
        raise RawError(f"{path}: bad '{key}': {header[key]!r}") from None
    if value < 1:
        raise RawError(f"{path}: '{key}' is {value}")
    return value


def _read_plot(data, position, path):
    header = {}
    while True:
        line, position = _read_line(data, position, path)
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: bad header line {line!r}")
        if key == "Variables":
            break
        header[key] = value.strip()
    if "Title" not in header or "Plotname" not in header or "Flags" not in header:
        raise RawError(f"{path}: header lacks Title, Plotname or Flags")
    count = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    flags = header["Flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawError(f"{path}: unknown flags {header['Flags']!r}")

    names = []
    for index in range(count):
        line, position = _read_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    if len(set(names)) != count:
        raise RawError(f"{path}: repeated variable names")

    line, position = _read_line(data, position, path)
    if line == "Binary:":
        values, position = _binary(data, position, count, points, is_complex, path)
    elif line == "Values:":
        values, position = _ascii(data, position, count, points, is_complex, path)
    else:
        raise RawError(f"{path}: expected Binary: or Values:, found {line!r}")

    rest = data[position:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawError(f"{path}: data does not match the header counts")
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    return Plot(header["Title"], header["Plotname"], is_complex, names, vectors), position


def _binary(data, position, count, points, is_complex, path):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(data) - position < size:
        raise RawError(f"{path}: binary data is short, {len(data) - position} of {size} bytes")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def _ascii(data, position, count, points, is_complex, path):
    values = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            while True:
                line, position = _read_line_or_end(data, position, path, point)
                if line.strip():
                    break
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"{path}: point {point} starts with {line!r}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawError(f"{path}: bad value line {line!r}")
            values[point, index] = _number(fields[0], is_complex, path)
    return values, position


def _read_line_or_end(data, position, path, point):
    if position >= len(data):
        raise RawError(f"{path}: ASCII data ends at point {point}")
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    try:
        return data[position:end].decode("ascii"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: ASCII data is not text") from None


def _number(text, is_complex, path):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: bad number {text!r}") from None


def load(path):
    """Plots of a raw file; a file that cannot be opened is a RawError too."""
    try:
        return read(path)
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
