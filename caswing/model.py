import dataclasses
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

# Newton steps on ln q for the inversion charge. From the start that charge takes, four bring any 2q + ln q from
# the floor to 60 within 1.1e-15 of the converged charge, and six within 2.2e-16.
CHARGE_STEPS = 4

# Below this 2q + ln q the Newton steps start from ln(e^v / 2) rather than from softplus.
START_DEEP = -30.0

# The floor of 2q + ln q. Below it the channel current is under exp(-100) of its size at threshold, and a lower
# floor lets the derivatives of the compiled module overflow where a card's threshold lies far beyond the supply.
CHARGE_FLOOR = -100.0

# The drain charge at saturation is held positive over this share of the source charge.
SATURATION_SHARE = 0.01

# Width (um) and drain bias (V) about which the cells' length terms are taken
WIDTH_REFERENCE = 1.0
DRAIN_SCALE = 1.2

# The paper's parameters, in the units of this module (um, V, A, ohm).
PAPER = {
    "theta1": "first-order mobility reduction (1/V) of the effective mobility in Eq. (1)",
    "theta2": "second-order mobility reduction (1/V^2) of the effective mobility in Eq. (1)",
    "ec": "critical field Ec (V/um) of Eq. (1)",
    "ld": "velocity-saturation region length ld (um) of Eq. (1)",
    "rds": "source plus drain resistance Rds (ohm um) of Eq. (1)",
    "dl": "channel length reduction dL (um), Leff = L - dL",
    "n0": "long-channel swing n0 of Eq. (8)",
    "a1": "coefficient a1 of Eq. (8)",
    "a2": "coefficient a2 (V) of Eq. (8)",
    "l0": "critical length l0 (um) of Eq. (8)",
    "r0": "drain coefficient r0 of Eq. (9) (V/V um^m)",
    "r1": "body part r1 of the drain coefficient of Eq. (9) (1/V^0.5 um^m)",
    "m": "length exponent m of Eq. (9)",
    "smoothing": "exponent of the smooth effective drain voltage Vdsx",
}

# Terms that are not in the paper, each fitted on its own sweep.
OWN = {
    "v1": "saturating drain term: the drain voltage (V) over which the slope of the drain term of Eq. (9) falls "
          "as 1 / (1 + Vds / v1)",
    "gamma": "body term: body coefficient (V^0.5) on Vth",
    "phi": "body term: surface potential (V) of the body term",
    "ngate": "gate term: rise of n (1/V) with the gate voltage below threshold",
    "nwidth": "width term: 1/W coefficient (um) on n",
    "nbody": "body term: coefficient (1/V^0.5) by which n falls with source-bulk bias",
    "kbody": "body term: coefficient (1/V^0.5) by which the current factor falls with source-bulk bias",
    "wvth": "width term: 1/W coefficient (V um) on Vth0",
    "wbeta": "width term: 1/W coefficient (um) on the current factor",
    "mobility_share": "mobility drain share: share of the fall of the charge from source to drain taken off the "
                      "source charge in the mobility",
    "theta1l": "mobility length term: 1/Leff coefficient (um/V) on theta1",
    "theta2l": "mobility length term: 1/Leff coefficient (um/V^2) on theta2",
    "theta1body": "mobility body term: coefficient (1/V^1.5) by which theta1 rises with the body term's depletion",
    "coulomb": "Coulomb term: mobility reduction by Coulomb scattering at zero inversion charge",
    "cbulk": "Coulomb term: depletion charge (V^0.5) over Cox, times sqrt(phi + Vsb), against which the inversion "
             "charge screens",
    "dcharge": "charge term: the drain term of Eq. (9) falls as 1 / (1 + dcharge qs) with the source charge qs",
    "dwidth": "width term: 1/W coefficient (um) on the drain term of Eq. (9)",
    "v1body": "body term: coefficient (1/V^0.5) by which v1 changes with the body term's depletion",
}

