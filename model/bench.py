"""Model bench: block simulations, the model fitted to them, and the transistors' 1 MHz rejection."""

import csv
import importlib.util
import sys

import numpy as np

from . import blocks
from .ldo import Amplifier, OutputStage, Regulator, phase_margin, pick
from .spice import ROOT, ModelError, Setup

LOADS = {"5ma": 0.005, "0ma": 0.0}
RIPPLE_HZ = 1e6
RIPPLE_PP = 0.2


def sinefit():
    spec = importlib.util.spec_from_file_location("sinefit", ROOT / "scripts" / "sinefit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def db(ratio):
    return -20 * np.log10(np.abs(ratio))


def regulator(setup, core, tag, iload):
    point = blocks.operating_point(setup, iload, tag)
    ports, frequency, y = blocks.amplifier(setup, point, tag)
    amplifier = Amplifier.from_admittance(ports, frequency, y, core)
    ports, frequency, y = blocks.output_stage(setup, point, iload, tag)
    stage = OutputStage.from_admittance(ports, frequency, y)
    return point, Regulator(stage, amplifier, core["vref"])


def write_curves(path, frequency, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *columns])
        for k, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}", *(f"{columns[name][k]:.6g}" for name in columns)])


def main():
    setup = Setup.from_environment()
    figures = {}

    # block runs and the model at each load
    core_frequency, core = blocks.core(setup, "core")
    curves = {}
    for tag, iload in LOADS.items():
        point, model = regulator(setup, core, tag, iload)
        if not np.allclose(core_frequency, model.frequency):
            raise ModelError("the core was swept at other frequencies than the blocks")
        rejection = db(model.rejection())
        loop = model.loop_gain()
        crossover, margin, _ = phase_margin(model.frequency, loop)
        figures[f"model_rej_1m_{tag}_db"] = float(pick(model.frequency, rejection, RIPPLE_HZ).real)
        figures[f"model_rej_dc_{tag}_db"] = float(rejection[0])
        figures[f"model_pm_{tag}_deg"] = margin
        figures[f"model_ugf_{tag}_hz"] = crossover
        curves[f"rejection_{tag}_db"] = rejection
        curves[f"loop_{tag}_db"] = 20 * np.log10(np.abs(loop))
        curves[f"loop_{tag}_deg"] = np.degrees(np.unwrap(np.angle(loop)))
        if tag == "5ma":
            stage, amplifier = model.stage, model.amplifier
            k = np.argmin(np.abs(np.log10(model.frequency / RIPPLE_HZ)))
            figures["gm_pass_ms"] = 1e3 * stage.gm[0]
            figures["gds_pass_ms"] = 1e3 * stage.gds[0]
            figures["cc_pf"] = 1e12 * stage.cc[k]
            figures["c_gate_in_pf"] = 1e12 * stage.c_gate_in[k]
            figures["c_gate_out_pf"] = 1e12 * stage.c_gate_out[k]
            figures["gm1_us"] = 1e6 * amplifier.gm1[0].real
            figures["gm_c_ms"] = 1e3 * amplifier.gm_c[0].real
    write_curves(setup.folder / "model_curves.csv", model.frequency, curves)

    # the transistors' figure, from their own transient
    data = blocks.ripple(setup, LOADS["5ma"], RIPPLE_PP, "ripple_200mv")
    fit = sinefit()
    try:
        transistors = fit.measure_file(str(data), RIPPLE_PP / 2)
    except fit.MeasureError as error:
        raise ModelError(str(error))
    figures["model_pm_min_deg"] = min(figures[f"model_pm_{tag}_deg"] for tag in LOADS)
    figures["rej_1m_db"] = transistors
    figures["model_rej_1m_db"] = figures["model_rej_1m_5ma_db"]
    figures["rej_err_db"] = abs(figures["model_rej_1m_db"] - transistors)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
