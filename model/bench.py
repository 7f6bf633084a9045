"""Model bench: block simulations, the model built from their named elements, and the transistors' 1 MHz rejection."""

import csv
import os
import sys
from dataclasses import replace

import control
import numpy as np
from scipy.integrate import trapezoid

from . import blocks, error
from .elements import constant
from .ldo import Amplifier, OutputStage, Regulator, phase_margin, pick
from .stitch import Stitched
from .spice import ModelError, Setup, sinefit

LOADS = {"5ma": 0.005, "0ma": 0.0}

# make sweep adds the loads between, for the datasheet's curves
SWEEP_LOADS = {"1ma": 0.001, "100ua": 0.0001}
RIPPLE_HZ = 1e6
RIPPLE_PP = 0.2
NOISE_BAND = (10.0, 1e5)
BOLTZMANN = 1.380649e-23


def db(ratio):
    return -20 * np.log10(np.abs(ratio))


def regulator(setup, core, tag, iload):
    """The model in named elements, and the blocks' admittances stitched together as its cross-check."""
    point = blocks.operating_point(setup, iload, tag)
    amplifier_ports, frequency, amplifier_y, gm = blocks.amplifier(setup, point, tag)
    stage_ports, stage_frequency, stage_y = blocks.output_stage(setup, point, iload, tag)
    device_ports, device_frequency, device_y = blocks.pass_device(setup, point, tag)
    if not (np.array_equal(frequency, stage_frequency) and np.array_equal(frequency, device_frequency)):
        raise ModelError("the blocks were swept at different frequencies")
    amplifier = Amplifier.from_admittance(amplifier_ports, frequency, amplifier_y, core)
    stage = OutputStage.from_admittance(stage_ports, frequency, stage_y, device=(device_ports, device_y))
    stitched = Stitched({"wakrel_ea": (amplifier_ports, amplifier_y), "wakrel_pass": (stage_ports, stage_y)},
                        core, frequency)
    return point, gm, Regulator(stage, amplifier, core, frequency), stitched


def rms(frequency, density, band=NOISE_BAND):
    """Integrated noise over the band, from a density in V/sqrt(Hz), trapezoids on a log grid."""
    if not np.all(np.isfinite(density)):
        raise ModelError("the noise density has samples that are not finite")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ModelError("the noise sweep does not cover the band")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ModelError("the noise sweep does not cover the band")
    return float(np.sqrt(trapezoid(density[inside] ** 2, frequency[inside])))


def output_error(setup, point, gm, temperature):
    """VREF at each temperature per its value at the corner, and each mismatch source as a fraction of vout."""
    vref = error.drift(setup, "core")
    if temperature not in error.TEMPERATURES:
        raise ModelError(f"{temperature} C is not among the drift run's temperatures")
    nominal = vref[error.TEMPERATURES.index(temperature)]
    mismatch = error.Mismatch.from_kit(setup.header)
    # the OTA's tail is one unit of the stabilizer, so each side carries half a unit
    gm_ota = error.ota_gm(setup, 0.5e-6 * point["unit_ua"], "core")
    sources = error.budget(mismatch, gm, gm_ota, temperature, point["vref"], point["vout"])
    with open(setup.folder / "model_drift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temperature_c", "vref_v"])
        for temperature_c, value in zip(error.TEMPERATURES, vref):
            writer.writerow([temperature_c, f"{value:.7g}"])
    spread = [value / nominal for value in vref]
    return spread, sources


def output_noise(setup, point, model, tag, iload):
    """The model's output noise from the blocks' own .noise, and the transistors' from the whole regulator's."""
    frequency, reference, flagged_core = blocks.core_noise(setup, tag)
    _, amplifier, flagged_amplifier = blocks.amplifier_noise(setup, point, tag)
    if not (np.allclose(frequency, model.frequency)):
        raise ModelError("the noise sweeps differ in frequency from the AC sweeps")

    # divider resistors' thermal noise, seen at fb
    stage = model.stage
    divider = 4 * BOLTZMANN * (273.15 + float(point.get("temp", 27))) * stage.tap_resistance(model.amplifier.feedback)
    gain_reference, gain_input = model.noise_gains()
    density = np.sqrt(np.abs(gain_reference) ** 2 * reference ** 2
                      + np.abs(gain_input) ** 2 * (amplifier ** 2 + divider))

    whole_frequency, whole, flagged_whole = blocks.regulator_noise(setup, iload, tag)
    if not np.allclose(whole_frequency, frequency):
        raise ModelError("the regulator's noise sweep differs in frequency")
    flagged = sorted(set(flagged_core + flagged_amplifier + flagged_whole))
    return frequency, density, whole, flagged


