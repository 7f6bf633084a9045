#!/usr/bin/env python3
"""Writes the trim_*.csv code tables for tests/test_trim_search.py into this folder."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# the divider's design: fb held at 0.613 V, tap k at 1/3 + (k - 6) 0.0009 of vout, code c on tap (c + 6) mod 32
FEEDBACK_V = 0.613
STEP = 0.0009


def output(code, feedback=FEEDBACK_V):
    tap = (code + 6) % 32
    return feedback / (1 / 3 + (tap - 6) * STEP)


def write(name, rows):
    with open(HERE / name, "w", encoding="ascii") as handle:
        handle.write("code,vout_v\n")
        for code, value in rows:
            handle.write(f"{code},{value}\n")


def main():
    good = [(code, f"{output(code):.7f}") for code in range(32)]
    write("trim_good.csv", good)
    write("trim_missing.csv", [row for row in good if row[0] != 17])
    write("trim_repeated.csv", good[:17] + [(16, good[16][1])] + good[18:])
    write("trim_garbled.csv", good[:9] + [(9, "1.8x3")] + good[10:])
    # a part 5% low: even the top code stays under 1.782 V
    write("trim_low_part.csv", [(code, f"{output(code, 0.613 * 0.95 * 1.8 / 1.839):.7f}") for code in range(32)])


if __name__ == "__main__":
    main()
