#!/usr/bin/env python3
"""Trim bench: the output at every code, the search for 1.800 V, and the trimmed output over temperature, input and load."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model.spice import ModelError, Setup, read_columns  # noqa: E402
from trim_search import CODES, SearchError, largest_step_pct, search, write_table  # noqa: E402

# the top level's ports in order, as this bench wires them
LDO_PORTS = ("vin", "vout", "0", "en", "pgood", "trim0", "trim1", "trim2", "trim3", "trim4")
BITS = 5

TARGET_V = 1.800
TRIM_TEMP = 27
TRIM_VIN = 3.3
TRIM_LOAD = 5e-3
HELD_TEMPS = (27, -40, 105)

LOGIC_HIGH = 1.8
PIN_EDGE = 10e-9
POINT_EDGE = 5e-6
RAMP = 10e-6

# each code or point is held for HOLD and read over its last READ
# A code settles to about 10 uV in 20 us, a tiny part of its 5 mV step. A step of the input takes
# longer, so the held points have slow edges and longer holds.
SETTLE = 80e-6
HOLD = 20e-6
HELD_HOLD = 30e-6
READ = 2e-6

VOUT_LOW, VOUT_HIGH = 1.71, 1.89
UNIT_MIN_UA = 0.5

# The end codes are meant to lie outside the trimmed band, and at a high part the top code passes
# 1.89 V, so in the table only code 0 is held to the working band and the others to a wide one.
TABLE_LOW, TABLE_HIGH = 1.6, 2.0

# Both runs start from the same mismatch draw, so the held run must give the table's output again.
REPEAT_MAX_V = 0.5e-3

# held points, input and load, from a power-up at the table's own point
POINTS = ((3.3, 5e-3), (3.6, 5e-3), (3.15, 5e-3), (3.15, 0.0), (3.6, 0.0))
REPEAT_POINT = 0


def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def pwl(points):
    """A PWL source's value list from (time, value) pairs."""
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def steps(levels, hold, edge):
    """A waveform that holds each level for `hold` from SETTLE on, moving in `edge` at each change."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        time = SETTLE + index * hold
        points += [(time, levels[index - 1]), (time + edge, levels[index])]
    return points


def netlist(vin, load, codes, hold, edge):
    """The regulator on its bench load. Both runs use this text with other source values only, so
    that ngspice draws the same mismatch for every device."""
    vin_points = [(0.0, 0.0), (RAMP, vin[0])] + steps(vin, hold, edge)[1:]
    pins = []
    for bit in range(BITS):
        levels = [LOGIC_HIGH * bits(code)[bit] for code in codes]
        pins.append(f"Vtrim{bit} trim{bit}_drive 0 PWL({pwl(steps(levels, hold, PIN_EDGE))})\n"
                    f"Rtrim{bit} trim{bit}_drive trim{bit} 1k")
    return f""".include {ROOT / 'blocks' / 'wakrel_ldo.spice'}
.include {ROOT / 'benches' / 'load.spice'}
Vsource source 0 PWL({pwl(vin_points)})
Rsource source source_l 1
Lsource source_l vin 1n
Ven en 0 {LOGIC_HIGH}
Xpgood_load pgood 0 wakrel_bench_pgood_load
{chr(10).join(pins)}
Xldo {' '.join(LDO_PORTS)} wakrel_ldo
Xprobe xldo.nbias xldo.ncas 0 wakrel_bench_unit_probe
Xload vout 0 wakrel_bench_load iload=0
Istep xload.ref_supply xload.ref_top PWL({pwl(steps(load, hold, edge))})"""


def transient(end, temperatures, name):
    runs = []
    for temperature in temperatures:
        runs.append(f"""option temp={temperature}
tran 100n {end:.9g} 0 100n
wrdata {name}_{temperature}.dat v(vout) i(v.xprobe.vprobe)
destroy""")
    return f""".control
save v(vout) i(v.xprobe.vprobe)
{chr(10).join(runs)}
.endc"""


def windows(setup, name, count, hold):
    """Each held window's last READ of vout and the unit current: (mean, lowest, highest, lowest unit uA)."""
    data = read_columns(setup.folder / f"{name}.dat", 4)
    time, vout, unit = data[:, 0], data[:, 1], -1e6 * data[:, 3]
    found = []
    for index in range(count):
        end = SETTLE + (index + 1) * hold
        inside = (time >= end - READ) & (time <= end)
        if inside.sum() < 4:
            raise ModelError(f"{name}: too few samples in window {index}")
        found.append((float(np.mean(vout[inside])), float(vout[inside].min()), float(vout[inside].max()),
                      float(unit[inside].min())))
    return found


