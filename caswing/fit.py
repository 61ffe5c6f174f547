import dataclasses
import math
import time
import warnings
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import lmfit
import numpy as np
from scipy.optimize import least_squares

from caswing import files, judge, model, threshold
from caswing.judge import ARRAYS, CLASSES, Points
from caswing.leakage import Leakage
from caswing.sweep import KNOT_KINDS, Sweep, SweepError, read_arrays

# Residuals are scaled to the judging bounds, so that a point at its bound weighs 1 in either region.
SCALE_ABOVE = math.log(1.05)
SCALE_BELOW = 0.05 * math.log(10)

# The first stage fits each curve from the floor up to this multiple of its constant-current level.
FIRST_STAGE_LEVELS = 30.0

# The channel is fitted only where it carries at least this share of PSP's current. Elsewhere the leakage
# forms' error of up to 0.01 decade would move the channel's target by more than 0.02 decade.
CHANNEL_SHARE = 1 / 3

# Planned counts of the passes. A curve or term fit may take this many lmfit evaluations, and a pass over the
# points this many function evaluations of SciPy's trust-region solver, each with at most one Jacobian. A pass
# that reaches its count without converging fails the fit. On the shipped plan the passes over the points took at
# most 58, 96 and 749 steps.
CURVE_EVALUATIONS = 200
TERM_EVALUATIONS = 4000
CURRENT_EVALUATIONS = 1000
LAST_EVALUATIONS = 1500
CELL_EVALUATIONS = 3000

# Every pass ends on these tolerances of the relative fall of the cost in a step, the step against the parameters
# and the scaled gradient. Without the priors below, the cells' length pass of sg13_lv_nmos at tt crossed a plateau
# on which the cost fell by about 1e-4 of itself a step, 27% above where it ended, so a tolerance near that would
# end a pass on such a plateau.
TOLERANCE = 1e-8

# Starting swing of each first-stage curve; the charge form's n is the physical swing.
START_N = 1.4

# The last pass and the cells' length pass add for each free scalar a residual of its distance from where the pass
# takes it from, over a share of its bounds' span. The points leave some directions nearly free, and in them a start
# moved by one part in 10^4 ended elsewhere. With these shares and Eq. (8)'s l0 held, no range of the six fits of the
# shipped plan moved by more than 0.05 t (t the agreement tolerance of judge.AGREEMENT) when the starts moved. Without
# the cells' length pass's share the PMOS at ss moved by 0.81 t, and its pass ended at a cost on its points 0.2%
# under the cost with it.
LAST_PRIOR = 0.3
CELL_PRIOR = 1.0

# Eq. (8)'s critical length keeps the value of the swing stage in the last pass. There l0 can shrink until the
# length term of n vanishes at every fit length and leaves a1 and a2 free (sg13_lv_nmos at ss, from a start moved
# by one part in 10^4, at l0 = 0.014 um).
LAST_HELD = ("l0",)

# A parameter that ends within this share of its bounds' span from a bound is named in the record.
BOUND_SHARE = 0.001

# Every pass starts from its values times this factor. The one-answer check (reports/one_answer.py) sets it to
# 1 + 1e-4 and expects the same figures.
START_SCALE = 1.0


def _started(value: float, low: float = -math.inf, high: float = math.inf) -> float:
    return min(max(value * START_SCALE, low), high)


class FitError(Exception):
    pass


def curve_threshold(vg: np.ndarray, current: np.ndarray, vd: float, w_over_l: float) -> float:
    """Constant-current threshold of one curve; -inf or +inf when the level lies outside the sweep."""
    if vd <= 0:
        return math.inf
    level = threshold.CURRENT_PER_SQUARE * w_over_l
    if current.max() < level:
        return math.inf
    if current[0] > level:
        return -math.inf
    return threshold.constant_current(vg, current, vd, w_over_l)


def gather(sweep: Sweep) -> Points:
    """Every point of a sweep, with the constant-current threshold of its curve and its held-out classes."""
    lengths, biases, drains, gates = sweep.id.shape
    limits = np.empty((lengths, biases, drains))
    for index in range(lengths):
        # The level is the current per square of the whole instance, over all its fingers.
        w_over_l = sweep.fingers[index] * sweep.widths[index] / sweep.lengths[index]
        # An output sweep holds the same axes with a coarse gate step, and its curves in gate are read alike.
        for body in range(biases):
            for drain in range(drains):
                limits[index, body, drain] = curve_threshold(sweep.vg, sweep.id[index, body, drain],
                                                             sweep.vd[drain], w_over_l)
    instance, body, drain, gate = np.meshgrid(np.arange(lengths), np.arange(biases), np.arange(drains),
                                              np.arange(gates), indexing="ij")
    instance, body, drain, gate = (axis.ravel() for axis in (instance, body, drain, gate))
    held_instance = sweep.held_out[instance]
    none = np.zeros(len(instance), bool)
    held = {
        "length": held_instance if sweep.kind in ("transfer", "output") else none,
        "width": held_instance if sweep.kind in ("width", "body") else none,
        "body": sweep.vsb_held_out[body],
        "drain": sweep.vd_held_out[drain],
        "cells": held_instance if sweep.kind == "cells" else none,
        "knots": held_instance if sweep.kind in KNOT_KINDS else none,
    }
    return Points(kind=np.full(len(instance), sweep.kind), length=sweep.lengths[instance],
                  width=sweep.widths[instance], vgs=sweep.vg[gate], vds=sweep.vd[drain], vsb=sweep.vsb[body],
                  current=sweep.id.ravel(), threshold=limits[instance, body, drain], held=held,
                  fingers=sweep.fingers[instance], drain_area=sweep.drain_area[instance],
                  drain_perimeter=sweep.drain_perimeter[instance])