# Terms of the cells' length (our own), a second-order polynomial in width, body depletion and drain bias on six
# quantities, taken at the shortest fit length and not from the next one on. The bases are
# w = 1/W - 1/WIDTH_REFERENCE (1/um), s, the body term's depletion (V^0.5), and d = Vds / DRAIN_SCALE.
CELL_TARGETS = {
    "shift": "threshold shift (V)",
    "swing": "logarithm of the factor on n",
    "factor": "logarithm of the factor on the current factor",
    "coulomb": "logarithm of the factor on the Coulomb strength",
    "field": "logarithm of the factor on the critical field",
    "smoothing": "logarithm of the factor on the smoothing exponent of Vdsx",
}
CELL_BASES = ("1", "w", "s", "d", "ww", "ss", "dd", "ws", "wd", "sd")
# The current factor, Coulomb strength, critical field and smoothing take Vds to first order only. With a
# curvature in Vds there, fits that the fit points could not tell apart differed by up to 3% in the drain band
# that the fit leaves out.
FIRST_ORDER = tuple(basis for basis in CELL_BASES if basis != "dd")
CELL_TERMS = {target: CELL_BASES if target in ("shift", "swing") else FIRST_ORDER for target in CELL_TARGETS}
SURFACES = {f"cells_{target}_{basis}": f"cells' length term: {about}, {'constant' if basis == '1' else basis} part"
            for target, about in CELL_TARGETS.items() for basis in CELL_TERMS[target]}

# Scalars with a value of their own at the cells' length, name_cells. The rest are length terms or have a cells'
# length term in their place.
TWINNED = ("theta1", "theta2", "ec", "ld", "rds", "smoothing", "r0", "r1", "v1", "ngate", "mobility_share",
           "theta1body", "cbulk", "dcharge", "dwidth", "v1body", "coulomb")
TWINS = {f"{name}_cells": "cells' length value of " + name for name in TWINNED}
CELLS = SURFACES | TWINS


def cell_bases(width, depletion, vds) -> dict:
    w = 1 / width - 1 / WIDTH_REFERENCE
    s = depletion
    d = vds / DRAIN_SCALE
    return {"1": np.ones(np.shape(w)), "w": w, "s": s, "d": d, "ww": w * w, "ss": s * s, "dd": d * d, "ws": w * s,
            "wd": w * d, "sd": s * d}

# Knotted terms, one value a fit length, taken between lengths as a monotone cubic in log L. Vth0 is the
# paper's. A current factor at each length is our own, as PSP's mobility falls at short lengths. The drain terms
# are our own too: PSP's swing falls with Vds at every length, where Eq. (8) lets it rise, and the power law of
# Eq. (9) in Leff leaves its drain term off at single lengths.
KNOTTED = ("vth0", "kp", "ndrain", "dibl")
KNOTS = {
    "vth0": ("paper", "threshold Vth0 (V) of Eq. (9) at Vds = 50 mV, at each fit length"),
    "kp": ("own", "current factor mu0 Cox (A/V^2) of Eq. (1) at each fit length"),
    "ndrain": ("own", "slope of ln n in (Vds - 50 mV) / 1.2 V, at each fit length"),
    "dibl": ("own", "logarithm of the factor on the drain term of Eq. (9), at each fit length"),
}
# The knotted drain terms act on the scalars' set alone, since the cells' length terms carry the drain at the
# first knot.
DRAIN_KNOTTED = ("ndrain", "dibl")

SCALARS = tuple(PAPER) + tuple(OWN) + tuple(CELLS)


def describe(name: str) -> tuple[str, str]:
    """Whose a scalar is (paper or own) and what it means."""
    if name in PAPER:
        return "paper", PAPER[name]
    if name in OWN:
        return "own", OWN[name]
    return "own", CELLS[name]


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
    # Knots of the drain terms, zero at every knot when not given
    ndrain: tuple[float, ...] = None
    dibl: tuple[float, ...] = None

    def __post_init__(self):
        missing = [name for name in SCALARS if name not in self.values]
        if missing:
            raise ModelError(f"card lacks {', '.join(missing)}")
        for name in DRAIN_KNOTTED:
            if getattr(self, name) is None:
                object.__setattr__(self, name, (0.0,) * len(self.lengths))
        counts = {name: len(getattr(self, name)) for name in KNOTTED}
        if len(self.lengths) < 2 or any(count != len(self.lengths) for count in counts.values()):
            raise ModelError(f"{len(self.lengths)} knot lengths against "
                             + ", ".join(f"{count} {name}" for name, count in counts.items())
                             + " values; at least two of each needed")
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
    qs: np.ndarray
    qd: np.ndarray
    vgte: np.ndarray
    vdsat: np.ndarray
    vdsx: np.ndarray
    current: np.ndarray


def ln_softplus(x) -> np.ndarray:
    """ln(ln(1 + exp(x))), which stays finite where exp(x) underflows"""
    x = np.asarray(x, float)
    low = x < -40
    return np.where(low, x, np.log(np.logaddexp(0.0, np.where(low, 0.0, x))))