def table_run(setup):
    codes = list(range(CODES))
    body = netlist([TRIM_VIN] * CODES, [TRIM_LOAD] * CODES, codes, HOLD, POINT_EDGE) + "\n" + \
        transient(SETTLE + CODES * HOLD, [TRIM_TEMP], "trim_table")
    setup.run("trim_table", setup.deck("Wakrel output at every trim code", body))
    return windows(setup, f"trim_table_{TRIM_TEMP}", CODES, HOLD)


def held_run(setup, code):
    vin = [point[0] for point in POINTS]
    load = [point[1] for point in POINTS]
    body = netlist(vin, load, [code] * len(POINTS), HELD_HOLD, POINT_EDGE) + "\n" + \
        transient(SETTLE + len(POINTS) * HELD_HOLD, HELD_TEMPS, "trim_held")
    setup.run("trim_held", setup.deck(f"Wakrel trimmed output at code {code}", body))
    return {temperature: windows(setup, f"trim_held_{temperature}", len(POINTS), HELD_HOLD)
            for temperature in HELD_TEMPS}


def main():
    setup = Setup.from_environment()
    figures = {}

    # every code at 27 C, 3.3 V and 5 mA
    rows = table_run(setup)
    table = {code: row[0] for code, row in enumerate(rows)}
    write_table(setup.folder / "trim_table.csv", table)
    unit = min(row[3] for row in rows)
    if unit < UNIT_MIN_UA:
        print(f"dead: stabilizer unit current {unit:.3f} uA in the code table")
        return
    if not VOUT_LOW <= rows[0][1] <= rows[0][2] <= VOUT_HIGH:
        print(f"dead: vout {rows[0][1]:.4f} to {rows[0][2]:.4f} V at code 0, outside {VOUT_LOW} to {VOUT_HIGH} V")
        return
    outside = [code for code, row in enumerate(rows) if not TABLE_LOW <= row[1] <= row[2] <= TABLE_HIGH]
    if outside:
        print(f"dead: vout outside {TABLE_LOW} to {TABLE_HIGH} V at code {outside[0]}")
        return
    figures["vout_untrimmed_v"] = table[0]
    figures["range_low_v"] = min(table.values())
    figures["range_high_v"] = max(table.values())
    figures["step_max_pct"] = largest_step_pct(table)
    figures["table_settle_uv"] = 1e6 * max(row[2] - row[1] for row in rows)

    # the code nearest the target, held over temperature, input and load
    choice = search(table, TARGET_V)
    figures["code"] = choice.code
    figures["vout_trim_v"] = choice.vout_v
    held = held_run(setup, choice.code)
    values = [row for rows_at in held.values() for row in rows_at]
    repeat = held[TRIM_TEMP][REPEAT_POINT][0] - choice.vout_v
    if abs(repeat) > REPEAT_MAX_V:
        raise ModelError(f"the held run gives {held[TRIM_TEMP][REPEAT_POINT][0]:.5f} V at code {choice.code}, "
                         f"{1e3 * repeat:.2f} mV from the table, so the two runs do not share their mismatch")
    unit = min(row[3] for row in values)
    low, high = min(row[1] for row in values), max(row[2] for row in values)
    if unit < UNIT_MIN_UA:
        print(f"dead: stabilizer unit current {unit:.3f} uA with code {choice.code} held")
    elif not VOUT_LOW <= low <= high <= VOUT_HIGH:
        print(f"dead: vout {low:.4f} to {high:.4f} V with code {choice.code} held, outside {VOUT_LOW} to {VOUT_HIGH} V")
    else:
        figures["vout_min_v"] = low
        figures["vout_max_v"] = high
        figures["repeat_uv"] = 1e6 * abs(repeat)
        for temperature, rows_at in held.items():
            figures[f"vout_{'m' if temperature < 0 else ''}{abs(temperature)}c_v"] = rows_at[REPEAT_POINT][0]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SearchError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