# Starting values and bounds of the scalar parameters; the knots start from the first two stages.
START = {
    "theta1": 0.0, "theta2": 0.3, "ec": 10.0, "ld": 0.01, "rds": 150.0, "dl": 0.0,
    "n0": 1.4, "a1": 1.0, "a2": 0.5, "l0": 0.05, "r0": 0.02, "r1": 0.0, "m": 1.0, "smoothing": 2.0,
    "v1": 0.6, "gamma": 0.3, "phi": 0.8, "wvth": 0.0, "wbeta": 0.0, "theta1l": 0.0, "theta2l": 0.0,
    "nbody": 0.0, "kbody": 0.0, "ngate": 0.0, "mobility_share": 0.5,
    "nwidth": 0.0, "theta1body": 0.0, "coulomb": 1.0, "cbulk": 0.2, "dcharge": 0.2, "dwidth": 0.0, "v1body": 0.0,
} | {name: 0.0 for name in model.SURFACES}
BOUNDS = {
    "theta1": (-2.0, 10.0), "theta2": (-1.0, 10.0), "ec": (0.1, 100.0), "ld": (1e-4, 1.0),
    "rds": (0.0, 5000.0), "dl": (-0.1, 0.1), "n0": (1.0, 6.0), "a1": (-100.0, 100.0), "a2": (-20.0, 20.0),
    "l0": (0.005, 1.0), "r0": (-1.0, 1.0), "r1": (-1.0, 1.0), "m": (0.1, 3.0), "smoothing": (0.5, 50.0),
    "v1": (0.02, 10.0), "gamma": (0.0, 2.0), "phi": (0.1, 2.0), "wvth": (-0.2, 0.2), "wbeta": (-0.3, 1.0),
    "theta1l": (-1.0, 1.0), "theta2l": (-1.0, 1.0), "nbody": (-1.0, 1.0), "kbody": (-1.0, 1.0),
    "ngate": (-1.0, 5.0), "mobility_share": (0.0, 1.5),
    "nwidth": (-0.5, 0.5), "theta1body": (-2.0, 2.0), "coulomb": (0.0, 20.0), "cbulk": (0.001, 5.0),
    "dcharge": (0.0, 10.0), "dwidth": (-0.5, 0.5), "v1body": (-1.0, 1.0),
} | {name: ((-0.3, 0.3) if name.startswith("cells_shift_") else (-3.0, 3.0)) for name in model.SURFACES}
BOUNDS |= {f"{name}_cells": BOUNDS[name] for name in model.TWINNED}
# The terms of the third stage, fitted with the current factor knots while the threshold terms are held
CURRENT_TERMS = ("theta1", "theta2", "theta1l", "theta2l", "ec", "ld", "rds", "smoothing", "wbeta", "kbody",
                 "ngate", "nwidth", "mobility_share", "theta1body", "coulomb", "cbulk")
# Every scalar of the last pass over all lengths; the cells' length terms have their own pass.
# The body and width terms act only at the cells' length, the one length with body and width sweeps, where the
# cells' length terms take their place, so the last pass holds them at the values of the first stages.
BODY_WIDTH_TERMS = ("r1", "gamma", "phi", "nbody", "kbody", "wvth", "wbeta", "nwidth", "dwidth", "v1body",
                    "theta1body")
GLOBAL_TERMS = tuple(name for name in tuple(model.PAPER) + tuple(model.OWN) if name not in BODY_WIDTH_TERMS)

# Terms that set how the model follows length, held by a last pass with fewer lengths than this to act on
LENGTH_TERMS = ("dl", "m", "l0", "a1", "theta1l", "theta2l")
LENGTHS_FOR_LENGTH_TERMS = 3


def _scale(points: Points) -> np.ndarray:
    return np.where(points.above, SCALE_ABOVE, SCALE_BELOW)


def residual(card: model.Card, points: Points, scale: np.ndarray) -> np.ndarray:
    with np.errstate(all="ignore"):
        current = model.drain_current(card, *points.bias())
        error = (np.log(current) - np.log(points.current)) / scale
    # A parameter set that gives no finite current is turned back by a large residual, not a crash.
    return np.where(np.isfinite(error), error, 1e3)


def _card(values: dict, temp_c: float, lengths: Sequence[float]) -> model.Card:
    count = len(lengths)
    return model.Card(temp_c=temp_c, lengths=tuple(lengths),
                      vth0=tuple(values[f"vth0_{k}"] for k in range(count)),
                      kp=tuple(values[f"kp_{k}"] for k in range(count)),
                      **{name: tuple(values[f"{name}_{k}"] for k in range(count)) for name in model.DRAIN_KNOTTED},
                      values={name: values[name] for name in model.SCALARS})


def _parameters(values: dict, lengths: Sequence[float], free: Sequence[str]) -> lmfit.Parameters:
    parameters = lmfit.Parameters()
    for name in model.SCALARS:
        # Until the cells' length pass, each cells' length value follows its scalar.
        if name in model.TWINS:
            parameters.add(name, expr=name.removesuffix("_cells"))
            continue
        low, high = BOUNDS[name]
        value = _started(values[name], low, high) if name in free else min(max(values[name], low), high)
        parameters.add(name, value=value, min=low, max=high, vary=name in free)
    for k in range(len(lengths)):
        vth0, kp = values[f"vth0_{k}"], values[f"kp_{k}"]
        parameters.add(f"vth0_{k}", value=_started(vth0) if "vth0" in free else vth0, min=vth0 - 0.5,
                       max=vth0 + 0.5, vary="vth0" in free)
        parameters.add(f"kp_{k}", value=_started(kp) if "kp" in free else kp, min=kp / 20, max=kp * 20,
                       vary="kp" in free)
    return parameters


@dataclass(frozen=True)
class Pass:
    """How one pass of the fit ended: its model evaluations, its iterations and the solver's message, and each
    free parameter's end value between its bounds as (name, value, low, high)."""
    name: str
    evaluations: int
    iterations: int
    ended: str
    ends: tuple = ()


def _minimize(function, parameters: lmfit.Parameters, evaluations: int, what: str,
              passes: list | None = None) -> lmfit.minimizer.MinimizerResult:
    # lmfit warns when the covariance has a negative diagonal term, and that standard error is then recorded
    # as not given, so the warning is not shown.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        result = lmfit.minimize(function, parameters, method="least_squares", max_nfev=evaluations,
                                x_scale="jac", ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE)
    if result.aborted or not result.success:
        raise FitError(f"{what}: reached its planned count of {evaluations} evaluations without converging")
    if not np.all(np.isfinite(result.residual)):
        raise FitError(f"{what}: the fit ended on a residual that is not finite")
    if passes is not None:
        ends = tuple((name, float(one.value), float(one.min), float(one.max)) for name, one in result.params.items()
                     if one.vary)
        passes.append(Pass(what, int(result.nfev), int(getattr(result, "njev", result.nfev)), str(result.message),
                           ends))
    return result