def softplus(x) -> np.ndarray:
    """ln(1 + exp(x)) to within 2.3e-16 absolute; where the relative size of a small result matters, as in ln_softplus,
    numpy's logaddexp is taken instead."""
    return np.maximum(x, 0.0) + np.log(1.0 + np.exp(-np.abs(x)))


def charge(v) -> np.ndarray:
    """Normalized inversion charge q with 2q + ln q = v, by Newton steps on ln q."""
    # Far below threshold the charge is held at its floor, where the current is nil and ln q stays finite.
    v = np.maximum(np.asarray(v, float), CHARGE_FLOOR)
    y = np.where(v < START_DEEP, v - math.log(2.0), np.log(0.5 * softplus(np.maximum(v, START_DEEP))))
    for _ in range(CHARGE_STEPS):
        e = np.exp(y)
        y = y - (2 * e + y - v) / (2 * e + 1)
    return np.exp(y)


def cell_taper(lengths, length) -> np.ndarray:
    """Weight of the cells' length terms: 1 at the shortest knot, 0 from the next knot on, a monotone cubic in
    log L between them."""
    return pchip(lengths, (1.0,) + (0.0,) * (len(lengths) - 1), length)


def blended(values: Mapping[str, float], weight) -> dict:
    """The scalars at each point, each twinned one taken from its cells' length value at weight 1 and from the
    scalar at weight 0."""
    return dict(values) | {name: weight * values[f"{name}_cells"] + (1 - weight) * values[name] for name in TWINNED}


def cell_terms(p: Mapping[str, float], weight, width, depletion, vds) -> dict:
    """The six quantities of the cells' length terms, each times the weight of the cells' set."""
    if np.ndim(weight) == 0 and weight == 0:
        return {target: 0.0 for target in CELL_TARGETS}
    bases = cell_bases(width, depletion, vds)
    return {target: weight * sum(p[f"cells_{target}_{basis}"] * bases[basis] for basis in CELL_TERMS[target])
            for target in CELL_TARGETS}


def _shared(weight: np.ndarray):
    # A weight that all points share is passed as a number, so that a set at one weight skips the other.
    if weight.size and np.all(weight == weight.flat[0]):
        return float(weight.flat[0])
    return weight


def evaluate(card: Card, vgs, vds, vsb, length, width) -> Terms:
    """Drain current magnitude (A) of an NMOS-like device at magnitudes of Vgs, Vds >= 0 and Vsb >= 0.

    At the first knot the model takes the cells' length terms and values, and from the second knot on the
    scalars alone. Between them it takes both and blends the logarithms of their currents by the taper, and
    every other quantity of Terms linearly."""
    vgs, vds, vsb, length, width = np.broadcast_arrays(*(np.asarray(v, float) for v in
                                                         (vgs, vds, vsb, length, width)))
    distinct, where = np.unique(length, return_inverse=True)
    where = where.reshape(length.shape)
    taper = cell_taper(card.lengths, distinct)[where]
    between = (taper > 0) & (taper < 1)
    terms = _channel(card, vgs, vds, vsb, length, width, _shared(np.where(between, 0.0, taper)))
    if not between.any():
        return terms

    # The cells' length set at the lengths between the first two knots, where terms holds the scalars' set
    share = taper[between]
    biases = (vgs[between], vds[between], vsb[between], length[between], width[between])
    cells = _channel(card, *biases, np.ones(share.shape))
    found = {}
    for name in Terms.__dataclass_fields__:
        value = np.array(getattr(terms, name), float, copy=True)
        one, other = getattr(cells, name), value[between]
        if name == "current":
            with np.errstate(divide="ignore"):
                mixed = np.exp(share * np.log(one) + (1 - share) * np.log(other))
            value[between] = np.where((one > 0) & (other > 0), mixed, 0.0)
        else:
            value[between] = share * one + (1 - share) * other
        found[name] = value
    return Terms(**found)


