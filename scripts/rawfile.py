"""Reader for ngspice raw files (the output of `write`), binary or ASCII, real transient data."""

import re

import numpy as np


class RawFileError(Exception):
    pass


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option")


def read(path):
    """Return {name: array} for the one transient plot in path, names in lower case."""
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content:
        raise RawFileError(f"{path}: empty file")

    header, data_kind, body = _split_header(path, content)
    names, points = _parse_header(path, header)

    if data_kind == "binary":
        values = _binary_values(path, body, len(names), points)
    else:
        values = _ascii_values(path, body, len(names), points)

    time = values[:, 0]
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: the time vector holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time runs backwards, so the file is garbled or holds several runs")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def vector(data, name):
    """Look a vector up by its own name, or as ngspice wraps it on writing, v(name) or i(name)."""
    name = name.lower()
    found = [key for key in (name, f"v({name})", f"i({name})") if key in data]
    if not found:
        raise KeyError(name)
    if len(found) > 1:
        raise RawFileError(f"vector {name} is ambiguous: the file holds {' and '.join(found)}")
    return data[found[0]]


def _split_header(path, content):
    # The header is ASCII even in a binary file, so search the bytes for the line that ends it.
    match = re.search(rb"^(Binary|Values):[ \t]*\r?\n", content, re.MULTILINE)
    if match is None:
        raise RawFileError(f"{path}: no 'Binary:' or 'Values:' line, so this is not a complete ngspice raw file")
    try:
        header = content[:match.start()].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: the header holds non-ASCII bytes") from None
    return header, match.group(1).decode().lower(), content[match.end():]


def _parse_header(path, header):
    lines = header.splitlines()
    fields = {}
    names = []
    line_number = 0

    # keyed lines up to the variable list
    while line_number < len(lines):
        line = lines[line_number]
        line_number += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        if key == "variables":
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        if key in ("command", "option"):
            continue
        if key in fields:
            raise RawFileError(f"{path}: '{key}' appears twice, so the file holds more than one plot")
        fields[key] = value.strip()
    else:
        raise RawFileError(f"{path}: no 'Variables:' line")

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{path}: the header has no '{key}' line")
    if not fields["plotname"].lower().startswith("transient"):
        raise RawFileError(f"{path}: plot '{fields['plotname']}' is not a transient analysis")
    flags = fields["flags"].lower().split()
    if flags != ["real"]:
        raise RawFileError(f"{path}: flags '{fields['flags']}' are not supported (only 'real')")
    count = _count(path, fields, "no. variables")
    points = _count(path, fields, "no. points")
    if count < 2 or points < 1:
        raise RawFileError(f"{path}: {count} variables and {points} points is no usable transient")

    # variable list
    variable_lines = [line for line in lines[line_number:] if line.strip()]
    if len(variable_lines) != count:
        raise RawFileError(f"{path}: {len(variable_lines)} variable lines where the header says {count}")
    for index, line in enumerate(variable_lines):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {line!r}")
        names.append(parts[1].lower())
    if names[0] != "time":
        raise RawFileError(f"{path}: the first variable is {names[0]!r}, not time")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise RawFileError(f"{path}: vectors named twice: {', '.join(duplicates)}")
    return names, points


def _count(path, fields, key):
    try:
        return int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is {fields[key]!r}, not a whole number") from None


def _binary_values(path, body, count, points):
    expected = count * points * 8
    if len(body) < expected:
        raise RawFileError(f"{path}: truncated, {len(body)} bytes of data where {expected} are expected")
    if len(body) > expected:
        raise RawFileError(f"{path}: {len(body) - expected} bytes after the data, "
                           "so the file is garbled or holds more than one plot")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def _ascii_values(path, body, count, points):
    try:
        tokens = body.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: the values hold non-ASCII bytes") from None
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: truncated, {len(tokens)} fields where {expected} are expected")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: {len(tokens) - expected} fields after the data, "
                           "so the file is garbled or holds more than one plot")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    indices = table[:, 0]
    if list(indices) != [str(point) for point in range(points)]:
        raise RawFileError(f"{path}: the point numbers are out of sequence")
    try:
        return table[:, 1:].astype(float)
    except ValueError:
        raise RawFileError(f"{path}: a value is not a real number") from None
