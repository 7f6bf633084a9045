#!/usr/bin/env python3
"""Print gm/ID tables of the 5 V devices from ngspice sweeps of the kit models."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
LENGTHS = ["0.5", "1", "2", "4", "8"]
WIDTH_UM = 10.0
GM_ID_POINTS = [5, 8, 10, 12, 15, 18, 20, 22]


def run_sweep(device, corner, folder):
    deck = (ROOT / "gmid" / f"{device}.sp").read_text().splitlines()
    run = folder / f"{device}_{corner}.sp"
    run.write_text("\n".join([deck[0], f".lib {LIBRARY} {corner}"] + deck[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {run.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def load(folder, device, length):
    path = folder / f"gmid_{device}_{length}"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) % 2 or len(data) < 200:
        sys.exit(f"unexpected sweep data in {path}")

    # the nested sweep writes VDS = 1.0 V first, then 1.1 V
    half = len(data) // 2
    vgs = np.abs(data[:half, 0])
    current = np.abs(data[:half, 1])
    current_high = np.abs(data[half:, 1])
    gm = np.gradient(current, vgs)
    gds = (current_high - current) / 0.1
    return vgs, gm, current, gds


def table(folder, device, corner):
    print(f"\n## {device}_g5v0d10v5 at {corner}\n")
    print(f"Magnitudes, with VDS of 1 V and W = {WIDTH_UM:g} um.\n")
    print("| L (um) | gm/ID (1/V) | ID/W (uA/um) | VGS (V) | gm/gds |")
    print("|---|---|---|---|---|")
    for length in LENGTHS:
        vgs, gm, current, gds = load(folder, device, length)
        ratio = gm / current
        peak = int(np.argmax(ratio))
        for target in GM_ID_POINTS:
            # past the weak-inversion peak gm/ID falls steadily with VGS
            above = np.where(ratio[peak:] <= target)[0]
            if len(above) == 0 or ratio[peak] < target:
                continue
            k = peak + above[0]
            print(f"| {length} | {ratio[k]:.1f} | {current[k] / WIDTH_UM * 1e6:.3g} | {vgs[k]:.3f} | "
                  f"{gm[k] / gds[k]:.0f} |")


def main():
    corners = sys.argv[1:] or ["tt"]
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        for corner in corners:
            for device in ("nfet", "pfet"):
                run_sweep(device, corner, folder)
                table(folder, device, corner)


if __name__ == "__main__":
    main()