@dataclass(frozen=True)
class Curve:
    """First-stage result of one gate curve: its threshold, swing and current factor near threshold."""
    kind: str
    length: float
    width: float
    vsb: float
    vds: float
    vth: float
    n: float
    kp: float


def _curve_card(temp_c: float, length: float, vth: float, n: float, kp: float) -> model.Card:
    values = dict(START, n0=n, a1=0.0, r0=0.0, r1=0.0, gamma=0.0, wvth=0.0, wbeta=0.0, rds=0.0, dl=0.0,
                  theta1=0.0, theta2=0.0, theta1l=0.0, theta2l=0.0, nbody=0.0, kbody=0.0,
                  ngate=0.0, nwidth=0.0, mobility_share=0.0, theta1body=0.0, coulomb=0.0, dcharge=0.0,
                  dwidth=0.0, v1body=0.0)
    values |= {f"{name}_cells": values[name] for name in model.TWINNED}
    # The curve's length is the last knot, where the model takes the scalars alone and runs the channel once.
    return model.Card(temp_c=temp_c, lengths=(length / 2, length), vth0=(vth, vth), kp=(kp, kp), values=values)


def first_stage(points: Points, temp_c: float, passes: list | None = None) -> list[Curve]:
    """n and Vth of every fitted gate curve, from the floor to a little above its constant-current level."""
    curves, steps = [], []
    gate = np.isin(points.kind, ("transfer", "width", "body"))
    level = threshold.CURRENT_PER_SQUARE * points.width / points.length
    chosen = gate & ~points.unseen & points.judged & (points.current <= FIRST_STAGE_LEVELS * level)
    # A transfer curve and a width or body curve of the same device and bias are separate runs, so the kind is
    # part of the curve's key.
    keys = np.stack([points.length, points.width, points.vsb, points.vds])
    for kind in ("transfer", "width", "body"):
        of_kind = chosen & (points.kind == kind)
        for key in sorted({tuple(column) for column in keys[:, of_kind].T}):
            mask = of_kind & np.all(keys == np.array(key)[:, None], axis=0)
            curve, result = _fit_curve(points.subset(mask), kind, temp_c)
            curves.append(curve)
            steps.append(result)
    if passes is not None:
        passes.append(Pass("first stage", sum(one.evaluations for one in steps), sum(one.iterations for one in steps),
                           f"each of the {len(steps)} curves on its tolerance"))
    return curves


def _fit_curve(curve: Points, kind: str, temp_c: float) -> tuple[Curve, Pass]:
    length, width, vsb, vds = (float(getattr(curve, name)[0]) for name in ("length", "width", "vsb", "vds"))
    where = f"{kind} L {length:g} um W {width:g} um Vsb {vsb:g} V Vds {vds:g} V"
    if len(curve) < 5:
        raise FitError(f"{where}: {len(curve)} points near threshold, at least 5 needed")
    finite = curve.threshold[np.isfinite(curve.threshold)]
    if finite.size == 0:
        raise FitError(f"{where}: the curve has no constant-current threshold")
    scale = _scale(curve)
    start_vth = float(finite[0]) + 0.075
    unit = model.drain_current(_curve_card(temp_c, length, start_vth, START_N, 1.0), *curve.bias())
    start_kp = float(np.median(curve.current / unit))

    parameters = lmfit.Parameters()
    parameters.add("vth", value=_started(start_vth), min=start_vth - 0.4, max=start_vth + 0.4)
    parameters.add("n", value=_started(START_N), min=0.8, max=8.0)
    parameters.add("kp", value=_started(start_kp), min=start_kp / 100, max=start_kp * 100)

    def function(parameters):
        values = parameters.valuesdict()
        return residual(_curve_card(temp_c, length, values["vth"], values["n"], values["kp"]), curve, scale)

    passes = []
    values = _minimize(function, parameters, CURVE_EVALUATIONS, f"first stage, {where}", passes).params.valuesdict()
    return Curve(kind, length, width, vsb, vds, values["vth"], values["n"], values["kp"]), passes[0]


def _curves_of(curves: Sequence[Curve], kind: str) -> list[Curve]:
    chosen = [curve for curve in curves if curve.kind == kind]
    if not chosen:
        raise FitError(f"no fitted {kind} curve")
    return chosen


def swing_stage(curves: Sequence[Curve], values: dict, passes: list | None = None) -> dict:
    """Eq. (8) across length and drain bias, on the first-stage n of the transfer curves."""
    transfer = _curves_of(curves, "transfer")
    leff = np.array([curve.length for curve in transfer]) - values["dl"]
    vds = np.array([curve.vds for curve in transfer])
    found = np.array([curve.n for curve in transfer])
    parameters = _parameters(values, [], ("n0", "a1", "a2", "l0"))
    parameters["n0"].set(value=_started(float(found.min()), *BOUNDS["n0"]))

    def function(parameters):
        p = parameters.valuesdict()
        return p["n0"] + p["a1"] * np.exp(-leff / p["l0"]) * (p["a2"] + vds) - found

    return values | _minimize(function, parameters, TERM_EVALUATIONS, "Eq. (8)", passes).params.valuesdict()


def _drain_term(p: dict, leff, vds, vsb) -> np.ndarray:
    depletion = np.sqrt(p["phi"] + vsb) - math.sqrt(p["phi"])
    sigma = (p["r0"] + p["r1"] * depletion) * leff ** (-p["m"])
    return sigma * p["v1"] * np.log((1 + vds / p["v1"]) / (1 + model.VDS_REFERENCE / p["v1"]))


def _knot(lengths: Sequence[float], length: float) -> int:
    found = np.flatnonzero(np.isclose(lengths, length, rtol=0, atol=1e-9))
    if found.size != 1:
        raise FitError(f"the curve length {length:g} um is not one of the fit lengths")
    return int(found[0])


