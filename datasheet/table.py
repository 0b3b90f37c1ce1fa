# Electrical characteristics table

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ("Row", "Description", "Min limit", "Max limit", "Unit", "Min", "Typ (tt)", "Max", "Corners", "Source")
WIDTHS = (12, 30, 6, 6, 7, 6, 6, 6, 10, 11)

# Reported rows of the sign-off configuration that the integrator needs beside the locked ones
LEAVES = ("bias_gen", "decap", "emi_core", "stage1_load", "stage2")
PROJECT_ROWS = ("input_cap_100mhz", "input_cap_800mhz", "gain2_phase_margin", "gain2_cf_phase_margin",
                "supply_pin_offset", "psrr_1khz", "psrr_100khz", "en_low_supply", "en_low_out_leakage", "enable_time")


class TableError(Exception):
    pass


@dataclass
class Value:
    corner: str
    where: str
    value: float
    unit: str


def read_values(path):
    # Read every figure of the run, keyed by row
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no values file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TableError(f"{path}: garbled, not a text file") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "nothing"
        raise TableError(f"{path}: garbled header '{found}', expected '{','.join(HEADER)}'")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, expected {len(HEADER)}")
        row, where, text_value, unit, _ = fields
        corner = where.replace(",", " ").split()[0] if where.strip() else ""
        if corner not in CORNERS:
            raise TableError(f"{path}: line {number} names no corner of {', '.join(CORNERS)} ('{where}')")
        try:
            value = float(text_value)
        except ValueError:
            raise TableError(f"{path}: line {number} has value '{text_value}', not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number} has value '{text_value}', not a finite number")
        values.setdefault(row, []).append(Value(corner, where, value, unit))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def spec_rows(path, kind):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text()).get("spec", [])
    except FileNotFoundError:
        raise TableError(f"{path}: no {kind} file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: garbled ({error})") from None


def read_limits(path):
    rows = spec_rows(path, "limits")
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    return rows


def project_rows(path):
    # Take the named rows from the configuration's own [[spec]] entries
    found = {row.get("name"): row for row in spec_rows(path, "configuration")}
    missing = [name for name in PROJECT_ROWS if name not in found]
    if missing:
        raise TableError(f"{path}: no [[spec]] row {', '.join(missing)}")
    return [found[name] for name in PROJECT_ROWS]


def read_pending(path, name):
    # Collect the pending keys that name a row of this configuration
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no pending list")
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return [key for key in keys if key.count(":") == 2 and fnmatch.fnmatch(name, key.split(":")[0])]


def is_pending(row, name, pending):
    key = f"{name}:spec:{row}"
    return any(fnmatch.fnmatch(key, pattern) for pattern in pending)


def netlist_source(runs, bench):
    # Tell the extracted macro and leaves from their schematics by signoff's header of each run's cells
    cells = sorted(Path(runs).glob(f"{bench}/*/cells.spice"))
    if not cells:
        raise TableError(f"{runs}: no run folder of bench {bench}, so its netlist is unknown")
    kinds = set()
    for path in cells:
        lines = path.read_text().splitlines()

        # Take the macro's product netlist, which holds every leaf drawn
        if any(re.match(r"\* ibastil, extracted\b", line) for line in lines):
            kinds.add("extracted macro")
            continue
        for leaf in LEAVES:
            headers = [line for line in lines if re.match(rf"\* {leaf}\b", line)]
            if len(headers) != 1:
                raise TableError(f"{path}: expected one '* {leaf}' header, found {len(headers)}")
            kinds.add("extracted layout" if "extracted by Magic" in headers[0] else "schematic")
    if len(kinds) != 1:
        raise TableError(f"{runs}/{bench}: runs of one bench mix schematics and extracted leaves")
    return kinds.pop()


def expected_corners(spec):
    return list(spec.get("corners", CORNERS))


def typical_value(spec, values):
    # Take the value at tt, the one nearest the limit where a sweep gives several
    at_typical = [value.value for value in values if value.corner == TYPICAL]
    if not at_typical:
        return None
    if "min" in spec and "max" not in spec:
        return min(at_typical)
    return max(at_typical)


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def limit(spec, key):
    return f"{spec[key]:g}" if key in spec else ""


def corner_text(spec, values):
    present = [corner for corner in CORNERS if any(value.corner == corner for value in values)]
    text = "all four" if len(present) == len(CORNERS) else ", ".join(present)
    if "samples" in spec:
        text += f", {spec['samples']} samples"
    for key, points in spec.get("at", {}).items():
        points = points if isinstance(points, list) else [points]
        text += f", {key} {' and '.join(f'{point:g}' for point in points)}"
    return text


