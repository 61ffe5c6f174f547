import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caswing import console, files, findings, threshold
from caswing.plan import Corner, Device, Plan
from caswing.sweep import Sweep

REFERENCE_LENGTH = 0.13
REFERENCE_WIDTH = 1.0
ON_BIAS = 1.2

# Fast to slow: thresholds rise along this order and currents fall.
ORDER = ("ff", "tt", "ss")
FIGURE = "order_faults"


class SectionsError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One bias of the reference device at which the three sections are compared."""
    device: str
    quantity: str
    vd: float
    values: dict[str, float]

    @property
    def rising(self) -> tuple[str, ...]:
        return ORDER if self.quantity == "threshold" else tuple(reversed(ORDER))

    @property
    def in_order(self) -> bool:
        return not findings.out_of_order(self.values, self.rising)

    @property
    def label(self) -> str:
        if self.quantity == "threshold":
            return f"constant-current threshold at Vd {self.vd:g} V"
        return f"on-current at Vg = Vd = {self.vd:g} V"


@dataclass(frozen=True)
class SectionsResult:
    temp: float
    points: tuple[Point, ...]

    @property
    def order_faults(self) -> int:
        return sum(not point.in_order for point in self.points)


def check_corners(corners: tuple[Corner, ...], temp: float) -> dict[str, Corner]:
    named = {corner.name: corner for corner in corners}
    missing = [name for name in ORDER if name not in named]
    if missing:
        raise SectionsError(f"the plan has no corner {', '.join(missing)}, and the order check needs "
                            f"{', '.join(ORDER)}")
    off = [corner.name for corner in corners if corner.temp != temp]
    if off:
        raise SectionsError(f"corner {', '.join(off)} is not at the order temperature {temp:g} C")
    return {name: named[name] for name in ORDER}


def _grid_index(values: np.ndarray, value: float, what: str, device: str) -> int:
    found = np.flatnonzero(np.isclose(values, value, rtol=0, atol=1e-9))
    if found.size != 1:
        raise SectionsError(f"{device}: the transfer sweep has no {what} of {value:g} V, and the order check "
                            "needs it")
    return int(found[0])


def reference_points(device: Device, sweeps: dict[str, Sweep]) -> list[Point]:
    """The constant-current threshold at every drain bias and the on-current, by section."""
    thresholds: dict[int, dict[str, float]] = {}
    currents: dict[str, float] = {}
    for name in ORDER:
        sweep = sweeps[name]
        index = sweep.index(REFERENCE_LENGTH, REFERENCE_WIDTH)
        for k, vd in enumerate(sweep.vd):
            try:
                value = threshold.constant_current(sweep.vg, sweep.id[index, 0, k], float(vd),
                                                   REFERENCE_WIDTH / REFERENCE_LENGTH)
            except threshold.ExtractionError as error:
                raise SectionsError(f"{device.name} {name}: no constant-current threshold at Vd {vd:g} V "
                                    f"({error})") from None
            thresholds.setdefault(k, {})[name] = value
        gate = _grid_index(sweep.vg, ON_BIAS, "gate voltage", device.name)
        drain = _grid_index(sweep.vd, ON_BIAS, "drain bias", device.name)
        currents[name] = float(sweep.id[index, 0, drain, gate])

    vd = sweeps[ORDER[0]].vd
    points = [Point(device.name, "threshold", float(vd[k]), values) for k, values in sorted(thresholds.items())]
    points.append(Point(device.name, "on_current", ON_BIAS, currents))
    return points


def write_results(path: Path, result: SectionsResult) -> None:
    data = {
        "temp_c": result.temp,
        "order": list(ORDER),
        "points": [{"device": p.device, "quantity": p.quantity, "vd_v": p.vd, "values": p.values}
                   for p in result.points],
        FIGURE: result.order_faults,
    }
    files.write_text(path, json.dumps(data, indent=1) + "\n")


def read_results(path: Path) -> SectionsResult:
    path = Path(path)
    data = files.read_json(path, SectionsError, "sections result", "caswing bench sections")

    def fail(reason: str) -> SectionsError:
        return SectionsError(f"{path}: {reason}")

    if not isinstance(data, dict) or set(data) != {"temp_c", "order", "points", FIGURE}:
        raise fail(f"needs exactly temp_c, order, points and {FIGURE}")
    if data["order"] != list(ORDER) or not _finite(data["temp_c"]) or not isinstance(data["points"], list):
        raise fail(f"order must be {', '.join(ORDER)}, with a finite temp_c and a list of points")
    points = []
    for number, entry in enumerate(data["points"], 1):
        if not isinstance(entry, dict) or set(entry) != {"device", "quantity", "vd_v", "values"} \
                or not isinstance(entry["device"], str) or entry["quantity"] not in ("threshold", "on_current") \
                or not _finite(entry["vd_v"]) or not isinstance(entry["values"], dict) \
                or sorted(entry["values"]) != sorted(ORDER) \
                or not all(_finite(value) for value in entry["values"].values()):
            raise fail(f"point {number} is not a device, quantity, vd_v and a finite value for each of "
                       f"{', '.join(ORDER)}")
        points.append(Point(entry["device"], entry["quantity"], float(entry["vd_v"]),
                            {name: float(entry["values"][name]) for name in ORDER}))
    if not points:
        raise fail("holds no point")
    result = SectionsResult(float(data["temp_c"]), tuple(points))
    if data[FIGURE] != result.order_faults:
        raise fail(f"{FIGURE} {data[FIGURE]!r} does not follow from the points")
    return result


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def print_figures(result: SectionsResult) -> None:
    console.say(f"{FIGURE} = {result.order_faults}")