def threshold_stage(curves: Sequence[Curve], values: dict, lengths: Sequence[float], width: float,
                    passes: list | None = None) -> dict:
    """Eq. (9) with its saturating drain term on the transfer curves, then the width and body terms."""
    transfer = _curves_of(curves, "transfer")
    index = np.array([_knot(lengths, curve.length) for curve in transfer])
    leff = np.array([curve.length for curve in transfer]) - values["dl"]
    vds = np.array([curve.vds for curve in transfer])
    found = np.array([curve.vth for curve in transfer])
    for k in range(len(lengths)):
        at = (index == k)
        if not at.any():
            raise FitError(f"no fitted transfer curve at the fit length {lengths[k]:g} um")
        values[f"vth0_{k}"] = float(found[at][np.argmin(vds[at])])
        values[f"kp_{k}"] = float(np.median([curve.kp for curve, at_knot in zip(transfer, at) if at_knot]))
        values |= {f"{name}_{k}": 0.0 for name in model.DRAIN_KNOTTED}
    parameters = _parameters(values, lengths, ("vth0", "r0", "m", "v1"))

    def function(parameters):
        p = parameters.valuesdict()
        knots = np.array([p[f"vth0_{k}"] for k in range(len(lengths))])
        return knots[index] - _drain_term(p, leff, vds, 0.0) - found

    values = values | _minimize(function, parameters, TERM_EVALUATIONS, "Eq. (9)", passes).params.valuesdict()

    # Width term, on the width curves at the shortest length, keeping the transfer width's threshold
    widths = _curves_of(curves, "width")
    first = _knot(lengths, widths[0].length)
    w = np.array([curve.width for curve in widths])
    wl = np.array([curve.length for curve in widths]) - values["dl"]
    wvds = np.array([curve.vds for curve in widths])
    wfound = np.array([curve.vth for curve in widths])
    parameters = _parameters(values, lengths, ("wvth",))

    def width_function(parameters):
        p = parameters.valuesdict()
        return p[f"vth0_{first}"] + p["wvth"] * (1 / w - 1 / width) - _drain_term(p, wl, wvds, 0.0) - wfound

    found_width = _minimize(width_function, parameters, TERM_EVALUATIONS, "width term", passes).params.valuesdict()
    values = values | {"wvth": found_width["wvth"]}
    for k in range(len(lengths)):
        values[f"vth0_{k}"] -= values["wvth"] / width

    # Body term, on the body curves
    body = _curves_of(curves, "body")
    bk = np.array([_knot(lengths, curve.length) for curve in body])
    bw = np.array([curve.width for curve in body])
    bl = np.array([curve.length for curve in body]) - values["dl"]
    bvds = np.array([curve.vds for curve in body])
    bvsb = np.array([curve.vsb for curve in body])
    bfound = np.array([curve.vth for curve in body])
    parameters = _parameters(values, lengths, ("gamma", "phi", "r1"))

    def body_function(parameters):
        p = parameters.valuesdict()
        knots = np.array([p[f"vth0_{k}"] for k in range(len(lengths))])
        shift = p["gamma"] * (np.sqrt(p["phi"] + bvsb) - math.sqrt(p["phi"]))
        return knots[bk] + p["wvth"] / bw - _drain_term(p, bl, bvds, bvsb) + shift - bfound

    found_body = _minimize(body_function, parameters, TERM_EVALUATIONS, "body term", passes).params.valuesdict()
    values = values | {name: found_body[name] for name in ("gamma", "phi", "r1")}

    # The fall of n with source-bulk bias, against each curve's own n at zero bias
    unbiased = {(curve.width, curve.vds): curve.n for curve in body if curve.vsb == 0}
    biased = [curve for curve in body if curve.vsb > 0 and (curve.width, curve.vds) in unbiased]
    if not biased:
        raise FitError("no body curve at source-bulk bias with its curve at zero bias")
    ratio = np.array([unbiased[curve.width, curve.vds] / curve.n for curve in biased])
    depletion = np.sqrt(values["phi"] + np.array([curve.vsb for curve in biased])) - math.sqrt(values["phi"])
    parameters = _parameters(values, lengths, ("nbody",))

    def swing_function(parameters):
        return 1 + parameters["nbody"].value * depletion - ratio

    found_swing = _minimize(swing_function, parameters, TERM_EVALUATIONS, "body term of n", passes).params.valuesdict()
    return values | {"nbody": found_swing["nbody"]}


# Bounds of the knots of the drain terms, which start at zero
DRAIN_KNOT_BOUNDS = (-1.0, 1.0)


def _knot_bounds(values: dict, name: str) -> tuple[float, float]:
    # Each pass holds a knot of Vth0 or the current factor within its own reach of where the pass starts it.
    value = values[name]
    if name.partition("_")[0] in model.DRAIN_KNOTTED:
        return DRAIN_KNOT_BOUNDS
    if name.startswith("vth0_"):
        return value - 0.5, value + 0.5
    return value / 20, value * 20


@dataclass(frozen=True)
class Solution:
    """The values after one pass over the points, the pass's record, the bounds it held its free parameters to
    and the Jacobian at its end, scaled as the residuals are."""
    values: dict
    record: Pass
    bounds: dict
    jacobian: np.ndarray
    cost: float