def _channel(card: Card, vgs, vds, vsb, length, width, weight, probes=None, inner=None, fixed=None,
             resume=None) -> Terms:
    """The channel of evaluate with the cells' length terms and values at this weight, 0 or 1 in use. Probes,
    by name of PROBES, are added to inner quantities to take derivatives, and inner, where given, is filled with
    the quantities that the derivatives are taken from. Fixed, the quantities of _fixed for the same card and
    biases, and resume, the inner quantities of an evaluation of them without probes, spare the steps that the
    probes do not reach."""
    vt = card.thermal_voltage
    probes = probes or {}
    moved = set(probes)
    state = _fixed(card, vgs, vds, vsb, length, width, weight) if fixed is None else fixed
    p, leff, root, depletion, cells = (state[name] for name in ("p", "leff", "root", "depletion", "cells"))

    # Threshold and swing, with their probes
    drain = state["drain_base"] + probes.get("drain", 0.0)
    static = state["static_base"] + probes.get("vth", 0.0)
    n_bias = state["n_pre"] * np.exp(cells["swing"] + probes.get("swing", 0.0))

    def swing(vth):
        # Gate term (our own). PSP's swing widens in deep subthreshold as the surface potential falls, so n
        # rises with the gate voltage below threshold, taken smoothly over a thermal voltage.
        below = vt * softplus((vth - vgs) / vt)
        return n_bias * (1 + p["ngate"] * below)

    if resume is not None and moved <= {"field", "smoothing"}:
        vth, n, qs, vgte = (resume[name] for name in ("vth", "n", "qs", "vgte"))
    else:
        # Source charge (our own, in place of Eq. (5)). The charge-sheet relation 2q + ln q = (Vgs - Vth) / (n Vt)
        # takes the current through moderate inversion, where Eq. (5) misses PSP by up to 6% on a single curve.
        vth = static - drain
        n = swing(vth)
        qs = charge((vgs - vth) / (n * vt))

        # Charge term (our own). The drain lowers the barrier less once the channel holds charge, so the drain
        # term falls with the source charge, taken from a first pass at the full drain term.
        vth = static - drain / (1 + p["dcharge"] * qs)
        n = swing(vth)
        qs = charge((vgs - vth) / (n * vt))
        vgte = 2 * n * vt * qs

    if resume is not None and moved <= {"smoothing"}:
        lam, vdsat = resume["lam"], resume["vdsat"]
    else:
        # Drain charge at which velocity saturation caps the current, where (q^2 + q) falls over
        # 1 + lam (qs - qd) peaks. Its positive part is taken over 1% of qs, so that the cap fades out smoothly
        # where it is negative.
        field = leff * p["ec"] * np.exp(cells["field"] + probes.get("field", 0.0))
        lam = 2 * vt / field
        total = 2 * qs + 1
        qdsat = qs - total / (1 + np.sqrt(1 + lam * total))
        spread = SATURATION_SHARE * qs
        ln_qdsat = np.log(spread) + ln_softplus(qdsat / spread)
        vdsat = vt * (2 * (qs - np.exp(ln_qdsat)) + np.log(qs) - ln_qdsat)

    # Smooth effective drain voltage. Vds / (1 + (Vds/Vdsat)^s)^(1/s) is taken in logarithms, since
    # (Vds/Vdsat)^s overflows.
    smoothing = p["smoothing"] * np.exp(cells["smoothing"] + probes.get("smoothing", 0.0))
    conducting = vds > 0
    ratio = np.log(np.where(conducting, vds, 1.0)) - np.log(vdsat)
    vdsx = np.where(conducting, vds * np.exp(-softplus(smoothing * ratio) / smoothing), 0.0)
    qd = charge((vgs - vth) / (n * vt) - vdsx / vt)
    vgtd = 2 * n * vt * qd

    # Effective mobility, with its drain share, length, body and Coulomb terms (our own). Coulomb scattering
    # lowers the mobility near threshold until the inversion charge screens the depletion charge.
    field_charge = vgte - p["mobility_share"] * 0.5 * (vgte - vgtd)
    theta1, theta2, bulk, strength = (state[name] for name in ("theta1", "theta2", "bulk", "strength"))
    coulomb = strength * (bulk / (bulk + field_charge)) ** 2
    denominator = 1 + theta1 * field_charge + theta2 * field_charge ** 2 + coulomb
    mobility = 1 / denominator
    factor = state["kp"] * np.exp(cells["factor"]) * mobility * (width + p["wbeta"]) / leff \
        / (1 + p["kbody"] * depletion)

    # Drain current, Eq. (1) in charges: drift and diffusion, over the velocity-saturation factor, with
    # channel-length modulation and Rds in series as Ids0 / (1 + Rds Ids0 / Vdsx)
    ld = p["ld"]
    excess = (vds - vdsx) / (ld * p["ec"])
    modulation = 1 + (ld / leff) * np.log1p(excess)
    sheet = 2 * n * vt * vt * (qs * qs + qs - qd * qd - qd)
    channel = factor * sheet / (1 + lam * (qs - qd)) * modulation
    conductance = channel / np.where(conducting, vdsx, 1.0)
    resistance = p["rds"] / (width + p["wbeta"])
    current = np.where(conducting, channel / (1 + resistance * conductance), 0.0)

    if inner is not None:
        inner.update(state)
        inner.update(width=width, vds=vds, drain=drain, vth=vth, n=n, qs=qs, vgte=vgte, lam=lam, vdsat=vdsat,
                     field_charge=field_charge, vgtd=vgtd, coulomb=coulomb, denominator=denominator, excess=excess,
                     modulation=modulation, conducting=conducting, conductance=conductance, resistance=resistance)
    return Terms(leff=leff, vth=vth, n=n, qs=qs, qd=qd, vgte=vgte, vdsat=vdsat, vdsx=vdsx, current=current)


