import math
from dataclasses import dataclass, field
from numbers import Real

import numpy as np

from caswing.threshold import FLOOR, RESOLUTION

BOUND_ABOVE_PCT = 5.0
BOUND_BELOW_DEC = 0.05
# The tolerance within which two fits of the same sweeps must agree, in percentage points and decades
AGREEMENT = {"above": 0.05, "below": 0.001}
CLASSES = ("length", "width", "body", "drain", "cells", "knots")
REGIONS = ("above", "below")
KINDS = ("transfer", "width", "body", "output", "cells", "knots", "insets")
BOUNDS = {"above": BOUND_ABOVE_PCT, "below": BOUND_BELOW_DEC}
UNITS = {"above": "%", "below": " dec"}
DIGITS = {"above": 3, "below": 4}

MEETS, MISSES, NOT_JUDGED = "meets", "misses", "not judged"
STATUSES = (MEETS, MISSES, NOT_JUDGED)

POINT_TEXTS = ("device", "corner", "kind", "region")
POINT_NUMBERS = ("length", "width", "vgs", "vds", "vsb", "id_psp", "id_model", "error")
# The instance's drain geometry of each point: its finger count, and its drain area (um²) and perimeter (um) over
# the fingers, zero where the kit's subcircuit sets them
GEOMETRY = ("fingers", "drain_area", "drain_perimeter")


class JudgeError(Exception):
    pass


@dataclass(frozen=True)
class Points:
    """Bias points of one device at one corner, in magnitudes, with what holds each out of the fit.

    Width is the finger width (um) and current the instance's drain current over all its fingers. Each point has
    one finger and the kit's drain geometry unless fingers, drain_area and drain_perimeter say otherwise.
    """
    kind: np.ndarray
    length: np.ndarray
    width: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    current: np.ndarray
    threshold: np.ndarray
    held: dict = field(default_factory=dict)
    fingers: np.ndarray = None
    drain_area: np.ndarray = None
    drain_perimeter: np.ndarray = None

    def __post_init__(self):
        count = len(self.current)
        if self.fingers is None:
            object.__setattr__(self, "fingers", np.ones(count, int))
        for name in ("drain_area", "drain_perimeter"):
            if getattr(self, name) is None:
                object.__setattr__(self, name, np.zeros(count))

    def __len__(self) -> int:
        return len(self.current)

    @property
    def unseen(self) -> np.ndarray:
        return np.any([self.held[name] for name in CLASSES], axis=0)

    @property
    def judged(self) -> np.ndarray:
        return self.current >= FLOOR

    @property
    def above(self) -> np.ndarray:
        return self.vgs >= self.threshold

    def subset(self, mask: np.ndarray) -> "Points":
        arrays = {name: getattr(self, name)[mask] for name in ARRAYS}
        return Points(**arrays, held={name: flags[mask] for name, flags in self.held.items()})

    def bias(self) -> tuple[np.ndarray, ...]:
        return self.vgs, self.vds, self.vsb, self.length, self.width

    def geometry(self) -> tuple[np.ndarray, ...]:
        return self.fingers, self.drain_area, self.drain_perimeter


# The arrays of a set of points, one value a point
ARRAYS = ("kind", "length", "width", "vgs", "vds", "vsb", "current", "threshold", *GEOMETRY)


@dataclass(frozen=True)
class HeldOut:
    """The held-out points of one device at one corner, with PSP's current and the model's."""
    device: str
    corner: str
    points: Points
    model: np.ndarray


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    kind: str
    length: float
    width: float
    vgs: float
    vds: float
    vsb: float
    id_psp: float
    id_model: float
    error: float
    region: str
    fingers: int = 1

    def text(self) -> str:
        # The finger count is named only past one finger, so that the points of one-finger devices read as before.
        fingers = "" if self.fingers == 1 else f" ng {self.fingers}"
        return (f"{self.device} L {self.length:g} um W {self.width:g} um{fingers} Vgs {self.vgs:g} V "
                f"Vds {self.vds:g} V Vsb {self.vsb:g} V {self.corner}")


@dataclass(frozen=True, kw_only=True)
class Measure:
    """The worst error of a set of held-out points in one region, against its bound."""
    region: str
    judged: int
    under_floor: int
    worst_error: float | None
    worst: Point | None
    bound: float
    status: str

    def text(self) -> str:
        if self.worst is None:
            return f"no judged point ({self.under_floor} under the floor)"
        unit = UNITS[self.region]
        digits = DIGITS[self.region]
        return f"worst {self.worst_error:.{digits}f}{unit} against {self.bound:g}{unit} at {self.worst.text()}"