def write_curves(path, frequency, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *columns])
        for k, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}", *(f"{columns[name][k]:.6g}" for name in columns)])


def loop_figures(model, tag, figures, curves):
    rejection = db(model.rejection())
    loop = model.loop_gain()
    crossover, margin, start = phase_margin(model.frequency, loop)
    if not -95 <= start <= 10:
        raise ModelError(f"the model's loop gain is not inverting at low frequency ({start:.0f} deg)")
    figures[f"model_rej_1m_{tag}_db"] = float(pick(model.frequency, rejection, RIPPLE_HZ).real)
    figures[f"model_rej_dc_{tag}_db"] = float(rejection[0])
    figures[f"model_pm_{tag}_deg"] = margin
    figures[f"model_ugf_{tag}_hz"] = crossover

    # gain margin where the phase crosses -180 degrees, if it does within the sweep
    response = control.frd(loop, 2 * np.pi * model.frequency)
    gain_margin = control.stability_margins(response)[0]
    if np.isfinite(gain_margin) and gain_margin > 0:
        figures[f"model_gm_{tag}_db"] = 20 * np.log10(gain_margin)
    curves[f"rejection_{tag}_db"] = rejection
    curves[f"loop_{tag}_db"] = 20 * np.log10(np.abs(loop))
    curves[f"loop_{tag}_deg"] = np.degrees(np.unwrap(np.angle(loop)))


def element_figures(model, tag, figures):
    """The named elements: scalars as figures, each fitted response as a line of the log."""
    values, responses = model.amplifier.elements()
    for name, value in {**model.stage.elements(), **values}.items():
        figures[f"{name}_{tag}" if tag != "5ma" else name] = value
    for name, text in responses.items():
        print(f"element {name} at {tag}: {text}")
    if tag == "5ma":
        for label, value in element_shares(model).items():
            print(f"share at 1 MHz and {tag}, without {label}: {value:.2f} dB" if "ratio" not in label
                  else f"share at 1 MHz and {tag}, {label}: {value:.2f} dB")
    for line in ("vref", *model.amplifier.lines[1:]):
        values = model.ripple[line]
        print(f"element core {line} ripple at {tag}, per volt of vin at 1 MHz: "
              f"{abs(pick(model.frequency, values, RIPPLE_HZ)):.4g}")


def element_shares(model):
    """The 1 MHz rejection with one element or path taken out at a time, to show which ones set it."""
    stage, amplifier, ripple = model.stage, model.amplifier, model.ripple
    source = amplifier.copy_source
    cases = {
        "buffer feed-through from vin": (stage, replace(amplifier, feedthrough={
            **amplifier.feedthrough, "vin": constant(0.0)}), ripple),
        "direct feed-through at gate": (stage, replace(amplifier, direct={
            line: constant(0.0) for line in amplifier.direct}), ripple),
        "vref ripple": (stage, amplifier, {**ripple, "vref": np.zeros(len(model.frequency))}),
        "Cff": (replace(stage, c_ff=0.0), amplifier, ripple),
        "the sink on comp": (replace(stage, gm_sink=0.0), amplifier, ripple),
        "load on fb": (stage, replace(amplifier, fb_load=None), ripple),
        "the tail's coupling into fb": (stage, replace(amplifier, fb_feed={}), ripple),
    }
    if source:
        cases["copy current (gate to sense to the fold nodes)"] = (replace(stage, gm_copy=0.0, gmb_copy=0.0),
                                                                   amplifier, ripple)
        cases["adaptive bias into the fold nodes"] = (stage, replace(amplifier, adapt=constant(0.0)), ripple)
        cases["copy_top kick into the buffer"] = (stage, replace(amplifier, feedthrough={
            **amplifier.feedthrough, source: constant(0.0)}), ripple)
    for line in amplifier.lines[1:]:
        cases[f"{line} ripple"] = (stage, amplifier, {**ripple, line: np.zeros(len(model.frequency))})
    shares = {}
    for label, (changed_stage, changed_amplifier, changed_ripple) in cases.items():
        changed = Regulator(changed_stage, changed_amplifier, changed_ripple, model.frequency)
        shares[label] = float(pick(model.frequency, db(changed.rejection()), RIPPLE_HZ).real)

    # the plan's mid-band ratio, from the same elements
    gate = stage.c_gate_in + stage.c_gate_out + stage.c_gate
    shares["mid-band ratio (Cgd + Cg,gnd + gds Cg/gm) / (Cc + Cgd)"] = float(db(
        (stage.c_gate_out + stage.c_gate + stage.gds * gate / stage.gm) / (stage.cc + stage.c_gate_out)))
    return shares


