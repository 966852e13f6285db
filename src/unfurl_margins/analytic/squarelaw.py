"""Square-law noise levels of a CMOS inverter

The equations are those of Digital Integrated Circuits, chapter 3, section
3.3.2: the gain condition of Eq. 3.11 with the current equality of Eq. 3.12
for VIH, Eq. 3.14 with Eq. 3.15 for VIL, channel-length modulation ignored.
"""

import math
from dataclasses import dataclass

from numpy.polynomial import Polynomial


class AnalyticError(ValueError):
    """Device figures for which the square-law equations have no answer."""


@dataclass(frozen=True)
class Devices:
    """The square-law figures of an inverter's two devices and its supply.

    kn and kp are the transconductance factors in A/V^2 (k' W/L), vtn and vtp
    the threshold magnitudes in volts.
    """

    kn: float
    kp: float
    vtn: float
    vtp: float
    vdd: float

    def __post_init__(self):
        for name in ("kn", "kp", "vtn", "vtp", "vdd"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AnalyticError(f"{name} is {value!r}, not a finite number")

        # Name every figure at or below zero, so that a fit learns all that failed
        low = [f"{name} is {getattr(self, name):g}" for name in ("kn", "kp", "vtn", "vtp", "vdd") if getattr(self, name) <= 0]
        if low:
            raise AnalyticError(f"{' and '.join(low)}, not above zero")
        if self.vtn + self.vtp >= self.vdd:
            raise AnalyticError(
                f"VTn + |VTp| = {self.vtn + self.vtp:g} V is not below VDD = {self.vdd:g} V,"
                " so the two devices are never on together"
            )


def quadratic_roots(coefficients):
    """Return the real roots of c0 + c1 x + c2 x^2, computed without cancellation."""
    coefficients = [float(value) for value in coefficients]
    if len(coefficients) > 3 and any(coefficients[3:]):
        raise AnalyticError(f"coefficients {coefficients} are not those of a quadratic")
    c0, c1, c2 = (coefficients + [0.0, 0.0, 0.0])[:3]
    if c2 == 0.0:
        return [] if c1 == 0.0 else [float(-c0 / c1)]
    discriminant = c1 * c1 - 4.0 * c2 * c0
    if discriminant < 0.0:
        return []

    # Take the larger root from the formula and the smaller from the product of the roots
    half = -0.5 * (c1 + math.copysign(math.sqrt(discriminant), c1))
    roots = [half / c2]
    if half != 0.0:
        roots.append(c0 / half)
    return sorted(roots)


def _one_root(name, roots, valid, devices):
    # Keep the roots inside the supply whose device regions hold
    kept = [root for root in roots if 0.0 < root < devices.vdd and valid(root)]
    if len(kept) != 1:
        found = ", ".join(f"{root:.6g}" for root in roots) or "none"
        raise AnalyticError(f"{name}: expected one root between 0 and VDD = {devices.vdd:g} V, found {found} of {devices}")
    return kept[0]


def vih(devices):
    """Return VIH, with the nfet linear and the pfet saturated (Eq. 3.11 and 3.12)."""
    kn, kp, vtn, vtp, vdd = devices.kn, devices.kp, devices.vtn, devices.vtp, devices.vdd
    vin = Polynomial([0.0, 1.0])

    # Solve the gain condition of Eq. 3.11 for Vout
    vout = (kn * (vin - vtn) - kp * (vdd - vin - vtp)) / (2.0 * kn)

    # Put it into the current equality of Eq. 3.12
    balance = kn * ((vin - vtn) * vout - vout**2 / 2.0) - kp / 2.0 * (vdd - vin - vtp) ** 2

    def valid(root):
        level = vout(root)
        return 0.0 <= level <= root - vtn and root < vdd - vtp

    return _one_root("VIH", quadratic_roots(balance.coef), valid, devices)


def vil(devices):
    """Return VIL, with the nfet saturated and the pfet linear (Eq. 3.14 and 3.15)."""
    kn, kp, vtn, vtp, vdd = devices.kn, devices.kp, devices.vtn, devices.vtp, devices.vdd
    vin = Polynomial([0.0, 1.0])

    # Solve the gain condition of Eq. 3.14 for Vout
    vout = (kn * (vin - vtn) + kp * (vdd + vin + vtp)) / (2.0 * kp)

    # Put it into the current equality of Eq. 3.15
    drop = vdd - vout
    balance = kp * ((vdd - vin - vtp) * drop - drop**2 / 2.0) - kn / 2.0 * (vin - vtn) ** 2

    def valid(root):
        level = vout(root)
        return 0.0 <= vdd - level <= vdd - root - vtp and root > vtn

    return _one_root("VIL", quadratic_roots(balance.coef), valid, devices)


def vm(devices):
    """Return VM, where both devices are saturated and carry equal currents."""
    ratio = math.sqrt(devices.kp / devices.kn)
    return (devices.vtn + ratio * (devices.vdd - devices.vtp)) / (1.0 + ratio)


def levels(devices):
    """Return VM, VIL and VIH of the square-law inverter."""
    return {"vm": vm(devices), "vil": vil(devices), "vih": vih(devices)}


def fit_device(first, second):
    """Return k and VT of a square-law device from two (gate drive, current) points in saturation.

    The square root of the current is linear in the gate drive, sqrt(I) = sqrt(k/2) (V - VT).
    """
    (v1, i1), (v2, i2) = first, second
    for value in (v1, i1, v2, i2):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalyticError(f"device point {value!r} is not a finite number")
    if not v2 > v1:
        raise AnalyticError(f"device points at {v1:g} V and {v2:g} V do not rise in gate drive")
    if not i2 > i1 > 0.0:
        raise AnalyticError(f"device currents {i1:.6g} A and {i2:.6g} A do not rise from above zero")
    root1, root2 = math.sqrt(i1), math.sqrt(i2)
    vt = (v1 * root2 - v2 * root1) / (root2 - root1)
    k = 2.0 * ((root2 - root1) / (v2 - v1)) ** 2
    return k, vt