@dataclass(frozen=True)
class Tally(Measure):
    held: str


@dataclass(frozen=True)
class Range(Measure):
    device: str
    corner: str
    low: float
    high: float

    def key(self) -> str:
        return f"range:{self.device}/{self.corner}/L{self.low:g}-{self.high:g}/{self.region}"


@dataclass(frozen=True)
class Judgement:
    device: str
    corner: str
    fit_lengths: tuple[float, ...]
    tallies: tuple[Tally, ...]
    ranges: tuple[Range, ...]

    def tally(self, held: str, region: str) -> Tally:
        for one in self.tallies:
            if (one.held, one.region) == (held, region):
                return one
        raise JudgeError(f"{self.device} at {self.corner}: no tally of class {held!r} {region} threshold")

    def worst(self, region: str) -> Point | None:
        # Every point lies in one range, so the worst range point is the worst of the region.
        found = [one.worst for one in self.ranges if one.region == region and one.worst is not None]
        if not found:
            return None
        return min(found, key=lambda point: (-point.error, _order(point)))

    def misses(self) -> list[Range]:
        return [one for one in self.ranges if one.status == MISSES]

    def to_dict(self) -> dict:
        return {
            "device": self.device,
            "corner": self.corner,
            "fit_lengths": list(self.fit_lengths),
            "tallies": [_record_dict(one) for one in self.tallies],
            "ranges": [_record_dict(one) for one in self.ranges],
        }

    @classmethod
    def from_dict(cls, data, where: str = "judgement") -> "Judgement":
        read = _Reader(where)
        read.mapping(data, "")
        device = read.text(data, "device")
        corner = read.text(data, "corner")

        lengths = read.items(data, "fit_lengths")
        fit_lengths = tuple(read.number(lengths, index, "fit_lengths") for index in range(len(lengths)))
        if len(fit_lengths) < 2 or any(low >= high for low, high in zip(fit_lengths, fit_lengths[1:])):
            raise JudgeError(f"{where}: key fit_lengths: not two or more ascending lengths")

        tallies = []
        for index, record in enumerate(read.items(data, "tallies")):
            path = f"tallies[{index}]"
            read.mapping(record, path)
            held = read.text(record, "held", path, CLASSES)
            tallies.append(Tally(held, **read.measure(record, path)))
        found = [(one.held, one.region) for one in tallies]
        if found != [(held, region) for held in CLASSES for region in REGIONS]:
            raise JudgeError(f"{where}: key tallies: not one tally for each class and region in order")

        ranges = []
        for index, record in enumerate(read.items(data, "ranges")):
            path = f"ranges[{index}]"
            read.mapping(record, path)
            one_device = read.text(record, "device", path)
            one_corner = read.text(record, "corner", path)
            low = read.number(record, "low", path)
            high = read.number(record, "high", path)
            if (one_device, one_corner) != (device, corner):
                raise JudgeError(f"{where}: key {path}: range of {one_device} at {one_corner} in the judgement of "
                                 f"{device} at {corner}")
            if not low < high:
                raise JudgeError(f"{where}: key {path}.high: {high!r} is not above low {low!r}")
            ranges.append(Range(one_device, one_corner, low, high, **read.measure(record, path)))
        expected = [(low, high, region) for low, high in zip(fit_lengths, fit_lengths[1:]) for region in REGIONS]
        if [(one.low, one.high, one.region) for one in ranges] != expected:
            raise JudgeError(f"{where}: key ranges: not one range for each interval of fit_lengths and region in order")
        return cls(device, corner, fit_lengths, tuple(tallies), tuple(ranges))


def guard_band(one: Measure) -> tuple[bool, bool]:
    """Whether a range must stand on the pending list, and whether a row that names it is stale.

    A range must stand when its worst error lies above the bound less the agreement tolerance, and a row is stale
    when the worst error lies below the bound less twice the tolerance. On a host whose fit agrees within the
    tolerance, a listed range is then never stale and a range left off still meets its bound. A range with no
    judged point gives neither.
    """
    if one.worst_error is None:
        return False, False
    tolerance = AGREEMENT[one.region]
    return one.worst_error > one.bound - tolerance, one.worst_error < one.bound - 2 * tolerance