def solve(what: str, points: Points, values: dict, free: Sequence[str], temp_c: float, lengths: Sequence[float],
          count: int, tied: bool, centres: dict | None = None, prior: float = 0.0) -> Solution:
    """One pass of SciPy's trust-region solver over the points, with the Jacobian of model.Sensitivities. With
    tied, each cells' length value follows its scalar. Centres, by name, add a residual of each parameter's
    distance from its centre over prior times its bounds' span. A pass that reaches its count of function
    evaluations without converging fails."""
    free = list(free)
    centres = centres or {}
    # The first knot of a drain term follows the second, as the scalars' set is fitted from the second knot on.
    following = {f"{name}_0": f"{name}_1" for name in model.DRAIN_KNOTTED if f"{name}_1" in free}
    bounds = {name: _knot_bounds(values, name) if name.partition("_")[0] in model.KNOTTED and name[-1].isdigit()
              else BOUNDS[name] for name in free}
    low = np.array([bounds[name][0] for name in free])
    high = np.array([bounds[name][1] for name in free])
    held = np.array([index for index, name in enumerate(free) if name in centres and prior > 0], int)
    centre = np.array([centres[free[index]] for index in held])
    weight = np.array([1 / (prior * (high[index] - low[index])) for index in held])
    start = np.array([_started(values[name], *bounds[name]) for name in free])
    scale = _scale(points)
    target = np.log(points.current)
    state = {"key": None, "evaluations": 0}

    def unpack(x) -> dict:
        found = values | dict(zip(free, (float(value) for value in x)))
        if tied:
            found |= {f"{name}_cells": found[name] for name in model.TWINNED}
        found |= {first: found[second] for first, second in following.items()}
        return found

    def evaluated(x) -> model.Sensitivities:
        key = x.tobytes()
        if state["key"] != key:
            if state["key"] is not None:
                state["evaluations"] += state["sensitivities"].evaluations
            state["sensitivities"] = model.Sensitivities(_card(unpack(x), temp_c, lengths), *points.bias())
            state["key"] = key
        return state["sensitivities"]

    def function(x):
        with np.errstate(all="ignore"):
            error = (evaluated(x).log_current - target) / scale
        # A parameter set that gives no finite current is turned back by a large residual, not a crash.
        return np.concatenate([np.where(np.isfinite(error), error, 1e3), (x[held] - centre) * weight])

    def jacobian(x):
        with np.errstate(all="ignore"):
            found = evaluated(x).jacobian(free, tied) / scale[:, None]
            if following:
                firsts = evaluated(x).jacobian(list(following), tied) / scale[:, None]
                for index, second in enumerate(following.values()):
                    found[:, free.index(second)] += firsts[:, index]
        rows = np.zeros((len(held), len(free)))
        rows[np.arange(len(held)), held] = weight
        return np.vstack([np.where(np.isfinite(found), found, 0.0), rows])

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        result = least_squares(function, start, jac=jacobian, bounds=(low, high), method="trf", x_scale="jac",
                               ftol=TOLERANCE, xtol=TOLERANCE, gtol=TOLERANCE, max_nfev=count)
    if result.status <= 0:
        raise FitError(f"{what}: reached its planned count of {count} evaluations without converging")
    if not np.all(np.isfinite(result.fun)) or np.any(result.fun[:len(points)] == 1e3):
        raise FitError(f"{what}: the fit ended on a residual that is not finite")
    evaluations = state["evaluations"] + state["sensitivities"].evaluations
    found = unpack(result.x)
    ends = tuple((name, found[name], *bounds[name]) for name in free)
    record = Pass(what, int(evaluations), int(result.njev), str(result.message), ends)
    return Solution(found, record, bounds, np.asarray(result.jac), float(result.cost))


def current_stage(points: Points, values: dict, temp_c: float, lengths: Sequence[float]) -> Solution:
    """The current factor knots and the strong-inversion terms of Eq. (1), with the threshold terms held."""
    free = [f"kp_{k}" for k in range(len(lengths))] + list(CURRENT_TERMS)
    return solve("current terms", points, values, free, temp_c, lengths, CURRENT_EVALUATIONS, tied=True)


def last_pass(points: Points, values: dict, temp_c: float, lengths: Sequence[float]) -> Solution:
    """Every scalar but the body and width terms, and every knot but the first, on the points beyond the first
    fit length. The first knot of Vth0 and of the current factor keeps the value of the first stages, and the first
    knot of each drain term follows the second."""
    beyond = points.subset(points.length > lengths[0] + 1e-9)
    if not len(beyond):
        raise FitError(f"no fit point beyond the cells' length {lengths[0]:g} um")
    free = tuple(name for name in GLOBAL_TERMS if name not in LAST_HELD)
    if len(set(beyond.length.tolist())) < LENGTHS_FOR_LENGTH_TERMS:
        free = tuple(name for name in free if name not in LENGTH_TERMS)
    free = list(free) + [f"{name}_{k}" for name in model.KNOTTED for k in range(1, len(lengths))]
    centres = {name: values[name] for name in free
               if name in BOUNDS or name.partition("_")[0] in model.DRAIN_KNOTTED}
    return solve("last pass", beyond, values, free, temp_c, lengths, LAST_EVALUATIONS, tied=True, centres=centres,
                 prior=LAST_PRIOR)


# The cells' length value of the smoothing exponent is left to the constant cells' length term of the smoothing,
# which scales it alike, since with both free the pass has a direction of no change. The constant Coulomb term is
# held at zero for the same reason, and its cells' length value is left free, since the last pass may take the
# scalar to zero, where no factor on it acts.
CELL_HELD = ("smoothing_cells", "cells_coulomb_1")


def cell_pass(points: Points, values: dict, temp_c: float, lengths: Sequence[float]) -> Solution:
    """The cells' length terms and values on the points at the first knot, with every other parameter held."""
    at = points.subset(np.isclose(points.length, lengths[0], rtol=0, atol=1e-9))
    if not len(at):
        raise FitError(f"no fit point at the cells' length {lengths[0]:g} um")
    free = [name for name in model.CELLS if name not in CELL_HELD]
    centres = {name: values[name.removesuffix("_cells")] if name in model.TWINS else 0.0 for name in free}
    return solve("cells' length pass", at, values, free, temp_c, lengths, CELL_EVALUATIONS, tied=False,
                 centres=centres, prior=CELL_PRIOR)


def standard_errors(solution: Solution, points: int) -> dict:
    """Standard errors of a pass's free parameters from its Jacobian, as lmfit takes them, scaled by the reduced
    chi-square. A parameter on a bound, where the covariance does not hold, has none."""
    names = list(solution.bounds)
    found = {name: None for name in names}
    freedom = points - len(names)
    if freedom <= 0:
        return found
    try:
        covariance = np.linalg.inv(solution.jacobian.T @ solution.jacobian) * (2 * solution.cost / freedom)
    except np.linalg.LinAlgError:
        return found
    for index, name in enumerate(names):
        low, high = solution.bounds[name]
        value = solution.values[name]
        variance = covariance[index, index]
        if math.isfinite(variance) and variance >= 0 and not np.isclose(value, low, rtol=1e-9, atol=0) \
                and not np.isclose(value, high, rtol=1e-9, atol=0):
            found[name] = float(math.sqrt(variance))
    return found