def stitch_figures(stitched, tag, figures):
    """The cross-check: the blocks' measured admittances joined without naming anything."""
    rejection = db(stitched.rejection())
    _, margin, _ = phase_margin(stitched.frequency, stitched.loop_gain())
    figures[f"stitch_rej_1m_{tag}_db"] = float(pick(stitched.frequency, rejection, RIPPLE_HZ).real)
    figures[f"stitch_pm_{tag}_deg"] = margin


def error_figures(setup, point, gm, temperature, figures):
    spread, sources = output_error(setup, point, gm, temperature)
    three_sigma = error.three_sigma(sources)
    figures["model_vout_v"] = point["vout"]
    figures["model_drift_pct"] = 50 * (max(spread) - min(spread))
    figures["model_mismatch_3sigma_pct"] = 100 * three_sigma
    figures["model_vout_low_v"] = point["vout"] * (min(spread) - three_sigma)
    figures["model_vout_high_v"] = point["vout"] * (max(spread) + three_sigma)
    with open(setup.folder / "model_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "sigma_pct"])
        for name, value in sources.items():
            writer.writerow([name, f"{100 * value:.4g}"])


def noise_figures(setup, point, model, tag, iload, figures, curves):
    frequency, density, whole, flagged = output_noise(setup, point, model, tag, iload)
    figures[f"model_noise_{tag}_uv"] = 1e6 * rms(frequency, density)
    figures[f"noise_{tag}_uv"] = 1e6 * rms(frequency, whole)
    figures[f"noise_1k_{tag}_nv"] = 1e9 * float(pick(frequency, whole.astype(complex), 1e3).real)
    figures[f"noise_flagged_{tag}"] = len(flagged)
    for name in flagged:
        print(f"note: .noise gives {name} a negative noise (a fully-on switch), summed as ngspice gives it")
    curves[f"noise_model_{tag}_v"] = density
    curves[f"noise_{tag}_v"] = whole


def main():
    setup = Setup.from_environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    sweep = bool(float(os.environ.get("SIGNOFF_SWEEP", "0")))
    loads = {**LOADS, **(SWEEP_LOADS if sweep else {})}
    figures = {}
    curves = {}

    # block runs and the model at each load
    core_frequency, core = blocks.core(setup, "core")
    for tag, iload in loads.items():
        point, gm, model, stitched = regulator(setup, core, tag, iload)
        point["temp"] = temperature
        if not np.allclose(core_frequency, model.frequency):
            raise ModelError("the core was swept at other frequencies than the blocks")
        loop_figures(model, tag, figures, curves)
        stitch_figures(stitched, tag, figures)
        if tag in LOADS:
            element_figures(model, tag, figures)
        if tag == "5ma":
            error_figures(setup, point, gm, temperature, figures)
        if tag == "5ma" or sweep:
            noise_figures(setup, point, model, tag, iload, figures, curves)
    write_curves(setup.folder / "model_curves.csv", model.frequency, curves)

    # the transistors' figure, from their own transient
    folder = blocks.ripple(setup)
    fit = sinefit()
    try:
        transistors = fit.measure_file(str(folder / "ripple_200mv.dat"), RIPPLE_PP / 2)
    except fit.MeasureError as problem:
        raise ModelError(str(problem))
    figures["model_pm_min_deg"] = min(figures[f"model_pm_{tag}_deg"] for tag in LOADS)
    figures["rej_1m_db"] = transistors
    figures["model_rej_1m_db"] = figures["model_rej_1m_5ma_db"]
    figures["stitch_rej_1m_db"] = figures["stitch_rej_1m_5ma_db"]
    figures["rej_err_db"] = abs(figures["model_rej_1m_db"] - transistors)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