def _fixed(card: Card, vgs, vds, vsb, length, width, weight) -> dict:
    """The quantities of _channel that depend on the card and the biases alone, which no probe moves."""
    # The knotted terms are taken once for each distinct length, since a sweep holds only a few.
    distinct, where = np.unique(length, return_inverse=True)
    where = where.reshape(length.shape)
    p = blended(card.values, weight)
    leff = length - p["dl"]

    # Threshold, Eq. (9), with the saturating drain term, body, width and cells' length terms. A forward
    # source-bulk bias is held at this share of phi in the root, which keeps it real; it lies far beyond any
    # bias that a cell reaches.
    root = np.sqrt(p["phi"] + np.maximum(vsb, -FORWARD_SHARE * p["phi"]))
    depletion = root - math.sqrt(p["phi"])
    cells = cell_terms(p, weight, width, depletion, vds)
    vth0 = pchip(card.lengths, card.vth0, distinct)[where]
    coefficient = p["r0"] + p["r1"] * depletion
    drain_knots = _drain_knots(card, distinct, where, weight)
    dibl = np.exp(drain_knots["dibl"])
    reach = leff ** (-p["m"]) * (1 + p["dwidth"] / width) * dibl
    sigma = coefficient * reach
    v1 = p["v1"] * (1 + p["v1body"] * depletion)
    saturating = np.log((1 + vds / v1) / (1 + VDS_REFERENCE / v1))
    drain_base = sigma * v1 * saturating
    static_base = vth0 + p["wvth"] / width + p["gamma"] * depletion + cells["shift"]

    # Swing, Eq. (8) and (6), before the cells' length term
    decay = np.exp(-leff / p["l0"])
    n_core = p["n0"] + p["a1"] * decay * (p["a2"] + vds)
    n_drain = np.exp(drain_knots["ndrain"] * (vds - VDS_REFERENCE) / DRAIN_SCALE)
    n_pre = n_core / (1 + p["nbody"] * depletion) * (1 + p["nwidth"] / width) * n_drain

    # Mobility terms and the current factor
    theta1 = p["theta1"] + p["theta1l"] / leff + p["theta1body"] * depletion
    theta2 = p["theta2"] + p["theta2l"] / leff
    bulk = p["cbulk"] * root
    coulomb_scale = np.exp(cells["coulomb"])
    strength = p["coulomb"] * coulomb_scale
    kp = np.exp(pchip(card.lengths, np.log(card.kp), distinct))[where]
    return dict(p=p, weight=weight, leff=leff, root=root, depletion=depletion, cells=cells, coefficient=coefficient,
                reach=reach, dibl=dibl, v1=v1, saturating=saturating, drain_base=drain_base, static_base=static_base,
                decay=decay, n_core=n_core, n_pre=n_pre, theta1=theta1, theta2=theta2, bulk=bulk,
                coulomb_scale=coulomb_scale, strength=strength, kp=kp)


def _drain_knots(card: Card, distinct, where, weight) -> dict:
    # The cells' set, at weight 1, takes none of the knotted drain terms.
    found = {}
    for name in DRAIN_KNOTTED:
        values = getattr(card, name)
        if not any(values) or (np.ndim(weight) == 0 and weight == 1):
            found[name] = 0.0
        else:
            found[name] = pchip(card.lengths, values, distinct)[where] * (1 - weight)
    return found


def drain_current(card: Card, vgs, vds, vsb, length, width) -> np.ndarray:
    return evaluate(card, vgs, vds, vsb, length, width).current


# Derivatives of the channel current by the card's parameters, for the fit

# Step of a probe of an inner quantity, the threshold (V), the logarithms of n, of the critical field and of the
# smoothing exponent, or the drain term of Eq. (9) (V), and of a parameter relative to its size
PROBE_STEP = 1e-6

# Scalars that the quantities of _fixed do not use, so that a step of one keeps them
AFTER_FIXED = ("ngate", "dcharge", "mobility_share", "ld", "ec", "rds", "wbeta", "kbody", "smoothing")