def characteristic(spec, values, runs, name, pending):
    # Build one line of the table, or fail on a figure that is not there
    row = spec["name"]
    bench = spec["figure"].split(".")[0]
    unit = spec.get("unit", "")
    source = "model" if bench == "model" else None
    blank = {"min": "", "typ": "", "max": ""}

    if row not in values:
        if not is_pending(row, name, pending):
            raise TableError(f"row {row}: figure {spec['figure']} is absent from the values file")
        print(f"   {row}: not measured, pending")
        return {**blank, "spec": spec, "corners": "not measured, pending", "source": source or ""}

    found = values[row]
    missing = [corner for corner in expected_corners(spec) if all(value.corner != corner for value in found)]
    if missing:
        raise TableError(f"row {row}: figure {spec['figure']} is absent at {', '.join(missing)}")
    wrong = sorted({value.unit for value in found if value.unit != unit})
    if wrong:
        raise TableError(f"row {row}: values in '{', '.join(wrong)}', the limits in '{unit}'")

    numbers = [value.value for value in found]
    typical = typical_value(spec, found)
    single = len(numbers) == 1 and typical is not None
    line = {
        "spec": spec,
        "min": "" if single else number(min(numbers)),
        "typ": number(typical),
        "max": "" if single else number(max(numbers)),
        "corners": corner_text(spec, found),
        "source": source or netlist_source(runs, bench),
    }
    print(f"   {row}: {line['min'] or '-'} / {line['typ'] or '-'} / {line['max'] or '-'} {unit}, {line['source']}")
    return line


def escape(text):
    # Escape a lone punctuation mark too, which docutils takes for a transition
    if len(text) == 1 and not text.isalnum():
        return "\\" + text
    text = text.replace("\\", "\\\\")
    for character in "*`|":
        text = text.replace(character, "\\" + character)
    return re.sub(r"_(?=\s|$)", r"\\_", text)


def cell(text, first):
    marker = "   * -" if first else "     -"
    return f"{marker} {escape(text)}" if text else marker


def render(lines, values_path, design):
    out = [
        f".. Generated by datasheet/table.py from {values_path}.",
        "",
        f".. list-table:: Electrical characteristics of {escape(design)}, figures from {escape(str(values_path))}",
        "   :header-rows: 1",
        f"   :widths: {' '.join(str(width) for width in WIDTHS)}",
        "",
    ]
    rows = [list(COLUMNS)]
    for line in lines:
        spec = line["spec"]
        rows.append([spec["name"], spec.get("about", ""), limit(spec, "min"), limit(spec, "max"),
                     spec.get("unit", ""), line["min"], line["typ"], line["max"], line["corners"], line["source"]])
    for row in rows:
        out.extend(cell(text, index == 0) for index, text in enumerate(row))
    return "\n".join(out) + "\n"


def build(values_path, limits_path, pending_path, config_path, design, runs=None):
    # Check every row of the limits and the project's reported rows against the run, then render the table
    if not design.strip():
        raise TableError("no design is named: --design says which sources the run was made from")
    print(f"reading {values_path}")
    values = read_values(values_path)
    specs = read_limits(limits_path) + project_rows(config_path)
    name = Path(limits_path).name.split(".")[0]
    pending = read_pending(pending_path, name)
    runs = Path(runs) if runs else Path(values_path).parent
    lines = [characteristic(spec, values, runs, name, pending) for spec in specs]

    extra = sorted(set(values) - {spec["name"] for spec in specs})
    if extra:
        print(f"   left out, not rows of the table: {', '.join(extra)}")
    return render(lines, values_path, design)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the electrical characteristics table from a signoff run")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/ibastil.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/ibastil.toml",
                        help="sign-off configuration that holds the reported rows " + ", ".join(PROJECT_ROWS))
    parser.add_argument("--runs", help="the run folders of each bench (default: beside the values file)")
    parser.add_argument("--design", required=True,
                        help="the design that the run was made from, as the table's title names it")
    parser.add_argument("--out", default="doc/characteristics.rst")
    arguments = parser.parse_args(argv)

    try:
        text = build(arguments.values, arguments.limits, arguments.pending, arguments.config, arguments.design,
                     arguments.runs)
    except TableError as error:
        print(f"characteristics table failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
