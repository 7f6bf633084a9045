#!/usr/bin/env python3
"""Writes the model_*.dat AC files for tests/test_model.py into this folder."""

from pathlib import Path

from make_cases import wrdata_text

HERE = Path(__file__).resolve().parent

FREQUENCY = [10.0, 100.0, 1e3, 1e4]
VECTORS = [
    [1 + 2j, -0.5 + 0.25j, 3e-3 - 4e-3j, -7.5e-6],
    [-1.0, 2.5 - 3j, 1e-9 + 2e-9j, -0.125j],
    [0.75 - 0.5j, -2e-3, 4.5e3 + 1j, 6e-12 - 8e-12j],
]


def ac_text(frequency, vectors):
    # wrdata writes each complex vector as its own frequency, real and imaginary columns
    columns = []
    for values in vectors:
        columns += [frequency, [value.real for value in values], [value.imag for value in values]]
    return wrdata_text(columns)


def rewrite_row(text, row, edit):
    lines = text.splitlines(keepends=True)
    fields = lines[row].split()
    edit(fields)
    lines[row] = "".join(f" {field} " for field in fields) + "\n"
    return "".join(lines)


def replace_field(text, row, column, field):
    return rewrite_row(text, row, lambda fields: fields.__setitem__(column, field))


def main():
    good = ac_text(FREQUENCY, VECTORS)
    lines = good.splitlines(keepends=True)

    cases = {}
    cases["model_ac_good.dat"] = good

    # Broken files
    cases["model_ac_empty.dat"] = ""
    cases["model_ac_truncated.dat"] = good[:-10]
    cases["model_ac_ragged.dat"] = rewrite_row(good, 2, lambda fields: fields.pop())
    cases["model_ac_garbled.dat"] = replace_field(good, 1, 4, "2.5V")
    cases["model_ac_nan.dat"] = replace_field(good, 2, 7, "nan")
    cases["model_ac_inf.dat"] = replace_field(good, 3, 1, "-inf")

    # Frequency columns that disagree or do not rise
    cases["model_ac_frequency_differs.dat"] = replace_field(good, 2, 6, "1.00100000e+03")
    cases["model_ac_falling.dat"] = "".join(reversed(lines))
    cases["model_ac_repeated.dat"] = ac_text([10.0, 100.0, 100.0, 1e4], VECTORS)

    for name, text in cases.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
