import math
from dataclasses import dataclass
from typing import Mapping

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from caswing import leakage as leakage_forms
from caswing.leakage import Leakage

# Vth0 is the threshold at this drain bias, as in Eq. (9) of the subthreshold-swing paper.
VDS_REFERENCE = 0.05

# Share of phi at which the body term holds a forward source-bulk bias, as the Verilog-A module does
FORWARD_SHARE = 0.9

# The paper's parameters, in the units of this module (um, V, A, ohm).
PAPER = {
    "theta1": "first-order mobility reduction (1/V) of the effective mobility in Eq. (1)",
    "theta2": "second-order mobility reduction (1/V^2) of the effective mobility in Eq. (1)",
    "ec": "critical field Ec (V/um) of Eq. (1)",
    "a": "bulk-charge factor a of Eq. (1)",
    "ld": "velocity-saturation region length ld (um) of Eq. (1)",
    "rds": "source plus drain resistance Rds (ohm um) of Eq. (1)",
    "dl": "channel length reduction dL (um), Leff = L - dL",
    "n0": "long-channel swing n0 of Eq. (8)",
    "a1": "coefficient a1 of Eq. (8)",
    "a2": "coefficient a2 (V) of Eq. (8)",
    "l0": "critical length l0 (um) of Eq. (8)",
    "r0": "drain coefficient r0 of Eq. (9) (V/V um^m)",
    "r1": "body part r1 of the drain coefficient of Eq. (9) (1/V um^m)",
    "m": "length exponent m of Eq. (9)",
    "smoothing": "exponent of the smooth effective drain voltage Vdsx",
}

# Terms that are not in the paper, each fitted on its own sweep.
OWN = {
    "v1": "saturating drain term: the drain voltage (V) at which the drain term of Eq. (9) saturates",
    "gamma": "body term: body coefficient (V^0.5) on Vth",
    "phi": "body term: surface potential (V) of the body term",
    "knee": "diffusion knee of Vdsx: share of Vdsat added to 2Vt in the drain voltage over which Vdsx reaches Vdsat",
    "ngate": "gate term: rise of n (1/V) with the gate voltage below threshold",
    "nwidth": "width term: 1/W coefficient (um) on n",
    "nbody": "body term: coefficient (1/V^0.5) by which n falls with source-bulk bias",
    "kbody": "body term: coefficient (1/V^0.5) by which the current factor falls with source-bulk bias",
    "wvth": "width term: 1/W coefficient (V um) on Vth0",
    "wbeta": "width term: 1/W coefficient (um) on the current factor",
    "mobility_share": "mobility drain share: share of the drain term a Vdsx / 2 taken off the overdrive in the "
                      "mobility",
    "theta1l": "mobility length term: 1/Leff coefficient (um/V) on theta1",
    "theta2l": "mobility length term: 1/Leff coefficient (um/V^2) on theta2",
}

# Knotted terms, one value a fit length, taken between lengths as a monotone cubic in log L. Vth0 is the
# paper's. A current factor at each length is our own, as PSP's mobility falls at short lengths.
KNOTTED = ("vth0", "kp")
KNOTS = {
    "vth0": ("paper", "threshold Vth0 (V) of Eq. (9) at Vds = 50 mV, at each fit length"),
    "kp": ("own", "current factor mu0 Cox (A/V^2) of Eq. (1) at each fit length"),
}

SCALARS = tuple(PAPER) + tuple(OWN)


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Card:
    """One device at one corner: its temperature, its knots in length, and the scalar parameters."""
    temp_c: float
    lengths: tuple[float, ...]
    vth0: tuple[float, ...]
    kp: tuple[float, ...]
    values: Mapping[str, float]

    def __post_init__(self):
        missing = [name for name in SCALARS if name not in self.values]
        if missing:
            raise ModelError(f"card lacks {', '.join(missing)}")
        if len(self.lengths) < 2 or not len(self.lengths) == len(self.vth0) == len(self.kp):
            raise ModelError(f"{len(self.lengths)} knot lengths against {len(self.vth0)} Vth0 and {len(self.kp)} "
                             "current-factor values; at least two of each needed")
        if not all(value > 0 for value in self.kp):
            raise ModelError("a current factor is not positive")
        if not all(b > a > 0 for a, b in zip(self.lengths, self.lengths[1:])):
            raise ModelError("knot lengths are not positive and strictly ascending")

    @property
    def thermal_voltage(self) -> float:
        return Boltzmann * (self.temp_c + zero_Celsius) / elementary_charge