def _order(point: Point) -> tuple:
    # Ties between equal errors go to this order, so that the worst never depends on the order of the points.
    return (point.length, point.width, point.fingers, point.vsb, point.vds, point.vgs, point.kind, point.id_psp,
            point.id_model)


def _status(judged: int, worst_error: float | None, bound: float) -> str:
    if judged == 0:
        return NOT_JUDGED
    return MEETS if worst_error <= bound else MISSES


def _measure(region: str, found: tuple) -> dict:
    judged, under_floor, worst_error, worst = found
    bound = BOUNDS[region]
    return dict(region=region, judged=judged, under_floor=under_floor, worst_error=worst_error, worst=worst,
                bound=bound, status=_status(judged, worst_error, bound))


def _record_dict(record) -> dict:
    result = dict(vars(record))
    if record.worst is not None:
        result["worst"] = dict(vars(record.worst))
    return result


class _Reader:
    def __init__(self, where: str):
        self.where = where

    def fail(self, key: str, problem: str):
        raise JudgeError(f"{self.where}: key {key}: {problem}")

    def mapping(self, value, path: str):
        if not isinstance(value, dict):
            self.fail(path or "(top)", "not a mapping")

    def value(self, data, key, path: str = ""):
        name = f"{path}.{key}" if path else key
        if isinstance(data, list):
            name = f"{path}[{key}]"
            return data[key], name
        if key not in data:
            self.fail(name, "missing")
        return data[key], name

    def text(self, data, key: str, path: str = "", choices=None) -> str:
        value, name = self.value(data, key, path)
        if not isinstance(value, str) or not value:
            self.fail(name, f"{value!r} is not a name")
        if choices is not None and value not in choices:
            self.fail(name, f"{value!r} is not one of {', '.join(choices)}")
        return value

    def number(self, data, key, path: str = "") -> float:
        value, name = self.value(data, key, path)
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            self.fail(name, f"{value!r} is not a finite number")
        return float(value)

    def count(self, data, key: str, path: str) -> int:
        value, name = self.value(data, key, path)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            self.fail(name, f"{value!r} is not a count")
        return value

    def items(self, data, key: str) -> list:
        value, name = self.value(data, key)
        if not isinstance(value, list):
            self.fail(name, "not a list")
        return value

    def point(self, data, path: str) -> Point | None:
        value, name = self.value(data, "worst", path)
        if value is None:
            return None
        self.mapping(value, name)
        texts = {key: self.text(value, key, name) for key in POINT_TEXTS}
        numbers = {key: self.number(value, key, name) for key in POINT_NUMBERS}
        fingers = self.count(value, "fingers", name)
        if fingers < 1:
            self.fail(f"{name}.fingers", f"{fingers!r} is not a finger count")
        if texts["kind"] not in KINDS:
            self.fail(f"{name}.kind", f"{texts['kind']!r} is not one of {', '.join(KINDS)}")
        if texts["region"] not in REGIONS:
            self.fail(f"{name}.region", f"{texts['region']!r} is not one of {', '.join(REGIONS)}")
        return Point(**texts, **numbers, fingers=fingers)

    def measure(self, record: dict, path: str) -> dict:
        # The fields after the name of a tally or range, checked against each other
        region = self.text(record, "region", path, REGIONS)
        judged = self.count(record, "judged", path)
        under_floor = self.count(record, "under_floor", path)
        worst_error, _ = self.value(record, "worst_error", path)
        if worst_error is not None:
            worst_error = self.number(record, "worst_error", path)
        worst = self.point(record, path)
        bound = self.number(record, "bound", path)
        status = self.text(record, "status", path, STATUSES)

        if (worst is None) != (judged == 0) or (worst_error is None) != (judged == 0):
            self.fail(f"{path}.worst", f"a worst point and error must be given exactly when points are judged "
                                       f"({judged} judged)")
        if worst is not None and (worst.error != worst_error or worst.region != region):
            self.fail(f"{path}.worst", "error or region differs from the record's")
        if bound != BOUNDS[region]:
            self.fail(f"{path}.bound", f"{bound!r} is not the {region}-threshold bound {BOUNDS[region]:g}")
        if status != _status(judged, worst_error, bound):
            self.fail(f"{path}.status", f"{status!r} does not follow from worst error {worst_error!r} against "
                                        f"bound {bound:g}")
        return dict(region=region, judged=judged, under_floor=under_floor, worst_error=worst_error, worst=worst,
                    bound=bound, status=status)


