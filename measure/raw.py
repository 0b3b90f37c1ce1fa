# ngspice raw file reader

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read, or a vector that is not in it."""


def read_raw(path):
    # Read the whole file
    path = Path(path)
    try:
        blob = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    if not blob.strip():
        raise RawError(f"{path}: empty raw file")

    # Split the header from the data
    header, data_format, data_start = _split_header(path, blob)
    names, points = _parse_header(path, header)

    # Decode the data table
    if data_format == "binary":
        table = _binary_table(path, blob[data_start:], points, len(names))
    else:
        text = blob[data_start:].decode("ascii", errors="replace")
        table = _ascii_table(path, text, points, len(names))

    data = {name: table[:, column].copy() for column, name in enumerate(names)}

    # Check time on transient plots
    if names[0].lower() == "time":
        _check_time(path, data[names[0]])
    return data


def vector(data, name):
    if name in data:
        return data[name]
    wanted = name.lower()
    for key, values in data.items():
        if key.lower() == wanted:
            return values
    available = ", ".join(data) or "none"
    raise RawError(f"vector '{name}' is not in the raw file (it has: {available})")


def _split_header(path, blob):
    lines = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: incomplete header, no 'Binary:' or 'Values:' line")
        try:
            line = blob[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: garbled header, non-text bytes at offset {position}") from None
        position = end + 1
        key = line.strip().lower()
        if key == "binary:":
            return lines, "binary", position
        if key == "values:":
            return lines, "ascii", position
        lines.append(line)


def _parse_header(path, lines):
    # Collect header fields and variable lines
    fields = {}
    variables = []
    in_variables = False
    for line in lines:
        if in_variables and line[:1] in (" ", "\t"):
            variables.append(line.split())
            continue
        in_variables = False
        if ":" not in line:
            if line.strip():
                raise RawError(f"{path}: garbled header line '{line[:60]}'")
            continue
        key, value = line.split(":", 1)
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
            if value.strip():
                variables.append(value.split())
        else:
            fields[key] = value.strip()

    # Read the counts
    for key in ("no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: incomplete header, no '{key.capitalize()}' line")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise RawError(f"{path}: garbled header, bad variable or point count") from None
    if count < 1 or points < 1:
        raise RawError(f"{path}: header reports {count} variables and {points} points")

    # Refuse complex plots
    flags = fields.get("flags", "real").lower().split()
    if "complex" in flags:
        raise RawError(f"{path}: complex data is not supported, only real (transient) plots")

    # Name the variables
    if len(variables) != count:
        raise RawError(f"{path}: header lists {len(variables)} variables, expected {count}")
    names = []
    for index, entry in enumerate(variables):
        if len(entry) < 2 or entry[0] != str(index):
            raise RawError(f"{path}: garbled variable line '{' '.join(entry)}'")
        names.append(entry[1])
    return names, points


def _binary_table(path, payload, points, count):
    needed = points * count * 8
    if len(payload) < needed:
        raise RawError(
            f"{path}: truncated, {len(payload)} data bytes for {points} points "
            f"of {count} variables ({needed} bytes expected)"
        )
    return np.frombuffer(payload[:needed], dtype="<f8").reshape(points, count)


def _ascii_table(path, text, points, count):
    # Gather tokens up to the next plot
    tokens = []
    for line in text.splitlines():
        if line[:1] not in (" ", "\t", "") or ":" in line:
            break
        tokens.extend(line.split())

    # Each point is its index followed by one value per variable
    step = count + 1
    complete = len(tokens) // step
    if complete < points:
        raise RawError(
            f"{path}: truncated, {complete} complete points of {points} in the ascii data"
        )
    rows = []
    for point in range(points):
        row = tokens[point * step:(point + 1) * step]
        if row[0] != str(point):
            raise RawError(f"{path}: ascii data out of step at point {point}")
        try:
            rows.append([float(token) for token in row[1:]])
        except ValueError:
            raise RawError(f"{path}: unparsed value at ascii point {point}") from None
    return np.array(rows, dtype=float)


def _check_time(path, time):
    if not np.all(np.isfinite(time)):
        raise RawError(f"{path}: time vector holds non-finite values")
    steps = np.diff(time)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0)) + 1
        raise RawError(f"{path}: time does not increase at point {where} (t = {time[where]:g} s)")


MACRO = "ibastil"
LEAVES = ("bias_gen", "decap", "emi_core", "stage1_load", "stage2")


def schematic_leaves(output):
    """The macro and its drawn leaves that a signoff sim took as schematics, from its closing note."""
    note = re.search(r"^Not a sign-off\. (?:Configured netlists|Schematic of ([^;]*));", output, re.MULTILINE)
    if not note:
        raise RawError("signoff printed no note of the simulated netlists")
    named = re.split(r"[,\s]+", note.group(1) or "")
    return [cell for cell in (MACRO, *LEAVES) if cell in named]