@dataclass(frozen=True)
class Bound:
    """A parameter that ended near a bound of its last pass, with its distance as a share of the bounds' span."""
    name: str
    value: float
    low: float
    high: float
    distance: float


def _card_order(name: str) -> tuple:
    # Scalars in the card's order, then the knots of Vth0 and of the current factor, each by length
    if name in model.SCALARS:
        return (model.SCALARS.index(name), 0)
    head, _, index = name.rpartition("_")
    return (len(model.SCALARS) + model.KNOTTED.index(head), int(index))


def near_bounds(passes: Sequence[Pass]) -> list[Bound]:
    """Parameters that ended within BOUND_SHARE of their bounds' span from a bound, each judged at the end of the
    last pass that freed it, in the order of the card."""
    last = {}
    for one in passes:
        for name, value, low, high in one.ends:
            last[name] = (value, low, high)
    found = []
    for name, (value, low, high) in last.items():
        # Bounds of one sign on both sides, such as a current factor's twentieth to twentyfold, are spans of
        # ratios, so the distance is taken on the logarithm there.
        at, below, above = (math.log(one) for one in (value, low, high)) if low > 0 else (value, low, high)
        distance = max(min(at - below, above - at), 0.0) / (above - below)
        if distance < BOUND_SHARE:
            found.append(Bound(name, value, low, high, distance))
    return sorted(found, key=lambda one: _card_order(one.name))


@dataclass(frozen=True)
class Result:
    """The fit of one device at one corner, with its held-out points and the CPU time it took."""
    card: model.Card
    stderr: dict
    curves: tuple[Curve, ...]
    passes: tuple[Pass, ...]
    bounds: tuple[Bound, ...]
    fitted: Points
    held_out: Points
    fitted_current: np.ndarray
    held_out_current: np.ndarray
    seconds: float
    left_to_leakage: int = 0

    @property
    def evaluations(self) -> int:
        return sum(one.evaluations for one in self.passes)


def combine(parts: Sequence[Points]) -> Points:
    return Points(**{name: np.concatenate([getattr(part, name) for part in parts]) for name in ARRAYS},
                  held={name: np.concatenate([part.held[name] for part in parts]) for name in CLASSES})


def channel_points(points: Points, leakage: np.ndarray, floor: float = threshold.FLOOR) -> tuple[Points, np.ndarray]:
    """The points with PSP's current less the drain leakage, which the channel current of Eq. (1) is fitted to,
    and the points at or above the floor where the channel carries enough of PSP's current to be fitted."""
    channel = dataclasses.replace(points, current=points.current - leakage)
    carried = (points.current >= floor) & (channel.current >= floor) \
        & (channel.current >= CHANNEL_SHARE * points.current)
    return channel, carried


def channel_sets(points: Points, leakage: np.ndarray, first_length: float,
                 cells_floor: float) -> tuple[Points, np.ndarray, np.ndarray]:
    """The channel points, those that every stage fits, and those that the cells' length pass fits, which adds the
    points at the first fit length down to cells_floor."""
    channel, carried = channel_points(points, leakage)
    _, deep = channel_points(points, leakage, cells_floor)
    first = np.isclose(points.length, first_length, rtol=0, atol=1e-9)
    return channel, carried, carried | (deep & first)


def on_grid(points: Points, vg_step: float | None, vd_step: float | None) -> np.ndarray:
    """The points of the gate sweeps whose gate voltage, and of the output sweep whose drain voltage, lies on the
    fit's grid, a whole multiple of its step."""
    def on(values, step):
        if step is None:
            return np.ones(len(values), bool)
        ratio = values / step
        return np.abs(ratio - np.round(ratio)) < 1e-6

    output = points.kind == "output"
    return np.where(output, on(points.vds, vd_step), on(points.vgs, vg_step))


def stage_points(points: Points, body_vd: Sequence[float]) -> Points:
    """The points that the stages before the cells' length pass take: the body sweep at the drain biases of
    body_vd alone, and every point of the other sweeps."""
    body = points.kind == "body"
    listed = np.isclose(points.vds[:, None], np.asarray(body_vd, float)[None, :], rtol=0, atol=1e-9).any(axis=1)
    staged = points.subset(~body | listed)
    if body.any() and not (staged.kind == "body").any():
        raise FitError(f"no fit point of the body sweep at the drain biases {', '.join(f'{v:g}' for v in body_vd)} V "
                       "that the stages before the cells' length pass take")
    return staged


def fit_device(points: Points, temp_c: float, lengths: Sequence[float], width: float, leakage: Leakage,
               vg_step: float | None = None, vd_step: float | None = None,
               body_vd: Sequence[float] | None = None, cells_floor: float = threshold.FLOOR) -> Result:
    """The paper's two stages, a last pass beyond the first fit length and the cells' length pass at it, on the
    points of the fit's grid that no class holds out, of the channel current less the fitted drain leakage. The
    held-out points judge channel and leakage together against PSP's current, as the devices bench does."""
    started = time.process_time()
    drain = model.leakage_current(leakage, temp_c, points.vgs, points.vds, points.vsb, points.width,
                                  *points.geometry())
    taken = ~points.unseen & on_grid(points, vg_step, vd_step)

    # The cells draw their transistors with several fingers, and the bench judges an instance's whole current down
    # to the floor. The cells' length pass therefore takes the points at the first fit length down to cells_floor,
    # the floor over the most fingers that a cell draws.
    channel, carried, channelled = channel_sets(points, drain, lengths[0], cells_floor)
    fitted = channel.subset(taken & channelled)
    if not len(fitted):
        raise FitError("no fit point above the current floor")

    # The passes take a point's current as one finger's with the kit's drain, so every fit point must be one.
    if np.any(fitted.fingers != 1) or np.any(fitted.drain_area != 0) or np.any(fitted.drain_perimeter != 0):
        raise FitError("a fit point has more than one finger or a drain geometry of its own; only held-out points "
                       "may")
    body_lengths = set(fitted.length[fitted.kind == "body"].tolist())
    if len(body_lengths) != 1 or not np.isclose(body_lengths.pop(), lengths[0], rtol=0, atol=1e-9):
        raise FitError(f"the body sweep is not at the first fit length {lengths[0]:g} um alone, where the cells' "
                       "length terms act")
    # The stages before the cells' length pass take the body sweep at the drain biases of body_vd, where the body
    # terms are fitted, so that the further drain biases that the cells' length pass needs do not outweigh the
    # other sweeps there.
    staged = channel.subset(taken & carried)
    if body_vd is not None:
        staged = stage_points(staged, body_vd)
    passes = []
    curves = first_stage(staged, temp_c, passes)
    values = swing_stage(curves, dict(START), passes)
    values = threshold_stage(curves, values, lengths, width, passes)
    values |= {f"{name}_cells": values[name] for name in model.TWINNED}
    current = current_stage(staged, values, temp_c, lengths)
    last = last_pass(staged, current.values, temp_c, lengths)
    cells = cell_pass(fitted, last.values, temp_c, lengths)
    passes += [current.record, last.record, cells.record]
    card = _card(cells.values, temp_c, lengths)
    stderr = {name: None for name in list(model.SCALARS)
              + [f"{knot}_{k}" for knot in model.KNOTTED for k in range(len(lengths))]}
    stderr |= standard_errors(last, int(np.count_nonzero(fitted.length > lengths[0] + 1e-9)))
    held_out = points.subset(points.unseen)
    return Result(card=card, stderr=stderr, curves=tuple(curves), passes=tuple(passes),
                  bounds=tuple(near_bounds(passes)), fitted=fitted, held_out=held_out,
                  fitted_current=model.drain_current(card, *fitted.bias()),
                  held_out_current=model.terminal_current(card, leakage, *held_out.bias(), *held_out.geometry()),
                  seconds=time.process_time() - started,
                  left_to_leakage=int(np.count_nonzero(~points.unseen & points.judged & ~channelled)))


