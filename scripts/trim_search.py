"""Trim code search over a table of the output at each of the 32 codes."""

import csv
import math
from collections import namedtuple

import numpy as np

CODES = 32

Choice = namedtuple("Choice", "code vout_v error_v step_v")


class SearchError(Exception):
    pass


def check(table):
    """Every code from 0 to 31 once, each with a finite output."""
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise SearchError(f"code {missing[0]} is missing from the table" if len(missing) == 1
                          else f"codes {', '.join(map(str, missing))} are missing from the table")
    extra = sorted(code for code in table if code not in range(CODES))
    if extra:
        raise SearchError(f"code {extra[0]} is not a trim code")
    for code, value in table.items():
        if not math.isfinite(value):
            raise SearchError(f"code {code} has no finite output")


def gaps(table):
    """The outputs in rising order and the differences between neighbours."""
    values = sorted(table.values())
    return values, [upper - lower for lower, upper in zip(values, values[1:])]


def search(table, target):
    """The code whose output lies nearest the target, no more than half a step from it.

    The step is the gap between the two outputs on either side of the target, or the end gap for a
    target beyond the table's range.
    """
    check(table)
    values, differences = gaps(table)
    if max(differences) <= 0:
        raise SearchError("the table's outputs do not change from code to code")
    above = int(np.searchsorted(values, target))
    index = min(max(above, 1), len(values) - 1)
    step = differences[index - 1]
    code = min(table, key=lambda candidate: (abs(table[candidate] - target), candidate))
    error = table[code] - target
    if abs(error) > step / 2:
        raise SearchError(f"no code reaches {target:.4f} V: the nearest, code {code}, gives {table[code]:.4f} V, "
                          f"{1e3 * abs(error):.2f} mV away with a step of {1e3 * step:.2f} mV")
    return Choice(code, table[code], error, step)


def largest_step_pct(table):
    """The largest difference between neighbouring outputs, in percent of the lower of the two."""
    check(table)
    values, differences = gaps(table)
    return max(100 * difference / lower for lower, difference in zip(values, differences))


def read_table(path):
    """A table written as rows of code and output in volts, with a header line."""
    try:
        with open(path, newline="", encoding="ascii") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise SearchError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise SearchError(f"{path}: cannot read: {error}")
    if not rows or [word.strip() for word in rows[0]] != ["code", "vout_v"]:
        raise SearchError(f"{path}: the first line is not 'code,vout_v'")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != 2:
            raise SearchError(f"{path}:{number}: {len(row)} fields, expected 2")
        try:
            code, value = int(row[0]), float(row[1])
        except ValueError:
            raise SearchError(f"{path}:{number}: not a code and a number")
        if code in table:
            raise SearchError(f"{path}:{number}: code {code} appears twice")
        table[code] = value
    return table


def write_table(path, table):
    with open(path, "w", newline="", encoding="ascii") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vout_v"])
        for code in sorted(table):
            writer.writerow([code, f"{table[code]:.7f}"])
