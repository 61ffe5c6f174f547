import argparse
import json
import sys
import warnings
from pathlib import Path

import lmfit
import numpy as np
from scipy.optimize import least_squares
from scipy.sparse import lil_matrix

from caswing import fit, model
from caswing.sweep import FIT_KINDS, Sweep

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge_model  # noqa: E402

# Every point is taken at the cells' length, where both knotted terms reduce to their value at one knot.
LENGTH = 0.13
KNOTS = (LENGTH, 2 * LENGTH)
CELL_VSB_MAX = 0.9
VDD = {"tt": 1.2, "ff": 1.32, "ss": 1.08}

# Scalars that stay at their starting value in every fit: the length terms have one length to act on.
HELD = ("theta1l", "theta2l", "dl", "m", "l0", "a1")

# A single curve cannot tell the width and body terms apart from the rest, so only these are fitted to it.
CURVE_FREE = ("theta1", "theta2", "ec", "ld", "rds", "n0", "smoothing", "ngate", "mobility_share", "r0", "v1",
              "dcharge", "coulomb", "cbulk")

FORMS = {
    "shipped": (model.drain_current, ()),
    "charge": (charge_model.drain_current, charge_model.OWN),
    "shaped": (charge_model.drain_current, charge_model.OWN + charge_model.SHAPE_TERMS),
    "field": (charge_model.drain_current, charge_model.OWN + charge_model.SHAPE_TERMS + charge_model.FIELD_TERMS),
    "split": (charge_model.drain_current, charge_model.OWN + charge_model.SHAPE_TERMS + charge_model.SATURATION_TERMS
              + charge_model.BULK_TERMS),
}

# The charge form's swing is the physical n, about half of the shipped form's fitted n.
CHARGE_START = {"n0": 1.4, "a1": -0.05, "ngate": 0.1, "theta1": 0.0, "theta2": 0.3, "ec": 15.0, "rds": 100.0,
                "mobility_share": 0.5, "smoothing": 1.8, "coulomb": 2.0, "cbulk": 0.3, "dcharge": 0.1,
                "dwidth": 0.0, "v1body": 0.0, "theta1body": 0.0}
# A single curve's fit of the charge form has local minima, so it starts from each of these and keeps the best.
CURVE_STARTS = tuple({"coulomb": coulomb, "cbulk": cbulk, "dcharge": 0.3}
                     for coulomb in (0.5, 2.0, 5.0) for cbulk in (0.1, 0.4))

# The field form starts with no theta terms and a mobility that halves at an effective field of 1 V.
FIELD_START = {"mue": 1.0, "eta": 0.5, "themu": 1.5, "theta1": 0.0, "theta2": 0.0, "theta1body": 0.0}

CHARGE_BOUNDS = {"saturation_sharp": (0.0, 1.0), "bulk_share": (0.0, 1.0), "bulk_gamma": (0.0, 2.0), "mue": (0.01, 20.0), "eta": (0.05, 2.0), "themu": (0.5, 3.0),**{name: (-5.0, 5.0) for name in charge_model.SHAPE_TERMS},"coulomb": (0.0, 20.0), "cbulk": (0.001, 5.0), "dcharge": (0.0, 10.0), "dwidth": (-0.5, 0.5),
                 "v1body": (-1.0, 1.0), "theta1body": (-2.0, 2.0)}


def load_points(build: Path, corner: str, device: str):
    parts = []
    for kind in FIT_KINDS:
        found = sorted((build / "sweeps").glob(f"{kind}-{device}-{corner}-*.npz"))
        if len(found) != 1:
            raise SystemExit(f"{build}/sweeps: {len(found)} {kind} sweeps of {device} at {corner}, one needed")
        parts.append(fit.gather(Sweep.load(found[0])))
    points = fit.combine(parts)
    return points.subset(np.isclose(points.length, LENGTH) & points.judged)


def start_values(build: Path, corner: str, device: str, form: str, saved: Path | None = None) -> dict:
    if saved is not None:
        kept = json.loads(saved.read_text())
        if form in kept:
            return kept[form]
        if form == "shaped" and "charge" in kept:
            return kept["charge"] | {name: 0.0 for name in charge_model.SHAPE_TERMS}
        if form == "field" and "shaped" in kept:
            return kept["shaped"] | FIELD_START
        if form == "split" and "shaped" in kept:
            return kept["shaped"] | {"saturation_sharp": 0.0, "bulk_share": 0.0, "bulk_gamma": kept["shaped"]["gamma"]}
    record = json.loads((build / "fit" / f"{corner}.json").read_text())
    entry = record["devices"][device]
    values = {name: entry["parameters"][name]["value"] for name in model.SCALARS}
    values["vth0"] = entry["knots"]["vth0"][0]["value"]
    values["kp"] = entry["knots"]["kp"][0]["value"]
    if form in ("charge", "shaped", "field"):
        values |= CHARGE_START | {name: 0.0 for name in charge_model.SHAPE_TERMS}
    if form == "field":
        values |= FIELD_START
    return values | {"temp_c": record["temp_c"]}


