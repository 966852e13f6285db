"""Noise levels from a transfer curve"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

# Gain of the unity-gain points on an inverting sweep; a non-inverting one uses the opposite sign
INVERTING_GAIN = -1.0

# Roots closer than this are one root that a spline knot reported twice
ROOT_MERGE_V = 1e-9


class ExtractionError(ValueError):
    """A transfer curve whose levels can't be found by the method's rules."""


@dataclass
class Levels:
    """The switching threshold and unity-gain points of one sweep."""

    sense: str
    vm: float
    vil: float
    vih: float
    vol: float
    voh: float

    @property
    def nml(self):
        return self.vil - self.vol

    @property
    def nmh(self):
        return self.voh - self.vih


def gain_target(sense):
    """Return the gain that marks VIL and VIH on a sweep of this sense."""
    if sense == "inverting":
        return INVERTING_GAIN
    if sense == "non-inverting":
        return -INVERTING_GAIN
    raise ExtractionError(f"unknown sense {sense!r}")


def sense_of(vout_low, vout_high, vdd):
    """Return the sense of a sweep from its output at the two input rails."""
    swing = vout_high - vout_low
    if abs(swing) < vdd / 2:
        raise ExtractionError(
            f"output moves {swing:.4g} V between the input rails, less than half of VDD = {vdd:g} V"
        )
    return "inverting" if swing < 0 else "non-inverting"


def fit(vin, vout):
    """Fit the interpolating cubic spline of Vout(Vin)."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise ExtractionError("sweep columns differ in length")
    if vin.size < 4:
        raise ExtractionError(f"a sweep of {vin.size} points is too short to fit")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ExtractionError("sweep holds a value that is not finite")
    if np.any(np.diff(vin) <= 0):
        raise ExtractionError("sweep input does not rise strictly")
    return CubicSpline(vin, vout, extrapolate=False)


def _roots(polynomial, value):
    roots = np.sort(np.asarray(polynomial.solve(value, extrapolate=False), dtype=float))
    roots = roots[np.isfinite(roots)]
    if roots.size == 0:
        return roots
    keep = np.concatenate([[True], np.diff(roots) > ROOT_MERGE_V])
    return roots[keep]


def switching_points(spline):
    """Return the zeros of Vout - Vin at which the gain magnitude exceeds 1."""
    vin = spline.x
    difference = CubicSpline(vin, spline(vin) - vin, extrapolate=False)
    slope = spline.derivative()
    return [float(root) for root in _roots(difference, 0.0) if abs(slope(root)) > 1.0]


def switching_point(spline):
    """Return VM, the single regenerative zero of Vout - Vin."""
    roots = switching_points(spline)
    if len(roots) != 1:
        found = ", ".join(f"{root:.5f}" for root in roots) or "none"
        raise ExtractionError(f"expected one zero of Vout - Vin with |gain| > 1, found {found}")
    return roots[0]


def gain_crossings(spline, target):
    """Return every input at which the spline's gain equals target."""
    return [float(root) for root in _roots(spline.derivative(), target)]


def unity_gain_points(crossings, vm):
    """Pick VIL and VIH, the crossings nearest VM on each side.

    A second crossing between the chosen one and its rail means that the gain
    is not monotonic on that side, which is an error.
    """
    below = sorted(root for root in crossings if root < vm)
    above = sorted(root for root in crossings if root > vm)
    if not below:
        raise ExtractionError(f"no gain crossing below VM = {vm:.5f} V")
    if not above:
        raise ExtractionError(f"no gain crossing above VM = {vm:.5f} V")
    if len(below) > 1:
        extra = ", ".join(f"{root:.5f}" for root in below[:-1])
        raise ExtractionError(f"gain crossings at {extra} V lie between VIL = {below[-1]:.5f} V and the low rail")
    if len(above) > 1:
        extra = ", ".join(f"{root:.5f}" for root in above[1:])
        raise ExtractionError(f"gain crossings at {extra} V lie between VIH = {above[0]:.5f} V and the high rail")
    return below[-1], above[0]


def coarse_levels(vin, vout, vout_low, vout_high, vdd):
    """Find VM, VIL, VIH, VOL and VOH on a coarse sweep."""
    sense = sense_of(vout_low, vout_high, vdd)
    spline = fit(vin, vout)
    vm = switching_point(spline)
    vil, vih = unity_gain_points(gain_crossings(spline, gain_target(sense)), vm)
    if sense == "inverting":
        vol, voh = vout_high, vout_low
    else:
        vol, voh = vout_low, vout_high
    return Levels(sense, vm, vil, vih, vol, voh)


def refine_switching_point(vin, vout, previous):
    """Return the VM of a window sweep, the zero nearest the previous estimate."""
    roots = switching_points(fit(vin, vout))
    if not roots:
        raise ExtractionError(f"no zero of Vout - Vin with |gain| > 1 in the window around {previous:.6f} V")
    return min(roots, key=lambda root: abs(root - previous))


def refine_gain_crossing(vin, vout, previous, target):
    """Return the gain crossing of a window sweep nearest the previous estimate."""
    roots = gain_crossings(fit(vin, vout), target)
    if not roots:
        raise ExtractionError(f"no gain crossing of {target:g} in the window around {previous:.6f} V")
    return min(roots, key=lambda root: abs(root - previous))
