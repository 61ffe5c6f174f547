import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caswing import console, files, template
from caswing.pool import Job
from caswing.threshold import METHODS, ExtractionError, extract_all

RESISTANCES = (0, 10, 100, 1e3, 10e3)
W_OVER_L = 10 / 0.5
VD = 0.05
VECTOR = "@m1[id]"
POINTS = 101
PAPER_INTEGRAL_V = 0.44
FIGURES = ("integral_spread_mv", "linear_shift_mv")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Level3Result:
    thresholds: dict[float, dict[str, float | ExtractionError]]

    def _value(self, resistance: float, method: str) -> float:
        if resistance not in self.thresholds:
            raise ExtractionError(f"no curve at {ohms(resistance)}")
        value = self.thresholds[resistance][method]
        if isinstance(value, ExtractionError):
            raise ExtractionError(f"{method} failed at {ohms(resistance)}: {value}")
        return value

    @property
    def integral_spread_mv(self) -> float:
        values = [self._value(resistance, "integral_function") for resistance in RESISTANCES]
        return (max(values) - min(values)) * 1e3

    @property
    def linear_shift_mv(self) -> float:
        return (self._value(0, "linear_extrapolation") - self._value(10e3, "linear_extrapolation")) * 1e3

    def figure(self, name: str) -> float | ExtractionError:
        try:
            return getattr(self, name)
        except ExtractionError as error:
            return error


def ohms(resistance: float) -> str:
    if resistance >= 1e3:
        return f"{resistance / 1e3:g} kOhm"
    return f"{resistance:g} Ohm"


def job_name(resistance: float) -> str:
    return f"level3-r{resistance:g}"


def jobs() -> list[Job]:
    return [Job(name=job_name(resistance), deck=template.render("level3.sp.j2", rseries=f"{resistance:g}"),
                vectors=(VECTOR,), points=POINTS, labels={"resistance_ohm": resistance})
            for resistance in RESISTANCES]


def analyse(curves: dict[float, tuple[np.ndarray, np.ndarray]], vd: float) -> Level3Result:
    missing = [resistance for resistance in RESISTANCES if resistance not in curves]
    if missing:
        raise ExtractionError(f"no curve at {', '.join(ohms(resistance) for resistance in missing)}")
    thresholds = {}
    for resistance in RESISTANCES:
        vg, id = curves[resistance]
        thresholds[resistance] = extract_all(vg, id, vd, W_OVER_L)
    return Level3Result(thresholds)


def analyse_results(job_list, results: dict[str, dict[str, np.ndarray]], vd: float = VD) -> Level3Result:
    curves = {}
    for job in job_list:
        curves[job.labels["resistance_ohm"]] = (results[job.name]["scale"], results[job.name][VECTOR])
    return analyse(curves, vd)


def write_results(path: Path, result: Level3Result) -> None:
    thresholds = []
    for resistance in RESISTANCES:
        for method in METHODS:
            value = result.thresholds[resistance][method]
            entry = {"resistance_ohm": float(resistance), "method": method}
            if isinstance(value, ExtractionError):
                entry["failed"] = str(value)
            else:
                entry["threshold_v"] = float(value)
            thresholds.append(entry)
    figures = {}
    for name in FIGURES:
        value = result.figure(name)
        figures[name] = {"failed": str(value)} if isinstance(value, ExtractionError) else {"value": float(value)}
    data = {"vd_v": VD, "w_over_l": W_OVER_L, "paper_integral_v": PAPER_INTEGRAL_V,
            "resistances_ohm": [float(resistance) for resistance in RESISTANCES], "methods": list(METHODS),
            "thresholds": thresholds, "figures": figures}
    files.write_text(path, json.dumps(data, indent=1) + "\n")


def read_results(path: Path) -> Level3Result:
    path = Path(path)
    data = files.read_json(path, BenchError, "level-3 result", "caswing bench level3")

    def fail(reason: str) -> BenchError:
        return BenchError(f"{path}: {reason}")

    if not isinstance(data, dict) or not isinstance(data.get("thresholds"), list) \
            or not isinstance(data.get("figures"), dict):
        raise fail("needs a thresholds list and a figures table")

    thresholds: dict[float, dict[str, float | ExtractionError]] = {resistance: {} for resistance in RESISTANCES}
    for number, entry in enumerate(data["thresholds"], 1):
        if not isinstance(entry, dict) or entry.get("method") not in METHODS \
                or not _finite(entry.get("resistance_ohm")) or entry["resistance_ohm"] not in RESISTANCES:
            raise fail(f"threshold entry {number} names no known method and resistance")
        resistance, method = entry["resistance_ohm"], entry["method"]
        if method in thresholds[resistance]:
            raise fail(f"{method} at {ohms(resistance)} appears twice")
        if set(entry) == {"resistance_ohm", "method", "threshold_v"} and _finite(entry["threshold_v"]):
            thresholds[resistance][method] = float(entry["threshold_v"])
        elif set(entry) == {"resistance_ohm", "method", "failed"} and isinstance(entry["failed"], str):
            thresholds[resistance][method] = ExtractionError(entry["failed"])
        else:
            raise fail(f"{method} at {ohms(resistance)} has neither a finite threshold_v nor a failed reason")
    for resistance in RESISTANCES:
        missing = [method for method in METHODS if method not in thresholds[resistance]]
        if missing:
            raise fail(f"no {', '.join(missing)} at {ohms(resistance)}")
    result = Level3Result({resistance: {method: thresholds[resistance][method] for method in METHODS}
                           for resistance in RESISTANCES})

    # The figures must follow from the thresholds beside them.
    for name in FIGURES:
        stored = data["figures"].get(name)
        value = result.figure(name)
        if isinstance(value, ExtractionError):
            agrees = stored == {"failed": str(value)}
        else:
            agrees = isinstance(stored, dict) and set(stored) == {"value"} and _finite(stored["value"]) \
                and math.isclose(stored["value"], value, rel_tol=0, abs_tol=1e-9)
        if not agrees:
            raise fail(f"{name} does not follow from the thresholds")
    return result


def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def print_figures(result: Level3Result) -> None:
    spread = result.integral_spread_mv
    shift = result.linear_shift_mv
    console.say(f"integral_spread_mv = {spread:.2f}")
    console.say(f"linear_shift_mv = {shift:.2f}")