# Records

def _statistics(errors: np.ndarray) -> dict:
    if not errors.size:
        return {"points": 0}
    return {"points": int(errors.size), "median": float(np.median(errors)),
            "p95": float(np.percentile(errors, 95)), "max": float(errors.max())}


def residual_table(points: Points, current: np.ndarray) -> dict:
    """Fit residuals by sweep kind and region, in % above threshold and decades below."""
    ratio = current / points.current
    above = points.above
    table = {}
    for kind in sorted(set(points.kind)):
        at = points.kind == kind
        table[kind] = {"above_pct": _statistics(100 * np.abs(ratio[at & above] - 1)),
                       "below_dec": _statistics(np.abs(np.log10(ratio[at & ~above])))}
    return table


def _parameter(value: float, stderr: float | None) -> dict:
    return {"value": float(value), "stderr": stderr}


def entry(device: str, polarity: str, result: Result, judgement: dict, fall: model.Fall) -> dict:
    card = result.card
    parameters = {}
    for name in model.SCALARS:
        source, about = model.describe(name)
        parameters[name] = _parameter(card.values[name], result.stderr.get(name)) | {"source": source,
                                                                                      "about": about}
    count = len(card.lengths)
    return {
        "device": device, "polarity": polarity, "temp_c": card.temp_c, "lengths": list(card.lengths),
        "parameters": parameters,
        "knots": {name: [_parameter(getattr(card, name)[k], result.stderr.get(f"{name}_{k}")) for k in range(count)]
                  for name in model.KNOTTED},
        "curves": [dataclasses.asdict(curve) for curve in result.curves],
        # The residuals are the channel's against PSP's current less the leakage, on the points it was fitted to.
        "fit": {"points": len(result.fitted), "left_to_leakage": result.left_to_leakage,
                "evaluations": result.evaluations,
                "message": " ".join(f"{one.name}: {one.ended}" for one in result.passes[-3:]),
                "passes": [{"name": one.name, "evaluations": one.evaluations, "iterations": one.iterations,
                            "ended": one.ended} for one in result.passes],
                "bounds": [dataclasses.asdict(one) for one in result.bounds],
                "residuals": residual_table(result.fitted, result.fitted_current)},
        "judgement": judgement,
        "output_fall": dataclasses.asdict(fall),
    }


class _Reader:
    """Reads one fit record; each failure names the file and the key."""

    def __init__(self, path):
        self.path = path

    def fail(self, keys: tuple, problem: str):
        raise FitError(f"{self.path}: key {_dotted(keys)}: {problem}")

    def find(self, data, keys: tuple):
        value = data
        for key in keys:
            if isinstance(key, int):
                found = isinstance(value, list) and key < len(value)
            else:
                found = isinstance(value, dict) and key in value
            if not found:
                self.fail(keys, "missing")
            value = value[key]
        return value

    def number(self, data, keys: tuple) -> float:
        value = self.find(data, keys)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(keys, f"{value!r} is not a number")
        if not math.isfinite(value):
            self.fail(keys, f"{value} is not finite")
        return float(value)

    def count(self, data, keys: tuple) -> int:
        value = self.find(data, keys)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            self.fail(keys, f"{value!r} is not a count")
        return value

    def items(self, data, keys: tuple) -> list:
        value = self.find(data, keys)
        if not isinstance(value, list):
            self.fail(keys, "not a list")
        return value

    def text(self, data, keys: tuple) -> str:
        value = self.find(data, keys)
        if not isinstance(value, str):
            self.fail(keys, f"{value!r} is not text")
        return value

    def stderr(self, data, keys: tuple) -> float | None:
        value = self.find(data, keys)
        if value is None:
            return None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            self.fail(keys, f"{value!r} is neither a standard error nor null")
        return float(value)


def _dotted(keys: tuple) -> str:
    text = ""
    for key in keys:
        text += f"[{key}]" if isinstance(key, int) else (f".{key}" if text else key)
    return text


@dataclass(frozen=True)
class Entry:
    """One device of a fit record as read back: its card, standard errors, fit summary and judgement."""
    device: str
    card: model.Card
    stderr: dict
    points: int
    evaluations: int
    message: str
    judgement: judge.Judgement
    fall: model.Fall
    passes: tuple[Pass, ...] = ()
    bounds: tuple[Bound, ...] = ()