CELL_PROBE = {"shift": "vth", "swing": "swing", "field": "field", "smoothing": "smoothing"}


class Sensitivities:
    """The channel current at points that lie on knots, kept with the inner quantities that its derivatives by the
    card's parameters are taken from. A parameter that acts through one inner quantity takes one step of that
    quantity for all of them, and the mobility, current factor, resistance and modulation terms are taken in
    closed form, so that a Jacobian of many parameters costs a few evaluations."""

    def __init__(self, card: Card, vgs, vds, vsb, length, width):
        self.card = card
        self.biases = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, float))
                                            for value in (vgs, vds, vsb, length, width)))
        length = self.biases[3]
        self.distinct, where = np.unique(length, return_inverse=True)
        self.where = where.reshape(length.shape)
        taper = cell_taper(card.lengths, self.distinct)[self.where]
        if np.any((taper > 0) & (taper < 1)):
            raise ModelError("a point lies between the first two knots, where the model blends two sets")
        self.weight = _shared(taper)
        self.cells_weight = np.broadcast_to(taper, length.shape)
        self.inner = {}
        current = _channel(card, *self.biases, self.weight, inner=self.inner).current
        with np.errstate(divide="ignore"):
            self.log_current = np.log(current)
        self.evaluations = 1
        self._probed = {}
        self._steps = {}
        self._derived = None
        self._knot_slopes = {}

    def _probe(self, name: str) -> np.ndarray:
        if name not in self._probed:
            moved = _channel(self.card, *self.biases, self.weight, probes={name: PROBE_STEP}, fixed=self.inner,
                             resume=self.inner).current
            self.evaluations += 1
            with np.errstate(divide="ignore", invalid="ignore"):
                self._probed[name] = (np.log(moved) - self.log_current) / PROBE_STEP
        return self._probed[name]

    def _stepped(self, name: str) -> np.ndarray:
        # A twinned scalar moves with its cells' length value, so that it moves wherever the points use it.
        if name in self._steps:
            return self._steps[name]
        card = self.card
        values = dict(card.values)
        step = PROBE_STEP * max(1.0, abs(values[name]))
        values[name] += step
        if name in TWINNED:
            values[f"{name}_cells"] += step
        moved = dataclasses.replace(card, values=values)
        fixed = None
        if name in AFTER_FIXED:
            fixed = dict(self.inner, p=blended(values, self.weight))
        current = _channel(moved, *self.biases, self.weight, fixed=fixed).current
        self.evaluations += 1
        with np.errstate(divide="ignore", invalid="ignore"):
            self._steps[name] = (np.log(current) - self.log_current) / step
        return self._steps[name]

    def _effective(self, name: str) -> np.ndarray:
        """Derivative by the parameter's value as the points use it, after the blend of the two sets."""
        q = self.inner
        p = q["p"]
        vds, width = q["vds"], q["width"]
        leff, depletion = q["leff"], q["depletion"]
        gain, by_resistance, by_denominator, by_modulation, wide, charge_sum, one_plus, drain_by_v1 = self._slopes()
        probe = self._probe
        closed = {
            "theta1": lambda: by_denominator * q["field_charge"],
            "theta1l": lambda: by_denominator * q["field_charge"] / leff,
            "theta1body": lambda: by_denominator * q["field_charge"] * depletion,
            "theta2": lambda: by_denominator * q["field_charge"] ** 2,
            "theta2l": lambda: by_denominator * q["field_charge"] ** 2 / leff,
            "coulomb": lambda: by_denominator * q["coulomb_scale"] * (q["bulk"] / charge_sum) ** 2,
            "cbulk": lambda: by_denominator * 2 * q["strength"] * q["bulk"] * q["field_charge"] / charge_sum ** 3
            * q["root"],
            "mobility_share": lambda: by_denominator * -0.5 * (q["vgte"] - q["vgtd"])
            * (q["theta1"] + 2 * q["theta2"] * q["field_charge"]
               - 2 * q["strength"] * q["bulk"] ** 2 / charge_sum ** 3),
            "kbody": lambda: -gain * depletion / (1 + p["kbody"] * depletion),
            "wbeta": lambda: gain / wide - by_resistance * p["rds"] / wide ** 2,
            "rds": lambda: by_resistance / wide,
            "ld": lambda: by_modulation * (np.log1p(q["excess"]) - q["excess"] / one_plus) / leff,
            "ec": lambda: probe("field") / p["ec"] - by_modulation * (p["ld"] / leff) * q["excess"]
            / (one_plus * p["ec"]),
            "wvth": lambda: probe("vth") / width,
            "gamma": lambda: probe("vth") * depletion,
            "n0": lambda: probe("swing") / q["n_core"],
            "a1": lambda: probe("swing") * q["decay"] * (p["a2"] + vds) / q["n_core"],
            "a2": lambda: probe("swing") * p["a1"] * q["decay"] / q["n_core"],
            "l0": lambda: probe("swing") * p["a1"] * q["decay"] * (p["a2"] + vds) * leff / p["l0"] ** 2
            / q["n_core"],
            "nbody": lambda: -probe("swing") * depletion / (1 + p["nbody"] * depletion),
            "nwidth": lambda: probe("swing") / (width + p["nwidth"]),
            "smoothing": lambda: probe("smoothing") / p["smoothing"],
            "r0": lambda: probe("drain") * q["reach"] * q["v1"] * q["saturating"],
            "r1": lambda: probe("drain") * depletion * q["reach"] * q["v1"] * q["saturating"],
            "m": lambda: -probe("drain") * np.log(leff) * q["drain"],
            "dwidth": lambda: probe("drain") * q["coefficient"] * leff ** (-p["m"]) * q["dibl"] / width * q["v1"]
            * q["saturating"],
            "v1": lambda: probe("drain") * drain_by_v1 * (1 + p["v1body"] * depletion),
            "v1body": lambda: probe("drain") * drain_by_v1 * p["v1"] * depletion,
        }
        if name in closed:
            return closed[name]()
        return self._stepped(name)

    def _slopes(self) -> tuple:
        """Derivatives of ln of the current by ln of the channel, the resistance, the mobility's denominator and ln
        of the modulation, in closed form, and the inner sums that the closed forms share."""
        if self._derived is None:
            q = self.inner
            p = q["p"]
            gain = np.where(q["conducting"], 1 / (1 + q["resistance"] * q["conductance"]), 0.0)
            ratio = q["vds"] / q["v1"]
            reference = VDS_REFERENCE / q["v1"]
            drain_by_v1 = q["coefficient"] * q["reach"] * (q["saturating"] - ratio / (1 + ratio)
                                                           + reference / (1 + reference))
            self._derived = (gain, -q["conductance"] * gain, -gain / q["denominator"], gain / q["modulation"],
                             q["width"] + p["wbeta"], q["bulk"] + q["field_charge"], 1 + q["excess"], drain_by_v1)
        return self._derived

    def _knots(self, kind: str) -> np.ndarray:
        """Derivative of the monotone cubic of a knotted term at each point by each knot value, one column a knot.
        The current factor is taken in ln kp."""
        if kind in self._knot_slopes:
            return self._knot_slopes[kind]
        values = np.asarray(getattr(self.card, kind), float)
        if kind == "kp":
            values = np.log(values)
        base = pchip(self.card.lengths, values, self.distinct)
        found = np.empty((len(self.distinct), len(values)))
        for k in range(len(values)):
            step = PROBE_STEP * max(1.0, abs(values[k]))
            moved = values.copy()
            moved[k] += step
            found[:, k] = (pchip(self.card.lengths, moved, self.distinct) - base) / step
        self._knot_slopes[kind] = found[self.where]
        return self._knot_slopes[kind]

    def jacobian(self, names, tied: bool = False) -> np.ndarray:
        """Derivative of ln of the current by each named parameter, one column a name. Names are scalars of the
        card and knots such as vth0_3 or kp_0. With tied, each cells' length value follows its scalar, as before
        the cells' length pass."""
        q = self.inner
        gain = self._slopes()[0]
        cells = self.cells_weight
        bases = None
        found = np.zeros((len(self.log_current), len(names)))
        for column, name in enumerate(names):
            head, _, index = name.rpartition("_")
            if head in KNOTTED and index.isdigit():
                k = int(index)
                if head == "vth0":
                    found[:, column] = self._probe("vth") * self._knots("vth0")[:, k]
                elif head == "kp":
                    found[:, column] = gain * self._knots("kp")[:, k] / self.card.kp[k]
                elif head == "ndrain":
                    found[:, column] = self._probe("swing") * self._knots("ndrain")[:, k] * (1 - cells) \
                        * (q["vds"] - VDS_REFERENCE) / DRAIN_SCALE
                else:
                    found[:, column] = self._probe("drain") * q["drain_base"] * self._knots("dibl")[:, k] * (1 - cells)
            elif name in SURFACES:
                _, target, basis = name.split("_", 2)
                if bases is None:
                    bases = cell_bases(q["width"], q["depletion"], q["vds"])
                if target == "factor":
                    slope = gain
                elif target == "coulomb":
                    slope = -gain / q["denominator"] * q["coulomb"]
                else:
                    slope = self._probe(CELL_PROBE[target])
                found[:, column] = slope * bases[basis] * cells
            elif name in TWINS:
                found[:, column] = np.where(cells == 1, self._effective(name.removesuffix("_cells")), 0.0)
            elif name in TWINNED:
                found[:, column] = self._effective(name) if tied else np.where(cells == 0, self._effective(name), 0.0)
            elif name in SCALARS:
                found[:, column] = self._effective(name)
            else:
                raise ModelError(f"no parameter {name!r} on the card")
        return found


