"""Electrical characteristics table of the datasheet, from the rows and a signoff run's values.csv."""

import csv
import math
import re
import tomllib

from .measure import MeasureError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
RANGE_NAME = {"0": "200 uA", "1": "800 uA"}

# The rangestep bench starts in the range that high_range names and flips to the other one, so these rows'
# Range cell names the range before the change.
RANGE_BEFORE_CHANGE = ("range_recovery",)

# Rows that run on the nominal circuit beside a row of the same bench that is judged with mismatch
# (doc/datasheet.rst says why mismatch moves the code-0 current further).
NOMINAL_BESIDE_MISMATCH = ("zero_code",)


def read_rows(paths):
    """Every [[spec]] row of the given TOML files, in file order, by name."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise MeasureError(f"{path}: a row without name or figure")
            rows[row["name"]] = row
    if not rows:
        raise MeasureError("no rows in " + ", ".join(paths))
    return rows


def read_values(path):
    """(row, corner, range or None, value, unit) of every line of a values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise MeasureError(f"{path}: no header row,where,value,unit")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 4:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields")
        row, where, text, unit = fields[:4]
        corner = where.split()[0] if where.split() else ""
        if corner not in CORNERS:
            raise MeasureError(f"{path}:{number}: unknown corner in {where!r}")
        found = re.search(r"high_range=([01])\b", where)
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite")
        values.append((row, corner, found.group(1) if found else None, value, unit))
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def nearest_limit(row, values):
    """The value nearest the row's limit (the largest where there is none)."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return max(values, key=lambda value: max(low - value, value - high))
    if low is not None:
        return min(values)
    return max(values)


def source(row):
    if row["figure"].startswith("model."):
        return "model against transistors"
    text = "transistors"
    if row.get("samples"):
        text += f", {row['samples']} mismatch samples"
    elif row["name"] in NOMINAL_BESIDE_MISMATCH:
        text += ", nominal, no mismatch"
    return text


def range_text(name, tag):
    text = RANGE_NAME.get(tag, "-")
    return f"from {text}" if name in RANGE_BEFORE_CHANGE and tag in RANGE_NAME else text


def summary(rows, values):
    """Lines of the table: (row, range, limit, min, typ, max, unit, corners, source), in row order.

    Typical is the figure at tt (over codes and samples there, the one nearest the limit)."""
    lines = []
    for name, row in rows.items():
        mine = [entry for entry in values if entry[0] == name]
        if not mine:
            raise MeasureError(f"row {name} has no value in the run")
        for tag in sorted({entry[2] for entry in mine}, key=lambda tag: (tag is None, tag)):
            part = [entry for entry in mine if entry[2] == tag]
            numbers = [entry[3] for entry in part]
            typical = [entry[3] for entry in part if entry[1] == "tt"]
            corners = [corner for corner in CORNERS if any(entry[1] == corner for entry in part)]
            lines.append((name, range_text(name, tag), limit_text(row), min(numbers),
                          nearest_limit(row, typical) if typical else None, max(numbers),
                          row.get("unit", part[0][4]), len(corners), source(row)))
    return lines


MODEL_ROWS = (("model_agreement_code1", 1), ("model_agreement_code16", 16), ("model_agreement", 32),
              ("model_agreement_code48", 48), ("model_agreement_code63", 63))


def model_errors(values):
    """Lines (corner, range, error at codes 1, 16, 32, 48, 63 in %) of the model against the transistors."""
    lines = []
    for corner in CORNERS:
        for tag in ("0", "1"):
            errors = []
            for name, _ in MODEL_ROWS:
                found = [entry[3] for entry in values if entry[0] == name and entry[1] == corner and entry[2] == tag]
                if len(found) != 1:
                    raise MeasureError(f"row {name} has {len(found)} values at {corner}, range {tag}")
                errors.append(found[0])
            lines.append((corner, RANGE_NAME[tag], *errors))
    return lines


def model_rst_table(lines):
    head = ("Corner", "Range") + tuple(f"Code {code} (%)" for _, code in MODEL_ROWS)
    return simple_table(head, [(corner, part, *(f"{error:+.1f}" for error in errors))
                               for corner, part, *errors in lines])


def number(value):
    return "" if value is None else f"{value:.4g}"


def rst_table(lines):
    head = ("Row", "Range", "Limit", "Min", "Typ", "Max", "Unit", "Corners", "Source")
    body = [(name, part, limit, number(low), number(typical), number(high), unit, str(count), where)
            for name, part, limit, low, typical, high, unit, count, where in lines]
    return simple_table(head, body)


def simple_table(head, body):
    """An RST simple table of the head and body cells, columns as wide as their widest cell."""
    widths = [max(len(cell) for cell in column) for column in zip(head, *body)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    text.append(rule)
    return "\n".join(text) + "\n"
