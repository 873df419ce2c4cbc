import os

import numpy as np

HEADER_KEYS = {"title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points", "dimensions", "offset"}


class RawFileError(ValueError):
    pass


class Plot:
    def __init__(self, title, name, complex_values, names, data):
        self.title = title
        self.name = name
        self.complex = complex_values
        self.names = names
        self._vectors = {n.lower(): data[:, i] for i, n in enumerate(names)}

    def __contains__(self, name):
        return name.lower() in self._vectors

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}") from None


def _line(blob, pos):
    end = blob.find(b"\n", pos)
    if end < 0:
        end = len(blob)
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: value {text!r} is not a number") from None


def _ascii_values(blob, pos, npoints, nvars, is_complex, where):
    data = np.zeros((npoints, nvars), complex if is_complex else float)
    tokens = []
    while len(tokens) < npoints * (nvars + 1) and pos < len(blob):
        line, pos = _line(blob, pos)
        if line.strip():
            tokens.extend(line.split())
    if len(tokens) < npoints * (nvars + 1):
        raise RawFileError(f"{where}: truncated, {npoints} points announced, "
                           f"values stop inside point {len(tokens) // (nvars + 1)}")
    for point in range(npoints):
        chunk = tokens[point * (nvars + 1):(point + 1) * (nvars + 1)]
        if chunk[0] != str(point):
            raise RawFileError(f"{where}: point index {chunk[0]!r} where {point} was expected")
        for var, text in enumerate(chunk[1:]):
            if is_complex:
                parts = text.split(",")
                if len(parts) != 2:
                    raise RawFileError(f"{where}: value {text!r} is not a complex pair")
                data[point, var] = complex(_number(parts[0], where), _number(parts[1], where))
            else:
                data[point, var] = _number(text, where)
    return data, pos


def _binary_values(blob, pos, npoints, nvars, is_complex, where):
    count = npoints * nvars * (2 if is_complex else 1)
    size = 8 * count
    if len(blob) - pos < size:
        raise RawFileError(f"{where}: binary data short, {size} bytes announced, "
                           f"{len(blob) - pos} present")
    flat = np.frombuffer(blob, "<f8", count, pos)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    data = flat.reshape(npoints, nvars).copy()
    if not np.all(np.isfinite(data)):
        raise RawFileError(f"{where}: binary data holds non-finite values")
    return data, pos + size


def _plot(blob, pos, path, number):
    where = f"{path}, plot {number}"
    fields = {}
    while True:
        if pos >= len(blob):
            raise RawFileError(f"{where}: header ends before its values")
        line, pos = _line(blob, pos)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{where}: bad header line {line[:60]!r}")
        if key in ("variables", "values", "binary"):
            section = key
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"{where}: bad header line {line[:60]!r}")
        fields[key] = value.strip()
    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise RawFileError(f"{where}: header has no {required!r} line")
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except ValueError:
        raise RawFileError(f"{where}: variable or point count is not an integer") from None
    if nvars < 1 or npoints < 0:
        raise RawFileError(f"{where}: {nvars} variables and {npoints} points")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{where}: flags {fields['flags']!r} are neither real nor complex")
    if section != "variables":
        raise RawFileError(f"{where}: values start before the variable list")

    names = []
    for index in range(nvars):
        if pos >= len(blob):
            raise RawFileError(f"{where}: variable list truncated")
        line, pos = _line(blob, pos)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{where}: bad variable line {line[:60]!r}")
        names.append(parts[1])

    line, pos = _line(blob, pos)
    mode = line.strip().lower()
    if mode == "values:":
        data, pos = _ascii_values(blob, pos, npoints, nvars, is_complex, where)
    elif mode == "binary:":
        data, pos = _binary_values(blob, pos, npoints, nvars, is_complex, where)
    else:
        raise RawFileError(f"{where}: {line[:60]!r} where Values: or Binary: was expected")
    return Plot(fields.get("title", ""), fields["plotname"], is_complex, names, data), pos


def read(path):
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    plots = []
    pos = 0
    while True:
        while pos < len(blob) and blob[pos:pos + 1].isspace():
            pos += 1
        if pos >= len(blob):
            break
        first, _ = _line(blob, pos)
        if plots and first.partition(":")[0].strip().lower() not in HEADER_KEYS:
            raise RawFileError(f"{path}: {len(blob) - pos} bytes of unexpected data "
                               f"after plot {len(plots)}")
        plot, pos = _plot(blob, pos, path, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def find(path, names):
    for plot in read(path):
        if all(name in plot for name in names):
            return plot
    raise RawFileError(f"{path}: no plot holds all of {', '.join(names)}")


def locate(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
