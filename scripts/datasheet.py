#!/usr/bin/env python3
"""Writes doc/datasheet.md from a sign-off run of both configurations and a make sweep run."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# where a figure comes from
SOURCES = {
    "T": "transistors: the extracted core with the amplifier and pass stage from their schematics",
    "C": "the extracted core alone",
    "M": "the model, built from named elements that block runs read off at the same corner",
    "L": "the drawn core (layout)",
}
CORE_BENCHES = {"stab_line", "stab_start", "bgr_tc", "bgr_start", "bgr_loop"}
MODE_BENCHES = {"enable", "standby", "trim", "pgood"}

# conditions that a row's own text leaves out
NOMINAL_ONLY = {"load_regulation"}


def fail(message):
    sys.exit(f"datasheet: {message}")


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        fail(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, _, where = record["where"].partition(" ")
            values.setdefault(record["row"], []).append((corner, where, float(record["value"])))
    return values


def read_logs(run, bench, log):
    """Every 'name = number' that a bench printed, by corner folder."""
    found = {}
    for folder in sorted((run / "spec" / bench).glob("*")):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = VALUE.match(line)
            if match:
                try:
                    found.setdefault(match.group(1), []).append((folder.name, "", float(match.group(2))))
                except ValueError:
                    pass
    return found


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.3f}"


def with_prefix(records):
    """Frequencies in the largest unit that keeps every figure at 1 or more."""
    smallest = min(abs(value) for _, _, value in records)
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if smallest >= scale:
            return [(corner, point, value / scale) for corner, point, value in records], unit
    return records, "Hz"


def summary(records):
    """min, typical (the tt values) and max over every corner and condition."""
    if not records:
        return None
    values = [value for _, _, value in records]
    typical = [value for corner, _, value in records if corner.split("_iload")[0].split("_sweep")[0] == "tt"]
    if typical and number(min(typical)) != number(max(typical)):
        typical_text = f"{number(min(typical))} to {number(max(typical))}"
    else:
        typical_text = number(typical[0]) if typical else ""
    return number(min(values)), typical_text, number(max(values))


def density_at(path, column, frequency):
    if not path.is_file():
        fail(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    best = min(rows, key=lambda fields: abs(float(fields[0]) - frequency))
    return 1e9 * float(best[column])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def conditions(row):
    text = row.get("about", "")
    if row["name"] in NOMINAL_ONLY:
        text += ", nominal devices"
    extra = []
    if row.get("samples"):
        extra.append(f"{row['samples']} mismatch samples" + (f", {row['statistic']}" if row.get("statistic") else ""))
    if row.get("corners") and len(row["corners"]) < 3:
        extra.append(", ".join(row["corners"]) + " only")
    return text + (f" ({'; '.join(extra)})" if extra else "")


def mode_row(row):
    """A row of en, standby, the trim or pgood."""
    return row["figure"].split(".")[0] in MODE_BENCHES or "pgood" in row["name"]


def source(row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "M, T" if row["name"] == "model_agree" else "M"
    return "C" if bench in CORE_BENCHES else "T"


def main():
    if len(sys.argv) != 4:
        fail("usage: datasheet.py SIGNOFF_FOLDER SWEEP_SPEC COMMIT")
    signoff, sweep = Path(sys.argv[1]), Path(sys.argv[2])
    run = signoff / "wakrel"
    core_run = signoff / "wakrel_core"
    reports = {}
    for name, folder in (("wakrel", run), ("wakrel_core", core_run)):
        path = folder / "report.json"
        if not path.is_file():
            fail(f"{path}: no such file; run make signoff first")
        reports[name] = json.loads(path.read_text())
    values = read_values(run)
    model = read_logs(run, "model", "command.log")
    regulation = read_logs(run, "regulation", "run.log")
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip()}
    commit = sys.argv[3]
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        fail("give the commit of the sign-off run as the third argument")
    # a run from before en, pgood and the trim has none of their figures
    on = values.get("en_on_threshold")
    off = values.get("en_off_threshold")
    modes = bool(on or off)
    if modes and not (on and off):
        fail("the run gives only one of en_on_threshold and en_off_threshold")

    lines = []
    out = lines.append
    out("<!-- Generated by scripts/datasheet.py (make datasheet) from a sign-off run of both configurations and "
        "a make sweep run; do not edit. -->")
    out("")
    out("# Wakrel datasheet")
    out("")
    opening = ("Wakrel is a 1.8 V linear regulator for the analog rail of an optical receiver, on SKY130 with the "
               "5 V devices only. It takes a 3.15 to 3.6 V input that is shared with switching logic and rejects "
               "the 1 MHz ripple on it. A PMOS pass device drives the output, and a current buffer at `comp` "
               "carries the current of Cc into the pass gate, which keeps the output still at 1 MHz where the main "
               "loop has little gain left. Every block takes its bias from a ripple stabilizer, a self-biased "
               "cascode current reference, so that no bias current follows the input. `en` turns it on and off, "
               "`pgood` reports a regulated output, and a 5-bit code trims the output once at test.")
    if modes:
        opening += " Every electrical figure below is untrimmed, at code 00000, with `en` high."
    else:
        opening += (f" The electrical figures below come from the sign-off run at commit {commit}, which was made "
                    "before `en`, `pgood` and the trim were added, so the table has no rows for them. They are "
                    "untrimmed figures, those of code 00000.")
    out(opening)
    out("")
    out("## Pins")
    out("")
    out("| Pin | Type | Description |")
    out("|---|---|---|")
    out("| `vin` | supply | input, 3.15 to 3.6 V, may carry up to 200 mV pp of ripple at 1 MHz |")
    out("| `vout` | output | regulated 1.8 V rail, 0 to 5 mA, for a 500 pF load |")
    out("| `vss` | ground | common ground and substrate |")
    if modes:
        out(f"| `en` | input, 1.8 V CMOS, static | high enables the regulator, low turns every block off; it switches "
            f"on below {number(max(value for _, _, value in on))} V rising and off above "
            f"{number(min(value for _, _, value in off))} V falling (enable bench, slow ramp) |")
    else:
        out("| `en` | input, 1.8 V CMOS, static | high enables the regulator, low turns every block off |")
    out("| `pgood` | output, 1.8 V CMOS from `vout` | high while `vout` is above about 93% of its target, the start-up "
        "hold is released and the reference is ready; low while disabled and through start-up |")
    out("| `trim0` to `trim4` | inputs, 1.8 V CMOS, static | output trim code, bit 0 first; 00000 gives the untrimmed "
        "output, at which every other figure is taken |")
    out("")
    out("## Operating conditions")
    out("")
    out("| Parameter | Min | Typ | Max | Unit |")
    out("|---|---|---|---|---|")
    out("| Input voltage | 3.15 | 3.3 | 3.6 | V |")
    out("| Input ripple at 1 MHz | | | 200 | mV pp |")
    out("| Load current | 0 | | 5 | mA |")
    out("| Load capacitance | | 500 | | pF |")
    out("| Junction temperature | -40 | 27 | 105 | C |")
    out("")
    out("## Electrical characteristics")
    out("")
    out(f"Every figure comes from one sign-off run at commit {commit} (`signoff run signoff/wakrel.toml`, verdict "
        f"SIGNOFF {reports['wakrel']['verdict']}, and `signoff run signoff/wakrel_core.toml`, verdict SIGNOFF "
        f"{reports['wakrel_core']['verdict']}), at the corners tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.15 V, -40 C, "
        "high resistance and capacitance) and ff_hot (ff, 3.6 V, 105 C, low resistance and capacitance). Typ is "
        "the tt figure, and Min and Max span the three corners and every condition that the row lists. Where a "
        "row takes mismatch samples, each figure is the row's own statistic over them. The Source column gives "
        "where the figure comes from:")
    out("")
    for key, text in SOURCES.items():
        out(f"- {key}: {text}")
    out("")
    out("| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |")
    out("|---|---|---|---|---|---|---|---|")
    seen = set()
    for row in rows("signoff/wakrel.toml"):
        if row["name"] in seen:
            continue
        seen.add(row["name"])
        records = values.get(row["name"], [])
        if row.get("statistic") == "3sigma":
            # each condition gives the mean less and plus three sigma, and the row's bound picks one
            bounds = {}
            for corner, where, value in records:
                bounds.setdefault((corner, where), []).append(value)
            pick = min if "min" in row else max
            records = [(corner, where, pick(pair)) for (corner, where), pair in bounds.items()]
        figures = summary(records)
        if figures is None and not modes and mode_row(row):
            continue
        if figures is None:
            fail(f"row {row['name']} has no figure in {run / 'spec' / 'values.csv'}")
        status = ""
        if row["name"] in pending:
            status = " (unmet, pending)"
        elif row.get("stretch"):
            status = " (stretch)"
        out(f"| {row['name']}{status} | {conditions(row)} | {' | '.join(figures)} | {row.get('unit', '')} | "
            f"{limit_text(row)} | {source(row)} |")
    out("")
    out("Row `load_regulation` holds for nominal devices. With mismatch, the output of one part can move by "
        "several millivolts between no load and 5 mA, as the untrimmed `ldo_dc` mismatch runs show (sample 13 "
        "spanned 16 to 18 mV within one run), while rows `vout_low` and `vout_high` keep every part inside 1.71 "
        "to 1.89 V.")
    out("")

    # figures that no row judges
    out("## Further characteristics")
    out("")
    out("These are printed by the same benches in the same run, and no row judges them.")
    out("")
    out("| Parameter | Conditions | Min | Typ | Max | Unit | Source |")
    out("|---|---|---|---|---|---|---|")

    def extra(label, condition, records, unit, where, scale=1.0):
        if not records:
            fail(f"no figure for {label}")
        scaled = [(corner, point, value * scale) for corner, point, value in records]
        if unit == "Hz":
            scaled, unit = with_prefix(scaled)
        out(f"| {label} | {condition} | {' | '.join(summary(scaled))} | {unit} | {where} |")

    extra("Dropout voltage", "input less output where the output has fallen 1%, 5 mA", regulation.get("dropout_v"),
          "V", "T")
    line = [(corner, point, 1000 * 10 ** (-value / 20)) for corner, point, value in values.get("psrr_dc", [])]
    extra("Line regulation", "3.15 to 3.6 V, 5 mA, from the DC rejection", line, "mV/V", "T")
    extra("Output noise", "10 Hz to 100 kHz, 5 mA, from .noise of the whole regulator", model.get("noise_5ma_uv"),
          "uV rms", "T")
    extra("Output noise density", "1 kHz, 5 mA, from .noise", model.get("noise_1k_5ma_nv"), "nV/sqrt(Hz)", "T")
    extra("Output noise, model", "10 Hz to 100 kHz, 5 mA, block .noise through the model",
          model.get("model_noise_5ma_uv"), "uV rms", "M")
    extra("Rejection at 1 MHz, model", "0 mA", model.get("model_rej_1m_0ma_db"), "dB", "M")
    extra("DC rejection, model", "5 mA", model.get("model_rej_dc_5ma_db"), "dB", "M")
    extra("Loop gain crossover at the gate, model", "5 mA", model.get("model_ugf_5ma_hz"), "Hz", "M")
    extra("Loop gain crossover at the gate, model", "0 mA", model.get("model_ugf_0ma_hz"), "Hz", "M")
    extra("Output drift, model", "half the box range of VREF, -40 to 105 C", model.get("model_drift_pct"), "%", "M")
    extra("Output mismatch, model", "3 sigma, untrimmed", model.get("model_mismatch_3sigma_pct"), "%", "M")
    extra("Lowest output, model", "drift and 3 sigma mismatch", model.get("model_vout_low_v"), "V", "M")
    extra("Highest output, model", "drift and 3 sigma mismatch", model.get("model_vout_high_v"), "V", "M")
    area = reports["wakrel_core"].get("figures", {}).get("wakrel_core.area_um2")
    if isinstance(area, dict):
        area = area.get("value")
    if area is None:
        fail("the core's report gives no wakrel_core.area_um2")
    extra("Core area", "stabilizer and bandgap core as drawn", [("tt", "", float(area))], "um2", "L")
    out("")

    # what sets the noise, from the model bench's own block runs at tt
    folder = run / "spec" / "model" / "tt"
    reference = density_at(folder / "core_noise_5ma.dat", 1, 1e3)
    amplifier = density_at(folder / "ea_noise_5ma.dat", 3, 1e3)
    flagged = [int(value) for _, _, value in model.get("noise_flagged_5ma", [])]
    if not flagged:
        fail("the model bench printed no noise_flagged_5ma")
    out("The dropout is set by the start-up hold, not by the pass device. The hold engages again once its "
        "replica of the amplifier's input stage loses headroom, near 2.7 V of input, and turns the pass device "
        "off, as in a brown-out. In a development run of the regulation bench at tt that saved the hold's "
        "output, that output had left the input by 0.5 V at the 1% point, while `gate` still sat at 1.07 V, "
        "far below the input, with the pass device still driven hard.")
    out("")
    out("Every noise figure comes from .noise, since ngspice's devices are silent in transient. In the model "
        f"bench's block runs at tt and 1 kHz, the core gives {reference:.0f} nV/sqrt(Hz) at `vref` and the "
        f"amplifier {amplifier:.0f} nV/sqrt(Hz) at its input, so the reference, times the divider's gain of 1.5, "
        "sets most of the output noise below the 30 kHz corner of the amplifier's `vref` filter. Above about "
        "100 kHz the regulator's .noise lies above the model's, which leaves out the current noise of the pass "
        "device, the output sink and the bench's load sink at `vout`. The kit gives a fully-on `nfet_g5v0d10v5` a negative "
        f"thermal noise, and ngspice reported {min(flagged)} to {max(flagged)} such entries at a corner over the "
        "model bench's three .noise runs, all in the start-up logic of the hold and of the bandgap, which is "
        "static in regulation. The spectra hold their share as ngspice sums it.")
    out("")

    out("## Curves")
    out("")
    out("The rejection, loop gain and noise curves come from `make sweep`, which runs the model bench at the three "
        "corners and at 0, 0.1, 1 and 5 mA. The start-up and reference curves come from the sign-off run above.")
    out("")
    for name, caption in (
        ("wakrel_rejection.png", "Rejection against frequency (model), with the transistors' 1 MHz figure"),
        ("wakrel_loop_gain.png", "Loop gain at the pass gate at 0 and 5 mA (model)"),
        ("wakrel_startup.png", "Start-up from a 10 us input ramp at 5 mA (transistors)"),
        ("wakrel_vref_temperature.png", "VREF against temperature (extracted core)"),
        ("wakrel_noise.png", "Output noise density at 5 mA (.noise of the regulator, and the model)"),
        ("wakrel_core_layout.png", "The drawn core"),
    ):
        if not (ROOT / "doc" / name).is_file():
            fail(f"doc/{name}: no such plot")
        out(f"![{caption}]({name})")
        out("")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