def make_card(values: dict, temp_c: float) -> model.Card:
    return model.Card(temp_c=temp_c, lengths=KNOTS, vth0=(values["vth0"],) * 2, kp=(values["kp"],) * 2,
                      values=values)


def fit_form(form: str, points, start: dict, evaluations: int, names=None, method="least_squares"):
    current, own = FORMS[form]
    parameters = lmfit.Parameters()
    for name in tuple(model.SCALARS) + own:
        low, high = CHARGE_BOUNDS.get(name) or fit.BOUNDS[name]
        free = name not in HELD and (names is None or name in names)
        parameters.add(name, value=min(max(start[name], low), high), min=low, max=high, vary=free)
    parameters.add("vth0", value=start["vth0"], min=start["vth0"] - 0.3, max=start["vth0"] + 0.3)
    parameters.add("kp", value=start["kp"], min=start["kp"] / 20, max=start["kp"] * 20)
    scale = fit._scale(points)
    temp_c = start["temp_c"]

    def residual(parameters):
        with np.errstate(all="ignore"):
            found = current(make_card(parameters.valuesdict(), temp_c), *points.bias())
            error = (np.log(found) - np.log(points.current)) / scale
        return np.where(np.isfinite(error), error, 1e3)

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        options = {"x_scale": "jac"} if method == "least_squares" else {}
        result = lmfit.minimize(residual, parameters, method=method, max_nfev=evaluations, **options)
    return make_card(result.params.valuesdict(), temp_c), result.nfev


def worst(form: str, card: model.Card, points) -> tuple[float, float]:
    current, _ = FORMS[form]
    with np.errstate(all="ignore"):
        ratio = current(card, *points.bias()) / points.current
    above = points.above
    return float(np.max(100 * np.abs(ratio[above] - 1), initial=0)), \
        float(np.max(np.abs(np.log10(ratio[~above])), initial=0))


def best(found: list[tuple[float, float]]) -> tuple[float, float]:
    """The start whose worst error is least against the devices bounds (5% above, 0.05 decade below)."""
    if not found:
        raise ValueError("no fit to choose from")
    return min(found, key=lambda pair: (max(pair[0] / 5, pair[1] / 0.05), pair))


def curves(arguments):
    points = load_points(arguments.build, arguments.corner, arguments.device)
    print(f"| W (um) | Vsb (V) | Vds (V) | form | above (%) | below (decade) |")
    print("|---|---|---|---|---|---|")
    for text in arguments.curve:
        width, vsb, vds = (float(item) for item in text.split(","))
        chosen = points.subset((points.kind == "body") & np.isclose(points.width, width)
                               & np.isclose(points.vsb, vsb) & np.isclose(points.vds, vds))
        if not len(chosen):
            raise SystemExit(f"no body curve at W {width} um, Vsb {vsb} V, Vds {vds} V")
        for form in FORMS:
            start = start_values(arguments.build, arguments.corner, arguments.device, form, arguments.start)
            found = []
            for extra in (CURVE_STARTS if form == "charge" else ({},)):
                card, _ = fit_form(form, chosen, start | extra, arguments.evaluations, CURVE_FREE, "leastsq")
                found.append(worst(form, card, chosen))
            above, below = best(found)
            print(f"| {width:g} | {vsb:g} | {vds:g} | {form} | {above:.2f} | {below:.4f} |")


def cells(arguments):
    points = load_points(arguments.build, arguments.corner, arguments.device)
    points = points.subset(points.vsb <= 1.2 + 1e-9)
    fitted = points.subset(~points.unseen)
    vdd = VDD[arguments.corner]
    unseen = points.subset(points.unseen & (points.vds <= vdd + 1e-9) & (points.vsb <= CELL_VSB_MAX + 1e-9))
    print("| form | evaluations | fit points, above (%) | below (decade) | held-out cells' points, above (%) "
          "| below (decade) |")
    print("|---|---|---|---|---|---|")
    saved = {}
    for form in arguments.form:
        start = start_values(arguments.build, arguments.corner, arguments.device, form, arguments.start)
        card, evaluations = fit_form(form, fitted, start, arguments.evaluations)
        fit_above, fit_below = worst(form, card, fitted)
        above, below = worst(form, card, unseen)
        print(f"| {form} | {evaluations} | {fit_above:.2f} | {fit_below:.4f} | {above:.2f} | {below:.4f} |")
        saved[form] = dict(card.values) | {"vth0": card.vth0[0], "kp": card.kp[0], "temp_c": card.temp_c}
    if arguments.save:
        arguments.save.write_text(json.dumps(saved, indent=1))


# Scalars of the charge form shared by every curve in the shape fit; each curve has its own Vth, n and
# current factor, and the body and width terms are held at zero since those three take their place.
SHAPE_SHARED = ("theta1", "theta2", "ec", "ld", "rds", "smoothing", "ngate", "mobility_share", "coulomb", "cbulk",
                "dcharge", "r0", "v1")