# Checks of the held-out set

def _describe(arrays: dict, index: int) -> str:
    return (f"point {index} (L {arrays['length'][index]:g} um W {arrays['width'][index]:g} um "
            f"Vgs {arrays['vgs'][index]:g} V Vds {arrays['vds'][index]:g} V Vsb {arrays['vsb'][index]:g} V)")


def _refuse(arrays: dict, bad: np.ndarray, where: str, what: str, column: str = "", unit: str = ""):
    if bad.any():
        first = int(np.flatnonzero(bad)[0])
        value = f": {arrays[column][first]:g}{unit}" if column else ""
        raise JudgeError(f"{where}: {what} at {int(bad.sum())} of {len(bad)} points, first at "
                         f"{_describe(arrays, first)}{value}")


def _checked(held_out: HeldOut) -> dict:
    if not isinstance(held_out.device, str) or not held_out.device or not isinstance(held_out.corner, str) \
            or not held_out.corner:
        raise JudgeError(f"held-out set names no device or corner ({held_out.device!r} at {held_out.corner!r})")
    where = f"{held_out.device} at {held_out.corner}"

    # Shapes and classes
    points = held_out.points
    columns = {name: getattr(points, name) for name in ("length", "width", "vgs", "vds", "vsb", "threshold",
                                                         "drain_area", "drain_perimeter")}
    columns |= {"id_psp": points.current, "id_model": held_out.model}
    arrays = {}
    for name, column in columns.items():
        try:
            arrays[name] = np.asarray(column, dtype=float)
        except (TypeError, ValueError):
            raise JudgeError(f"{where}: {name} is not an array of numbers") from None
    arrays["kind"] = np.asarray(points.kind)
    arrays["fingers"] = np.asarray(points.fingers)
    if arrays["fingers"].dtype.kind not in "iu":
        raise JudgeError(f"{where}: fingers is {arrays['fingers'].dtype}, not an array of whole numbers")
    if not isinstance(points.held, dict):
        raise JudgeError(f"{where}: held is not a mapping of class to array")
    for name in points.held:
        if name not in CLASSES:
            raise JudgeError(f"{where}: unknown class {name!r}, expected {', '.join(CLASSES)}")
    for name in CLASSES:
        if name not in points.held:
            raise JudgeError(f"{where}: no held array for class {name!r}")
        held = np.asarray(points.held[name])
        if held.dtype != bool:
            raise JudgeError(f"{where}: held array of class {name!r} is {held.dtype}, not bool")
        arrays[f"held {name}"] = held
    sizes = {name: array.shape for name, array in arrays.items()}
    if any(len(shape) != 1 for shape in sizes.values()) or len(set(sizes.values())) > 1:
        raise JudgeError(f"{where}: arrays of unequal length or shape ("
                         + ", ".join(f"{name} {shape}" for name, shape in sizes.items()) + ")")
    if not len(arrays["length"]):
        raise JudgeError(f"{where}: no held-out points")

    # Values
    unknown = ~np.isin(arrays["kind"], KINDS)
    if unknown.any():
        first = int(np.flatnonzero(unknown)[0])
        raise JudgeError(f"{where}: kind {str(arrays['kind'][first])!r} at {_describe(arrays, first)} is not one of "
                         f"{', '.join(KINDS)}")
    _refuse(arrays, ~np.column_stack([arrays[f"held {name}"] for name in CLASSES]).any(axis=1), where,
            "held out for no class")
    for name in ("length", "width"):
        _refuse(arrays, ~(np.isfinite(arrays[name]) & (arrays[name] > 0)), where,
                f"{name} not positive and finite", name, " um")
    for name in ("vgs", "vds", "vsb"):
        _refuse(arrays, ~(np.isfinite(arrays[name]) & (arrays[name] >= 0)), where,
                f"{name} not a finite magnitude", name, " V")
    _refuse(arrays, arrays["fingers"] < 1, where, "fingers under 1", "fingers")
    for name, unit in (("drain_area", " um²"), ("drain_perimeter", " um")):
        _refuse(arrays, ~(np.isfinite(arrays[name]) & (arrays[name] >= 0)), where,
                f"{name} not zero or positive and finite", name, unit)
    _refuse(arrays, np.isnan(arrays["threshold"]), where, "threshold is NaN", "threshold", " V")
    # The sweep loader holds no sign at zero drain bias, where the current is noise around zero.
    _refuse(arrays, ~np.isfinite(arrays["id_psp"]) | ((arrays["vds"] > 0) & (arrays["id_psp"] < -RESOLUTION)),
            where, "PSP current not finite or negative", "id_psp", " A")
    # A model current of the wrong sign is judged, not refused: it is the model's miss, not a broken deck.
    _refuse(arrays, ~np.isfinite(arrays["id_model"]), where, "model current not finite", "id_model", " A")
    return arrays