def pchip_slopes(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Knot slopes of the monotone cubic (Fritsch and Carlson, with SciPy's end conditions)."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros(len(x))
    if len(x) == 2:
        slopes[:] = delta[0]
        return slopes

    # Inner knots take the weighted harmonic mean of the secants, or zero at an extremum.
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] <= 0:
            continue
        w1 = 2 * h[k] + h[k - 1]
        w2 = h[k] + 2 * h[k - 1]
        slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    # End knots take the three-point formula, held to the shape of the first and last secants.
    for end, (h0, h1, d0, d1) in ((0, (h[0], h[1], delta[0], delta[1])),
                                  (len(x) - 1, (h[-1], h[-2], delta[-1], delta[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            slope = 0.0
        elif np.sign(d0) != np.sign(d1) and abs(slope) > abs(3 * d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


def pchip(lengths, values, length) -> np.ndarray:
    """Vth0 between knot lengths, a monotone cubic in log L; a length outside the knots raises."""
    x = np.log(np.asarray(lengths, float))
    y = np.asarray(values, float)
    at = np.log(np.asarray(length, float))
    # Knot lengths come from text, so a length a rounding step outside an end knot is taken as on it.
    edge = 1e-9
    outside = np.exp(np.atleast_1d(at)[(np.atleast_1d(at) < x[0] - edge) | (np.atleast_1d(at) > x[-1] + edge)])
    if outside.size:
        named = f"{outside.min():g}" if outside.min() == outside.max() else \
            f"{outside.min():g} and {outside.max():g}"
        raise ModelError(f"length {named} um is outside the fitted lengths {lengths[0]:g} to {lengths[-1]:g} um")
    at = np.clip(at, x[0], x[-1])
    slopes = pchip_slopes(x, y)
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    h = x[k + 1] - x[k]
    t = (at - x[k]) / h
    h00 = (1 + 2 * t) * (1 - t) ** 2
    h10 = t * (1 - t) ** 2
    h01 = t ** 2 * (3 - 2 * t)
    h11 = t ** 2 * (t - 1)
    return h00 * y[k] + h10 * h * slopes[k] + h01 * y[k + 1] + h11 * h * slopes[k + 1]


@dataclass(frozen=True)
class Terms:
    """The intermediate quantities of one evaluation, for tests and the report."""
    leff: np.ndarray
    vth: np.ndarray
    n: np.ndarray
    vgte: np.ndarray
    vdsat: np.ndarray
    vdsx: np.ndarray
    current: np.ndarray


def evaluate(card: Card, vgs, vds, vsb, length, width) -> Terms:
    """Drain current magnitude (A) of an NMOS-like device at magnitudes of Vgs, Vds >= 0 and Vsb >= 0."""
    p = card.values
    vgs, vds, vsb, length, width = np.broadcast_arrays(*(np.asarray(v, float) for v in
                                                         (vgs, vds, vsb, length, width)))
    vt = card.thermal_voltage
    leff = length - p["dl"]

    # The knotted terms are taken once for each distinct length, since a sweep holds only a few.
    distinct, where = np.unique(length, return_inverse=True)
    where = where.reshape(length.shape)

    # Threshold, Eq. (9)
    vth0 = pchip(card.lengths, card.vth0, distinct)[where]
    sigma = (p["r0"] + p["r1"] * vsb) * leff ** (-p["m"])
    v1 = p["v1"]
    drain = sigma * v1 * (np.exp(-VDS_REFERENCE / v1) - np.exp(-vds / v1))
    # A forward source-bulk bias is held at this share of phi in the root, which keeps it real; it lies far
    # beyond any bias that a cell reaches.
    depletion = np.sqrt(p["phi"] + np.maximum(vsb, -FORWARD_SHARE * p["phi"])) - math.sqrt(p["phi"])
    vth = vth0 + p["wvth"] / width - drain + p["gamma"] * depletion

    # Swing, Eq. (8) and (6)
    n = (p["n0"] + p["a1"] * np.exp(-leff / p["l0"]) * (p["a2"] + vds)) / (1 + p["nbody"] * depletion)

    # Gate term (our own). PSP's swing widens in deep subthreshold as the surface potential falls, so n rises
    # with the gate voltage below threshold, taken smoothly over a thermal voltage. It stays linear, since an n
    # that grows faster than the gate voltage falls would turn the current up again far below threshold.
    below = vt * np.logaddexp(0.0, (vth - vgs) / vt)
    n = n * (1 + p["ngate"] * below) * (1 + p["nwidth"] / width)
    g = n * vt

    # Effective overdrive, Eq. (5)
    vgte = g * np.logaddexp(0.0, (vgs - vth) / g)

    # Saturation voltage where Eq. (1) peaks in Vdsx
    field = leff * p["ec"]
    a = p["a"]
    vdsat = field * (np.sqrt(1 + 2 * vgte / (a * field)) - 1)

    # Smooth effective drain voltage, with its diffusion knee (our own). Below threshold Eq. (1) saturates
    # within microvolts, so Vdsat is scaled by 1 - exp(-Vds / (2Vt + knee Vdsat)). Where Vdsat is small
    # against 2Vt this gives the diffusion factor 1 - exp(-Vds/Vt), and in strong inversion it tends to 1.
    knee = vdsat * -np.expm1(-vds / (2 * vt + p["knee"] * vdsat))
    # Vds / (1 + (Vds/Vk)^s)^(1/s) is taken in logarithms, since (Vds/Vk)^s overflows far below threshold.
    smoothing = p["smoothing"]
    conducting = vds > 0
    ratio = np.log(np.where(conducting, vds, 1.0)) - np.log(np.where(conducting, knee, 1.0))
    vdsx = np.where(conducting, vds * np.exp(-np.logaddexp(0.0, smoothing * ratio) / smoothing), 0.0)

    # Effective mobility (its drain share is our own). It falls with the inversion charge, which along the
    # channel is lower in saturation than at the source, so part of the drain term of Eq. (1) is taken off.
    charge = vgte - 0.5 * a * vdsx
    field_charge = vgte - p["mobility_share"] * 0.5 * a * vdsx
    theta1 = p["theta1"] + p["theta1l"] / leff
    theta2 = p["theta2"] + p["theta2l"] / leff
    mobility = 1 / (1 + theta1 * field_charge + theta2 * field_charge ** 2)
    kp = np.exp(pchip(card.lengths, np.log(card.kp), distinct))[where]
    factor = kp * mobility * (width + p["wbeta"]) / leff / (1 + p["kbody"] * depletion)

    # Drain current, Eq. (1), with Rds in series as Ids0 / (1 + Rds Ids0 / Vdsx)
    ld = p["ld"]
    modulation = 1 + (ld / leff) * np.log1p((vds - vdsx) / (ld * p["ec"]))
    conductance = factor * charge / (1 + vdsx / field) * modulation
    resistance = p["rds"] / (width + p["wbeta"])
    current = conductance * vdsx / (1 + resistance * conductance)

    return Terms(leff=leff, vth=vth, n=n, vgte=vgte, vdsat=vdsat, vdsx=vdsx, current=current)


def drain_current(card: Card, vgs, vds, vsb, length, width) -> np.ndarray:
    return evaluate(card, vgs, vds, vsb, length, width).current


# The current at the drain terminal, as the devices bench measures it

def leakage_current(leakage: Leakage, temp_c: float, vgs, vds, vsb, width, fingers: int = 1, area=None,
                    perimeter=None) -> np.ndarray:
    """Drain leakage (A) of an NMOS-like device at temp_c (C) and at Vgs, Vds and Vsb in its own sense, of
    either sign, with fingers of the given width (um). Area and perimeter are the instance's AD (um^2) and PD
    (um) over its fingers, and each that is not given is the kit's drain, as the module takes it."""
    kit_area, kit_perimeter = leakage_forms.kit_drain_geometry(np.asarray(width, float) * fingers, fingers)
    finger_area = kit_area if area is None else np.asarray(area, float) / fingers
    finger_perimeter = kit_perimeter if perimeter is None else np.asarray(perimeter, float) / fingers
    return fingers * leakage_forms.drain_leakage(leakage, leakage_forms.thermal_voltage(temp_c), vgs, vds, vsb,
                                                 width, finger_area, finger_perimeter)


def source_leakage_current(leakage: Leakage, temp_c: float, vgs, vsb, width, fingers: int = 1, area=None,
                           perimeter=None) -> np.ndarray:
    """Source leakage (A), the drain's forms at the source's own Vgs and Vsb, into the source terminal. Area and
    perimeter are the instance's AS and PS over its fingers, and each that is not given is the kit's source."""
    kit_area, kit_perimeter = leakage_forms.kit_source_geometry(np.asarray(width, float) * fingers, fingers)
    finger_area = kit_area if area is None else np.asarray(area, float) / fingers
    finger_perimeter = kit_perimeter if perimeter is None else np.asarray(perimeter, float) / fingers
    found = leakage_forms.parts(leakage, leakage_forms.thermal_voltage(temp_c), vgs, vsb, width, finger_area,
                                finger_perimeter)
    return fingers * found.total


def terminal_current(card: Card, leakage: Leakage, vgs, vds, vsb, length, width, fingers: int = 1, area=None,
                     perimeter=None) -> np.ndarray:
    """Current (A) into the drain terminal of an NMOS-like device, channel current and drain leakage, at Vgs,
    Vds and Vsb in its own sense. With Vds < 0 drain and source exchange for the channel, as in the module."""
    vgs, vds, vsb = (np.asarray(value, float) for value in (vgs, vds, vsb))
    forward = vds >= 0
    channel = drain_current(card, np.where(forward, vgs, vgs - vds), np.abs(vds), np.where(forward, vsb, vsb + vds),
                            length, width)
    return (fingers * np.where(forward, channel, -channel)
            + leakage_current(leakage, card.temp_c, vgs, vds, vsb, width, fingers, area, perimeter))
