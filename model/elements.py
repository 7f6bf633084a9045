"""Named poles and zeros, read off a block's AC response by a rational fit."""

from dataclasses import dataclass

import numpy as np

# Every fit is weighted to relative error and stops after a fixed count of reweighting passes.
FIT_PASSES = 30

# a fit that misses by more than this gets one more zero and pole, at most FIT_STEPS times
FIT_TOLERANCE = 0.01
FIT_STEPS = 2


@dataclass
class Response:
    """gain * s**origin * prod(1 - s/zero) / prod(1 - s/pole), with zeros and poles in rad/s."""

    gain: float
    zeros: tuple = ()
    poles: tuple = ()
    origin: int = 0
    error: float = 0.0      # worst relative error of the fit over its band

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = self.gain * s**self.origin * np.ones_like(s)
        for zero in self.zeros:
            value = value * (1 - s / zero)
        for pole in self.poles:
            value = value / (1 - s / pole)
        return value

    def describe(self, unit, scale):
        """One line: the gain in `unit`, then each pole and zero in Hz (a pair as its frequency and Q)."""
        words = [f"{self.gain * scale:.4g} {unit}".strip()]
        for label, roots in (("pole", self.poles), ("zero", self.zeros)):
            for root in roots:
                if abs(root.imag) > 1e-9 * abs(root):
                    if root.imag < 0:
                        continue
                    quality = abs(root) / (-2 * root.real)
                    words.append(f"{label} pair {abs(root) / (2 * np.pi):.4g} Hz Q {quality:.3g}")
                else:
                    # a right-half-plane root prints as a negative frequency
                    words.append(f"{label} {-root.real / (2 * np.pi):.4g} Hz")
        words.append(f"fit within {100 * self.error:.2g}%")
        return ", ".join(words)


def constant(value):
    return Response(gain=float(value))


def fit(frequency, values, zeros=0, poles=0, origin=0, band=(10.0, 30e6)):
    """Fits a Response with `zeros` zeros and `poles` poles to `values` inside `band`.

    Sanathanan-Koerner iteration on s normalised to 1 MHz, so the poles and zeros may come out
    real or in pairs. The gain is pinned to the response at the band's low end (after the `origin`
    zeros), since the loop's DC balance rests on it.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 * (zeros + poles + 1):
        raise ValueError("too few points in the fit band")
    if not np.all(np.isfinite(values[inside])) or np.any(values[inside] == 0):
        raise ValueError("the response to fit has samples that are zero or not finite")

    scale = 2 * np.pi * 1e6
    s = 1j * frequency[inside] * 2 * np.pi / scale
    target = values[inside] / s**origin
    weight = 1 / np.abs(target)
    pinned = target[0].real
    numerator = np.zeros(zeros + 1)
    denominator = np.zeros(poles + 1)
    denominator[0] = 1.0
    for _ in range(FIT_PASSES):
        # N(s) - H (D(s) - 1) = H, weighted by 1 / |H D_previous|
        columns = [s**power for power in range(1, zeros + 1)] + [-target * s**power for power in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        right = (target - pinned) * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([right.real, right.imag]), rcond=None)[0]
        numerator = np.concatenate([[pinned], solution[:zeros]])
        denominator = np.concatenate([[1.0], solution[zeros:]])
        weight = 1 / np.abs(target * np.polyval(denominator[::-1], s))

    # a pole that lands in the right half plane is reflected, and the numerator refitted on the stable poles
    pole_roots = np.roots(denominator[::-1]) if poles else np.array([])
    if np.any(pole_roots.real >= 0):
        pole_roots = np.where(pole_roots.real >= 0, -np.conj(pole_roots), pole_roots)
        denominator = np.real(np.poly(pole_roots)[::-1] / np.prod(-pole_roots))
        weight = 1 / np.abs(target * np.polyval(denominator[::-1], s))
        right = (target * np.polyval(denominator[::-1], s) - pinned) * weight
        numerator = np.array([pinned])
        if zeros:
            matrix = np.array([s**power for power in range(1, zeros + 1)]).T * weight[:, None]
            numerator = np.concatenate([numerator, np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                                                   np.concatenate([right.real, right.imag]),
                                                                   rcond=None)[0]])

    gain = numerator[0]
    zero_roots = np.roots(numerator[::-1]) * scale if zeros else np.array([])
    pole_roots = pole_roots * scale
    if gain == 0 or len(zero_roots) != zeros or len(pole_roots) != poles:
        raise ValueError("the fit lost a pole or zero")
    result = Response(gain=float(gain.real) / scale**origin, zeros=tuple(zero_roots), poles=tuple(pole_roots),
                      origin=origin)
    fitted = result(frequency[inside])
    result.error = float(np.max(np.abs(fitted - values[inside]) / np.abs(values[inside])))
    return result


def fit_rising(frequency, values, zeros=0, poles=0, origin=0, band=(10.0, 30e6), tolerance=FIT_TOLERANCE,
               steps=FIT_STEPS):
    """`fit`, with one more zero and pole at a time, up to `steps` more, until the error is within `tolerance`.

    The first fit within it is kept, or else the one with the least error, so the order is the lowest
    that serves and is the same on every run of the same data.
    """
    best = None
    for step in range(steps + 1):
        try:
            found = fit(frequency, values, zeros + step, poles + step, origin, band)
        except (ValueError, np.linalg.LinAlgError):
            continue
        if found.error <= tolerance:
            return found
        if best is None or found.error < best.error:
            best = found
    if best is None:
        raise ValueError("no fit of the response at any order")
    return best


@dataclass
class Admittance:
    """A conductance and a capacitance in parallel, g + sC."""

    g: float
    c: float
    error: float = 0.0

    def __call__(self, frequency):
        return self.g + 2j * np.pi * np.asarray(frequency, dtype=float) * self.c

    def describe(self, unit="S", scale=1.0):
        return f"{self.g * scale:.4g} {unit} with {self.c * 1e15:.4g} fF, fit within {100 * self.error:.2g}%"


def fit_admittance(frequency, values, band=(10.0, 10e6), reference=None):
    """g from the band's low end, and C by least squares on the imaginary part, weighted to relative error.

    The error is stated against `reference` where given, so that a small remainder is judged against
    the entry it was taken from.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or not np.all(np.isfinite(values[inside])):
        raise ValueError("no admittance to fit in the band")
    omega = 2 * np.pi * frequency[inside]
    weight = 1 / np.maximum(np.abs(values[inside]), 1e-30)
    g = values[inside][0].real
    c = np.sum(weight**2 * omega * values[inside].imag) / np.sum(weight**2 * omega**2)
    result = Admittance(g=float(g), c=float(c))
    scale = weight if reference is None else 1 / np.abs(np.asarray(reference)[inside])
    result.error = float(np.max(np.abs(result(frequency[inside]) - values[inside]) * scale))
    return result
