"""Ngspice raw file reader."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: tuple[str, ...]
    types: dict[str, str]
    vectors: dict[str, np.ndarray] = field(repr=False)
    repeated: frozenset[str] = frozenset()

    @property
    def names(self) -> list[str]:
        return list(self.vectors)

    @property
    def scale(self) -> np.ndarray:
        return next(iter(self.vectors.values()))

    def __getitem__(self, name: str) -> np.ndarray:
        return self.vectors[self._key(name)]

    def __contains__(self, name: str) -> bool:
        return name.lower() in (key.lower() for key in self.vectors)

    def require_stop(self, stop: float) -> None:
        """Fail unless the plot's scale, a transient's time, runs to stop."""
        if self.scale[-1] < stop * (1 - 1e-6):
            raise RawFileError(f"the transient stopped at {self.scale[-1]:.4g} s of {stop:.4g} s")

    def type_of(self, name: str) -> str:
        return self.types[self._key(name)]

    def _key(self, name: str) -> str:
        if name.lower() in self.repeated:
            raise KeyError(f"vector {name!r} appears more than once in plot {self.name!r}")
        for key in self.vectors:
            if key.lower() == name.lower():
                return key
        raise KeyError(f"no vector {name!r} in plot {self.name!r}")


def read(path) -> list[Plot]:
    """Return every plot in an ngspice raw file, binary or ascii."""
    data = Path(path).read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return plots


def read_plot(path, name: str | None = None) -> Plot:
    """Return the one plot of a file, or the only plot whose name starts with name."""
    plots = read(path)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} plots match {name!r}, expected one")
    return plots[0]


def _read_plot(data: bytes, position: int, path) -> tuple[Plot, int]:
    header = {}
    variables = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables" and colon:
            variables, position = _read_variables(data, position, header, path)
            continue
        if key in ("binary", "values") and colon:
            encoding = key
            break
        if not colon:
            raise RawFileError(f"{path}: header line does not parse: {line!r}")
        header[key] = value.strip()

    # check header
    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header has no {required!r}")
    flags = tuple(header["flags"].lower().split())
    if "real" in flags:
        complex_data = False
    elif "complex" in flags:
        complex_data = True
    else:
        raise RawFileError(f"{path}: flags {header['flags']!r} are neither real nor complex")
    count = _integer(header, "no. variables", path)
    points = _integer(header, "no. points", path)
    if count < 1 or len(variables) != count:
        raise RawFileError(f"{path}: {len(variables)} variables listed, header says {count}")
    if points < 1:
        raise RawFileError(f"{path}: plot {header['plotname']!r} holds no points")

    if encoding == "binary":
        values, position = _read_binary(data, position, count, points, complex_data, path)
    else:
        values, position = _read_ascii(data, position, count, points, complex_data, path)

    # keep a repeated name, but refuse to look it up
    lowered = [name.lower() for name, _ in variables]
    repeated = frozenset(name for name in lowered if lowered.count(name) > 1)

    # make a complex frequency scale real
    vectors = {}
    types = {}
    for (name, kind), column in zip(variables, values.T):
        if kind == "frequency" and np.iscomplexobj(column) and not np.any(column.imag):
            column = column.real
        vectors[name] = np.ascontiguousarray(column)
        types[name] = kind
    plot = Plot(header.get("title", ""), header["plotname"], flags, types, vectors, repeated)
    return plot, position


def _read_variables(data, position, header, path):
    count = _integer(header, "no. variables", path)
    variables = []
    for index in range(count):
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: variable list is cut short")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1

        # split on tabs, because ngspice names some noise entries with spaces
        fields = line.split("\t") if "\t" in line else line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: variable line {index} does not parse: {line!r}")
        variables.append((fields[1], fields[2].split()[0]))

    if variables and variables[0][0].lower() in [name.lower() for name, _ in variables[1:]]:
        raise RawFileError(f"{path}: the scale {variables[0][0]!r} repeats")
    return variables, position


def _read_binary(data, position, count, points, complex_data, path):
    width = 2 * count if complex_data else count
    size = 8 * width * points
    if position + size > len(data):
        raise RawFileError(f"{path}: binary data holds {len(data) - position} bytes, "
                           f"header needs {size}")
    values = np.frombuffer(data, dtype="<f8", count=width * points, offset=position)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: binary data is not finite")
    values = values.reshape(points, width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, position + size


def _read_ascii(data, position, count, points, complex_data, path):
    # take one line per value, the first of a point carrying its index
    values = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for column in range(count):
            while True:
                if position >= len(data):
                    raise RawFileError(f"{path}: ascii data stops at point {point} of {points}")
                end = data.find(b"\n", position)
                if end < 0:
                    end = len(data)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if fields:
                    break
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: point {point} does not parse: {fields}")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawFileError(f"{path}: value line does not parse: {fields}")
            values[point, column] = _number(fields[0], complex_data, path)
    return values, min(position, len(data))


def _number(text, complex_data, path):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: value {text!r} does not parse") from None


def _integer(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header has no {key!r}")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: {key} {header[key]!r} is not a whole number") from None
