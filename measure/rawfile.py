"""Reader for ngspice raw files, binary or ASCII, with one or more plots."""

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, flags, variables, data):
        self.name = name
        self.flags = flags
        self.variables = variables
        self.data = data

    def _find(self, key):
        # The writer wraps a let vector of voltage or current type in v() or i(), so
        # "let supply_v = v(vcc)" is stored as v(supply_v). A bare key finds either form.
        lowered = key.lower()
        candidates = [lowered] if "(" in lowered else [lowered, f"v({lowered})", f"i({lowered})"]
        for candidate in candidates:
            for name in self.variables:
                if name.lower() == candidate:
                    return name
        return None

    def __getitem__(self, key):
        name = self._find(key)
        if name is None:
            raise RawError(f"vector {key} not in plot '{self.name}'")
        return self.data[name]

    def __contains__(self, key):
        return self._find(key) is not None

    def names(self, prefix=""):
        """Names starting with prefix, a let vector stored as v(name) or i(name) by its bare name."""
        prefix = prefix.lower()
        found = []
        for name in self.variables:
            lowered = name.lower()
            if lowered.startswith(prefix):
                found.append(name)
            elif lowered[:2] in ("v(", "i(") and lowered.endswith(")") and lowered[2:].startswith(prefix):
                found.append(name[2:-1])
        return found


def _read_header(blob, position):
    header = {}
    variables = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError) as error:
                raise RawError("variable count missing or unreadable before the variable list") from error
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError("variable list ends early")
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"bad variable line {fields}")
                variables.append(fields[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return header, variables, line.split(":")[0], position
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
        elif line.strip():
            raise RawError(f"unparsed header line '{line}'")


def _read_binary(blob, position, count, points, complex_data):
    width = 16 if complex_data else 8
    size = count * points * width
    if position + size > len(blob):
        raise RawError(f"binary data truncated: {len(blob) - position} of {size} bytes")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def _read_ascii(blob, position, count, points, complex_data):
    lines = blob[position:].decode("latin-1").split("\n")
    index = 0
    table = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            # The last piece has no line end, so a number in it may have been cut short.
            if index >= len(lines) - 1:
                raise RawError(f"ASCII data truncated at point {point}")
            fields = lines[index].split()
            index += 1
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"bad first line of point {point}: {lines[index - 1]!r}")
            elif len(fields) != 1:
                raise RawError(f"bad data line at point {point}: {lines[index - 1]!r}")
            text = fields[-1]
            try:
                if complex_data:
                    real, imag = text.split(",")
                    table[point, variable] = complex(float(real), float(imag))
                else:
                    table[point, variable] = float(text)
            except ValueError as error:
                raise RawError(f"unreadable value {text!r} at point {point}") from error
    consumed = len("\n".join(lines[:index]).encode("latin-1"))
    return table, position + consumed


def read(path):
    """Return every plot in the file; raise RawError on a missing, empty or cut file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    if not blob.strip():
        raise RawError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        header, variables, kind, position = _read_header(blob, position)
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError) as error:
            raise RawError(f"{path}: header lacks sizes") from error
        if count < 1 or points < 0:
            raise RawError(f"{path}: bad sizes, {count} variables and {points} points")
        if len(variables) != count:
            raise RawError(f"{path}: {len(variables)} names for {count} variables")
        complex_data = "complex" in header.get("flags", "")
        reader = _read_binary if kind == "Binary" else _read_ascii
        table, position = reader(blob, position, count, points, complex_data)
        data = {name: table[:, column] for column, name in enumerate(variables)}
        plots.append(Plot(header.get("plotname", ""), header.get("flags", ""), variables, data))
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def last_plot(path, required=()):
    """The last plot of the file that holds every vector in required.

    A batch run (ngspice -r) of .noise writes the spectrum and then the integrated
    noise, so the plot asked for is not always the last one in the file.
    """
    plots = read(path)
    for plot in reversed(plots):
        if all(name in plot for name in required):
            return plot
    missing = [name for name in required if name not in plots[-1]]
    raise RawError(f"{path}: vector {', '.join(missing)} missing")