def _errors(arrays: dict) -> tuple[np.ndarray, np.ndarray]:
    above = arrays["vgs"] >= arrays["threshold"]
    error = np.full(len(above), np.nan)
    judged = arrays["id_psp"] >= FLOOR
    model = arrays["id_model"][judged]
    ratio = model / arrays["id_psp"][judged]
    # Below threshold a model current at or under the resolution, zero or of the wrong sign, is taken at the
    # resolution. It has no decades of its own, and there it lies at least log10(FLOOR / RESOLUTION) = 3 decades
    # from PSP's, far past the bound.
    resolved = np.maximum(model, RESOLUTION) / arrays["id_psp"][judged]
    error[judged] = np.where(above[judged], 100 * np.abs(ratio - 1), np.abs(np.log10(resolved)))
    return above, error


def errors(held_out: HeldOut) -> tuple[np.ndarray, np.ndarray]:
    return _errors(_checked(held_out))


def _point(held_out: HeldOut, arrays: dict, index: int, error: float, region: str) -> Point:
    return Point(held_out.device, held_out.corner, str(arrays["kind"][index]),
                 *(float(arrays[name][index]) for name in ("length", "width", "vgs", "vds", "vsb", "id_psp",
                                                           "id_model")),
                 float(error), region, int(arrays["fingers"][index]))


def _group(held_out: HeldOut, arrays: dict, error: np.ndarray, member: np.ndarray, region: str) -> tuple:
    # Judged count, count under the floor, worst error and worst point of the members
    judged = member & ~np.isnan(error)
    count = int(judged.sum())
    under_floor = int((member & np.isnan(error)).sum())
    if not count:
        return 0, under_floor, None, None
    worst_error = float(error[judged].max())
    tied = [_point(held_out, arrays, index, worst_error, region)
            for index in np.flatnonzero(judged & (error == worst_error))]
    return count, under_floor, worst_error, min(tied, key=_order)


def judge(held_out: HeldOut, fit_lengths) -> Judgement:
    arrays = _checked(held_out)
    where = f"{held_out.device} at {held_out.corner}"

    # Length intervals
    try:
        edges = np.asarray(fit_lengths, dtype=float)
    except (TypeError, ValueError):
        raise JudgeError(f"{where}: fit lengths are not numbers") from None
    if edges.ndim != 1 or not (np.isfinite(edges) & (edges > 0)).all():
        raise JudgeError(f"{where}: fit lengths {list(np.ravel(edges))} are not positive finite lengths")
    edges = np.unique(edges)
    if len(edges) < 2:
        raise JudgeError(f"{where}: fewer than two fit lengths ({', '.join(f'{one:g}' for one in edges)} um)")
    _refuse(arrays, (arrays["length"] < edges[0]) | (arrays["length"] > edges[-1]), where,
            f"length outside the fit lengths {edges[0]:g} to {edges[-1]:g} um", "length", " um")
    interval = np.minimum(np.searchsorted(edges, arrays["length"], side="right") - 1, len(edges) - 2)

    above, error = _errors(arrays)
    regions = {"above": above, "below": ~above}

    tallies = []
    for held in CLASSES:
        for region in REGIONS:
            found = _group(held_out, arrays, error, arrays[f"held {held}"] & regions[region], region)
            tallies.append(Tally(held, **_measure(region, found)))

    ranges = []
    for index, (low, high) in enumerate(zip(edges, edges[1:])):
        for region in REGIONS:
            found = _group(held_out, arrays, error, (interval == index) & regions[region], region)
            ranges.append(Range(held_out.device, held_out.corner, float(low), float(high),
                                **_measure(region, found)))

    return Judgement(held_out.device, held_out.corner, tuple(float(one) for one in edges), tuple(tallies),
                     tuple(ranges))