SHAPE_ZERO = ("gamma", "wvth", "nbody", "kbody", "nwidth", "wbeta", "dwidth", "r1", "v1body", "theta1body")
SHIFT_BOUND = 0.3
SWING_BOUNDS = (0.5, 2.0)
FACTOR_BOUNDS = (0.2, 5.0)


def shape(arguments):
    points = load_points(arguments.build, arguments.corner, arguments.device)
    points = points.subset((points.kind == "body") & (points.vsb <= 1.2 + 1e-9))
    keys = list(zip(np.round(points.width, 3), np.round(points.vsb, 3), np.round(points.vds, 3)))
    curves = sorted(set(keys))
    index = np.array([curves.index(key) for key in keys])
    count = len(curves)
    start = start_values(arguments.build, arguments.corner, arguments.device, "charge", arguments.start)
    start |= {name: 0.0 for name in SHAPE_ZERO}
    extra = tuple(arguments.extra)
    shared = [name for name in SHAPE_SHARED if name not in extra]
    bounds = CHARGE_BOUNDS | fit.BOUNDS

    def block(value, low, high):
        return np.full(count, value), np.full(count, low), np.full(count, high)

    blocks = [block(0.0, -SHIFT_BOUND, SHIFT_BOUND), block(1.0, *SWING_BOUNDS), block(1.0, *FACTOR_BOUNDS)]
    blocks += [block(start[name], *bounds[name]) for name in extra]
    low = np.concatenate([[bounds[name][0] for name in shared]] + [b[1] for b in blocks])
    high = np.concatenate([[bounds[name][1] for name in shared]] + [b[2] for b in blocks])
    first = np.concatenate([[start[name] for name in shared]] + [b[0] for b in blocks])
    first = np.clip(first, low + 1e-9, high - 1e-9)
    size = len(shared)

    def unpack(x):
        per_curve = [x[size + k * count:size + (k + 1) * count][index] for k in range(3 + len(extra))]
        values = dict(start) | dict(zip(shared, x[:size])) | dict(zip(extra, per_curve[3:]))
        card = make_card(values, start["temp_c"])
        return card, per_curve[:3]

    scale = fit._scale(points)

    def residual(x):
        card, (shift, swing, factor) = unpack(x)
        with np.errstate(all="ignore"):
            found = charge_model.drain_current(card, *points.bias(), shift, swing, factor)
            error = (np.log(found) - np.log(points.current)) / scale
        return np.where(np.isfinite(error), error, 1e3)

    # Each residual depends on the shared scalars and on its own curve's terms alone.
    sparsity = lil_matrix((len(points.vgs), len(first)), dtype=int)
    sparsity[:, :size] = 1
    rows = np.arange(len(points.vgs))
    for k in range(3 + len(extra)):
        sparsity[rows, size + k * count + index] = 1
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        result = least_squares(residual, first, bounds=(low, high), jac_sparsity=sparsity, x_scale="jac",
                               max_nfev=arguments.evaluations)
    card, (shift, swing, factor) = unpack(result.x)
    found = charge_model.drain_current(card, *points.bias(), shift, swing, factor)
    ratio = found / points.current
    errors = np.where(points.above, 100 * np.abs(ratio - 1), np.abs(np.log10(ratio)))
    width, vsb, vds = curves[index[np.argmax(np.where(points.above, errors, -1))]]
    print("| terms of each curve | curves | evaluations | above (%) | below (decade) | worst curve above (W, Vsb, Vds) |")
    print("|---|---|---|---|---|---|")
    print(f"| Vth, n, current factor{''.join(', ' + name for name in extra)} | {count} | {result.nfev} | "
          f"{errors[points.above].max():.2f} | {errors[~points.above].max():.4f} | {width:g}, {vsb:g}, {vds:g} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fits of the channel-current forms at the cells' length")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--device", default="sg13_lv_nmos")
    parser.add_argument("--evaluations", type=int, default=2000)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("curves", help="each form fitted to single body curves, every scalar free")
    one.add_argument("curve", nargs="+", help="W,Vsb,Vds of a body curve at L 0.13 um")
    one.add_argument("--start", type=Path, help="start from the values that `cells --save` wrote")
    one.set_defaults(run=curves)
    joint = commands.add_parser("cells", help="each form fitted to every fit point at the cells' length")
    joint.add_argument("--form", nargs="+", default=["shipped", "charge"], choices=list(FORMS))
    joint.add_argument("--save", type=Path, help="write the fitted values of each form to this file")
    joint.add_argument("--start", type=Path, help="start from the values that an earlier `cells --save` wrote")
    joint.set_defaults(run=cells)
    body = commands.add_parser("shape", help="the charge form on every body curve, shared shape, each curve with "
                                             "its own Vth, n and current factor")
    body.add_argument("--extra", nargs="*", default=[], choices=list(SHAPE_SHARED),
                      help="shared scalars that each curve takes for its own")
    body.add_argument("--start", type=Path, help="start from the values that `cells --save` wrote")
    body.set_defaults(run=shape)
    arguments = parser.parse_args(argv)
    arguments.run(arguments)


if __name__ == "__main__":
    main()