# The current at the drain terminal, as the devices bench measures it

def leakage_current(leakage: Leakage, temp_c: float, vgs, vds, vsb, width, fingers=1, area=None,
                    perimeter=None) -> np.ndarray:
    """Drain leakage (A) of an NMOS-like device at temp_c (C) and at Vgs, Vds and Vsb in its own sense, of
    either sign, with fingers of the given width (um). Area and perimeter are the instance's AD (um^2) and PD
    (um) over its fingers, and each that is not given, or zero at a point, is the kit's drain, as the module
    takes it. Fingers, area and perimeter may be arrays, one value a point."""
    fingers = np.asarray(fingers)
    kit_area, kit_perimeter = leakage_forms.kit_drain_geometry(np.asarray(width, float) * fingers, fingers)
    area = np.asarray(0.0 if area is None else area, float)
    perimeter = np.asarray(0.0 if perimeter is None else perimeter, float)
    finger_area = np.where(area > 0, area / fingers, kit_area)
    finger_perimeter = np.where(perimeter > 0, perimeter / fingers, kit_perimeter)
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


def terminal_current(card: Card, leakage: Leakage, vgs, vds, vsb, length, width, fingers=1, area=None,
                     perimeter=None) -> np.ndarray:
    """Current (A) into the drain terminal of an NMOS-like device, channel current and drain leakage, at Vgs,
    Vds and Vsb in its own sense. With Vds < 0 drain and source exchange for the channel, as in the module."""
    vgs, vds, vsb = (np.asarray(value, float) for value in (vgs, vds, vsb))
    forward = vds >= 0
    channel = drain_current(card, np.where(forward, vgs, vgs - vds), np.abs(vds), np.where(forward, vsb, vsb + vds),
                            length, width)
    return (fingers * np.where(forward, channel, -channel)
            + leakage_current(leakage, card.temp_c, vgs, vds, vsb, width, fingers, area, perimeter))