def _read_card(read: _Reader, data: dict, device: str) -> model.Card:
    at = ("devices", device)
    read.find(data, at)
    lengths = tuple(read.number(data, (*at, "lengths", k)) for k in range(len(read.items(data, (*at, "lengths")))))
    knots = {name: tuple(read.number(data, (*at, "knots", name, k, "value"))
                         for k in range(len(read.items(data, (*at, "knots", name)))))
             for name in model.KNOTTED}
    values = {name: read.number(data, (*at, "parameters", name, "value")) for name in model.SCALARS}
    temp_c = read.number(data, (*at, "temp_c"))
    try:
        return model.Card(temp_c=temp_c, lengths=lengths, values=values, **knots)
    except model.ModelError as error:
        raise FitError(f"{read.path}: key {_dotted(at)}: {error}") from None


def _read_fall(read: _Reader, data: dict, at: tuple) -> model.Fall:
    fall = read.number(data, (*at, "fall"))
    if fall < 0:
        read.fail((*at, "fall"), f"{fall} is negative")
    names = ("width", "vsb", "vgs", "vds")
    if fall == 0:
        for name in names:
            if read.find(data, (*at, name)) is not None:
                read.fail((*at, name), "given where the current never falls")
        return model.Fall(0.0)
    return model.Fall(fall, *(read.number(data, (*at, name)) for name in names))


def read_entry(path, data: dict, device: str, corner: str) -> Entry:
    """One device of a fit record, every key checked; a missing or garbled key raises, naming it."""
    read = _Reader(path)
    at = ("devices", device)
    card = _read_card(read, data, device)

    stderr = {name: read.stderr(data, (*at, "parameters", name, "stderr")) for name in model.SCALARS}
    for name in model.KNOTTED:
        if len(read.items(data, (*at, "knots", name))) != len(card.lengths):
            read.fail((*at, "knots", name), f"not one knot for each of the {len(card.lengths)} lengths")
        for k in range(len(card.lengths)):
            stderr[f"{name}_{k}"] = read.stderr(data, (*at, "knots", name, k, "stderr"))

    points = read.count(data, (*at, "fit", "points"))
    evaluations = read.count(data, (*at, "fit", "evaluations"))
    message = read.text(data, (*at, "fit", "message"))
    fall = _read_fall(read, data, (*at, "output_fall"))
    passes = read_passes(read, data, (*at, "fit", "passes"))
    bounds = read_bounds(read, data, (*at, "fit", "bounds"))

    where = f"{path}: {_dotted((*at, 'judgement'))}"
    judgement = judge.Judgement.from_dict(read.find(data, (*at, "judgement")), where)
    if (judgement.device, judgement.corner) != (device, corner):
        read.fail((*at, "judgement"), f"judges {judgement.device} at {judgement.corner}, not {device} at {corner}")
    if judgement.fit_lengths != card.lengths:
        read.fail((*at, "judgement", "fit_lengths"), "not the knot lengths of the fit")
    return Entry(device, card, stderr, points, evaluations, message, judgement, fall, passes, bounds)


def read_passes(read: "_Reader", data: dict, at: tuple) -> tuple[Pass, ...]:
    found = []
    for index in range(len(read.items(data, at))):
        one = (*at, index)
        found.append(Pass(read.text(data, (*one, "name")), read.count(data, (*one, "evaluations")),
                          read.count(data, (*one, "iterations")), read.text(data, (*one, "ended"))))
    if not found:
        read.fail(at, "no pass")
    return tuple(found)


def read_bounds(read: "_Reader", data: dict, at: tuple) -> tuple[Bound, ...]:
    found = []
    for index in range(len(read.items(data, at))):
        one = (*at, index)
        name = read.text(data, (*one, "name"))
        value, low, high, distance = (read.number(data, (*one, key)) for key in ("value", "low", "high", "distance"))
        if not low < high or not 0 <= distance < BOUND_SHARE:
            read.fail((*one, "distance"), f"{distance!r} is not a distance under {BOUND_SHARE:g} between bounds "
                                          f"{low!r} and {high!r}")
        found.append(Bound(name, value, low, high, distance))
    return tuple(found)


def read_record(path) -> dict:
    """A fit record whose every device entry gives a model card; a missing or garbled key raises."""
    data = files.read_json(Path(path), FitError, "fit record", "caswing fit")
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise FitError(f"{path}: not a fit record (no devices)")
    read = _Reader(path)
    for name in data["devices"]:
        _read_card(read, data, name)
        _read_fall(read, data, ("devices", name, "output_fall"))
    return data


def card_of(path, data: dict, device: str) -> model.Card:
    """The model card of one device of a fit record read by read_record."""
    return _read_card(_Reader(path), data, device)


def save_points(path, points: Points, current: np.ndarray) -> None:
    arrays = {name: getattr(points, name) for name in ARRAYS}
    arrays |= {f"held_{name}": points.held[name] for name in CLASSES}
    with files.replacing(Path(path), "wb") as stream:
        np.savez(stream, **arrays, model=current)


def load_points(path) -> tuple[Points, np.ndarray]:
    numbers = ("length", "width", "vgs", "vds", "vsb", "current", "threshold", "drain_area", "drain_perimeter",
               "model")
    flags = tuple(f"held_{name}" for name in CLASSES)
    try:
        arrays = read_arrays(Path(path), ["kind", "fingers", *numbers, *flags])
    except SweepError as error:
        raise FitError(str(error)) from None
    shapes = {array.shape for array in arrays.values()}
    if len(shapes) != 1 or len(shapes.pop()) != 1:
        raise FitError(f"{path}: point arrays of unequal length or not one-dimensional")
    for name in numbers:
        if arrays[name].dtype.kind != "f":
            raise FitError(f"{path}: {name} has dtype {arrays[name].dtype}, expected float")
    for name in flags:
        if arrays[name].dtype.kind != "b":
            raise FitError(f"{path}: {name} has dtype {arrays[name].dtype}, expected bool")
    if arrays["kind"].dtype.kind != "U":
        raise FitError(f"{path}: kind has dtype {arrays['kind'].dtype}, expected text")
    if arrays["fingers"].dtype.kind != "i":
        raise FitError(f"{path}: fingers has dtype {arrays['fingers'].dtype}, expected integer")
    points = Points(**{name: arrays[name] for name in ARRAYS},
                    held={name: arrays[f"held_{name}"] for name in CLASSES})
    return points, arrays["model"]
