# ngspice raw file reader

import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

WRAPPED_NAME = re.compile(r"^[vi]\((.*)\)$")
BLANK = b" \t\r\n"


@dataclass
class Plot:
    name: str
    is_complex: bool
    names: list
    data: np.ndarray

    @property
    def points(self):
        return self.data.shape[0]

    def has(self, name):
        return name in self.names

    def vector(self, name):
        if name not in self.names:
            raise MeasurementError(f"plot '{self.name}' has no vector {name}")
        values = self.data[:, self.names.index(name)]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"vector {name} of plot '{self.name}' is not finite")
        return values

    def real(self, name):
        return np.real(self.vector(name))


def vector_name(name):
    name = name.strip().lower()
    match = WRAPPED_NAME.match(name)
    return match.group(1) if match else name


def read_raw(path):
    try:
        with open(path, "rb") as stream:
            blob = stream.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not blob.startswith(b"Title:"):
        raise MeasurementError(f"{path} is not an ngspice raw file")

    plots = []
    position = 0
    while position < len(blob):
        plot, position = read_plot(blob, position, path)
        plots.append(plot)

        # Skip blank lines between plots
        while position < len(blob) and blob[position] in BLANK:
            position += 1
        if position < len(blob) and not blob.startswith(b"Title:", position):
            raise MeasurementError(f"{path} holds garbage after plot '{plot.name}'")
    return plots


def read_line(blob, position, path):
    end = blob.find(b"\n", position)
    if end < 0:
        raise MeasurementError(f"{path} is truncated inside a header")
    try:
        line = blob[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise MeasurementError(f"{path} has a garbled header") from None
    return line, end + 1


def read_plot(blob, position, path):
    header = {}
    names = []

    # Read header fields up to the data marker
    while True:
        line, position = read_line(blob, position, path)
        if line in ("Values:", "Binary:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path} has a garbled header line '{line[:40]}'")
        key = key.strip()
        header[key] = value.strip()
        if key == "Variables":
            names, position = read_variables(blob, position, header, path)

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise MeasurementError(f"{path} has a header without '{key}'")
    variables = header_count(header, "No. Variables", path)
    points = header_count(header, "No. Points", path)
    if len(names) != variables or variables == 0:
        raise MeasurementError(f"{path} lists {len(names)} variables for plot '{header['Plotname']}', header says {variables}")
    flags = header["Flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise MeasurementError(f"{path} has unknown flags '{header['Flags']}'")

    if line == "Binary:":
        data, position = read_binary(blob, position, points, variables, is_complex, path)
    else:
        data, position = read_ascii(blob, position, points, variables, is_complex, path)
    return Plot(header["Plotname"], is_complex, names, data), position


def header_count(header, key, path):
    try:
        count = int(header[key])
    except ValueError:
        raise MeasurementError(f"{path} has a garbled '{key}'") from None
    if count < 0:
        raise MeasurementError(f"{path} has a negative '{key}'")
    return count


def read_variables(blob, position, header, path):
    if "No. Variables" not in header:
        raise MeasurementError(f"{path} lists variables before their count")
    names = []
    for index in range(header_count(header, "No. Variables", path)):
        line, position = read_line(blob, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise MeasurementError(f"{path} has a garbled variable line '{line[:40]}'")
        names.append(vector_name(fields[1]))
    return names, position


def read_binary(blob, position, points, variables, is_complex, path):
    width = 2 if is_complex else 1
    size = points * variables * width * 8
    if position + size > len(blob):
        present = (len(blob) - position) // (8 * variables * width)
        raise MeasurementError(f"{path} is truncated: {points} points announced, {present} present")
    values = np.frombuffer(blob, dtype="<c16" if is_complex else "<f8", count=points * variables, offset=position)
    return values.reshape(points, variables).copy(), position + size


def read_ascii(blob, position, points, variables, is_complex, path):
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    text = blob[position:end].decode("ascii", errors="replace")

    # Reject a last value cut short, which would still parse as a number
    if points and not text.endswith("\n"):
        raise MeasurementError(f"{path} is truncated inside a value")

    tokens = text.split()
    stride = variables + 1
    if len(tokens) != points * stride:
        present = len(tokens) // stride
        raise MeasurementError(f"{path} is truncated or garbled: {points} points announced, {present} present")
    table = np.array(tokens, dtype=str).reshape(points, stride)

    if not np.array_equal(table[:, 0], np.arange(points).astype(str)):
        raise MeasurementError(f"{path} has garbled point indices")
    try:
        if is_complex:
            data = np.array([[parse_complex(token) for token in row[1:]] for row in table], dtype=complex)
        else:
            data = table[:, 1:].astype(float)
    except ValueError:
        raise MeasurementError(f"{path} has a garbled value") from None
    return data.reshape(points, variables), end


def parse_complex(token):
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(token)
    return complex(float(real), float(imaginary))
