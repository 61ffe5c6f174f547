import math

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from caswing.threshold import FLOOR, RESOLUTION, ExtractionError

MIN_POINTS = 5


def vector(values, name: str, error: type[Exception] = ExtractionError) -> np.ndarray:
    if values is None:
        raise error(f"{name} missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as problem:
        raise error(f"{name} is not numeric ({problem})") from None
    if values.ndim != 1:
        raise error(f"{name} must be a 1-D array")
    if not np.isfinite(values).all():
        raise error(f"{name} not finite")
    return values


def _number(value, name: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ExtractionError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ExtractionError(f"{name} {value} is not finite")
    return value


def swing(vg, id, vth, temp_c) -> tuple[float, float]:
    vg = vector(vg, "gate voltage")
    id = vector(id, "drain current")
    vth = _number(vth, "threshold")
    temp_c = _number(temp_c, "temperature")
    if len(vg) != len(id):
        raise ExtractionError(f"{len(vg)} gate voltages against {len(id)} currents")
    if not (id >= -RESOLUTION).all():
        raise ExtractionError("drain current negative")
    if not (np.diff(vg) > 0).all():
        raise ExtractionError("gate voltage not strictly ascending")
    if temp_c <= -zero_Celsius:
        raise ExtractionError(f"temperature {temp_c} C is at or below absolute zero")

    # Subthreshold points above the current floor
    kept = (vg < vth) & (id >= FLOOR)
    if kept.sum() < MIN_POINTS:
        raise ExtractionError(f"{kept.sum()} points between the {FLOOR:.0e} A floor and the threshold "
                              f"{vth:.4f} V, at least {MIN_POINTS} needed")

    # Least swing is the steepest rise of log10(Id) between neighbouring kept points.
    pairs = kept[:-1] & kept[1:]
    logs = np.full(len(id), np.nan)
    logs[kept] = np.log10(id[kept])
    rise = np.diff(logs) / np.diff(vg)
    steepest = rise[pairs].max() if pairs.any() else 0.0
    if steepest <= 0:
        raise ExtractionError("current does not rise below threshold")
    slope = 1 / steepest
    thermal = Boltzmann * (temp_c + zero_Celsius) / elementary_charge
    return float(slope), float(slope / (math.log(10) * thermal))


def dibl(vd, vth) -> np.ndarray:
    vd = vector(vd, "drain bias")
    vth = vector(vth, "threshold")
    if len(vd) != len(vth):
        raise ExtractionError(f"{len(vd)} drain biases against {len(vth)} thresholds")
    if len(vd) < 2:
        raise ExtractionError("DIBL needs at least two drain biases")
    if not (vd > 0).all() or not (np.diff(vd) > 0).all():
        raise ExtractionError("drain bias not positive and strictly ascending")
    return (vth[0] - vth[1:]) / (vd[1:] - vd[0])