# Output conductance over the cells' reach

# Steps (V) of the gate, drain and source-bulk grids of output_fall
REACH_GATE_STEP = 0.025
REACH_DRAIN_STEP = 0.005
REACH_BODY_STEP = 0.15


@dataclass(frozen=True)
class Fall:
    """The largest relative fall of the channel current as Vds rises, and the curve where it lies."""
    fall: float
    width: float | None = None
    vsb: float | None = None
    vgs: float | None = None
    vds: float | None = None


def output_fall(card: Card, length: float, widths, vdd: float, vsb_max: float, floor: float) -> Fall:
    """The largest fall of the channel current below its running maximum as Vds rises, relative to the current,
    over the biases that a cell of this supply reaches: Vsb from 0 to vsb_max, Vgs from 0 and Vds from 0 to
    vdd - Vsb, on currents at or above the floor (A)."""
    if not (vdd > 0 and 0 <= vsb_max < vdd and floor > 0 and len(widths)):
        raise ModelError(f"no cells' reach at supply {vdd:g} V, source-bulk bias up to {vsb_max:g} V, floor "
                         f"{floor:g} A and {len(widths)} widths")
    found = Fall(0.0)
    for width in widths:
        for vsb in np.arange(0.0, vsb_max + 1e-9, REACH_BODY_STEP):
            top = vdd - vsb
            vds = np.linspace(0.0, top, int(round(top / REACH_DRAIN_STEP)) + 1)[1:]
            vgs = np.arange(0.0, top + 1e-9, REACH_GATE_STEP)
            current = drain_current(card, vgs[:, None], vds[None, :], vsb, length, width)
            running = np.maximum.accumulate(current, axis=1)
            fall = np.where(current >= floor, running / current - 1, 0.0)
            gate, drain = np.unravel_index(np.argmax(fall), fall.shape)
            if fall[gate, drain] > found.fall:
                found = Fall(float(fall[gate, drain]), float(width), float(vsb), float(vgs[gate]), float(vds[drain]))
    return found
