"""Reader for ngspice raw files, binary or ASCII."""

import os

import numpy as np


class WaveformError(Exception):
    """A raw file or a vector in it cannot be used."""


def _header_lines(data, path):
    # the header is ASCII up to the "Binary:" or "Values:" line
    lines = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends before the data")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError as error:
            raise WaveformError(f"{path}: header is not text ({error})") from None
        position = end + 1
        lines.append(line)
        if line.strip() in ("Binary:", "Values:"):
            return lines, position


def _parse_header(lines, path):
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = fields.get("no. variables")
            if count is None:
                raise WaveformError(f"{path}: variable list comes before its count")
            for offset in range(count):
                if index + 1 + offset >= len(lines):
                    raise WaveformError(f"{path}: variable list is cut short")
                parts = lines[index + 1 + offset].split()
                if len(parts) < 3 or parts[0] != str(offset):
                    raise WaveformError(f"{path}: bad variable line {lines[index + 1 + offset]!r}")
                names.append(parts[1])
            index += count + 1
            continue
        if key in ("no. variables", "no. points"):
            try:
                fields[key] = int(value.strip())
            except ValueError:
                raise WaveformError(f"{path}: bad {key} {value.strip()!r}") from None
        elif key == "flags":
            fields["flags"] = value.strip().lower()
        index += 1

    for key in ("no. variables", "no. points"):
        if key not in fields:
            raise WaveformError(f"{path}: header has no {key}")
    if len(names) != fields["no. variables"]:
        raise WaveformError(f"{path}: header lists {len(names)} of {fields['no. variables']} variables")
    if fields["no. points"] < 1:
        raise WaveformError(f"{path}: no points")
    return names, fields["no. points"], "complex" in fields.get("flags", "")


def _binary_values(data, start, count, points, is_complex, path):
    width = 2 if is_complex else 1
    expected = points * count * width * 8
    body = data[start:]
    if len(body) < expected:
        raise WaveformError(f"{path}: truncated, {len(body)} of {expected} data bytes")
    values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count * width)
    if is_complex:
        return values[:, 0::2] + 1j * values[:, 1::2]
    return values.copy()


def _ascii_values(data, start, count, points, is_complex, path):
    tokens = data[start:].decode("ascii", errors="replace").split()
    per_point = count + 1
    if len(tokens) < points * per_point:
        raise WaveformError(f"{path}: truncated, {len(tokens) // per_point} of {points} points")
    dtype = complex if is_complex else float
    values = np.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise WaveformError(f"{path}: point {point} is numbered {row[0]!r}")
        for column, token in enumerate(row[1:]):
            try:
                if is_complex:
                    real, _, imaginary = token.partition(",")
                    values[point, column] = complex(float(real), float(imaginary or 0.0))
                else:
                    values[point, column] = float(token)
            except ValueError:
                raise WaveformError(f"{path}: bad value {token!r} at point {point}") from None
    return values


def read_raw(path):
    """Read an ngspice raw file into a dict of vector name (lower case) to numpy array."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise WaveformError(f"{path}: empty file")

    lines, start = _header_lines(data, path)
    names, points, is_complex = _parse_header(lines, path)
    if lines[-1].strip() == "Binary:":
        values = _binary_values(data, start, len(names), points, is_complex, path)
    else:
        values = _ascii_values(data, start, len(names), points, is_complex, path)

    vectors = {}
    for column, name in enumerate(names):
        vectors[name.lower()] = values[:, column]
    return vectors


def vector(vectors, name):
    """One vector by name, with a clear error when the file does not hold it."""
    key = name.lower()
    if key in vectors:
        return vectors[key]
    # ngspice writes v(a) as v(a), but a plain node name as a too
    for alias in (f"v({key})", key[2:-1] if key.startswith("v(") and key.endswith(")") else None):
        if alias and alias in vectors:
            return vectors[alias]
    raise WaveformError(f"no vector {name!r}; the file holds {', '.join(sorted(vectors))}")
