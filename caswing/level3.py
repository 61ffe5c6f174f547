import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caswing.pool import Job
from caswing.threshold import METHODS, ExtractionError, extract_all

RESISTANCES = (0, 10, 100, 1e3, 10e3)
W_OVER_L = 10 / 0.5
VECTOR = "@m1[id]"
POINTS = 101
PAPER_INTEGRAL_V = 0.44

class DeckError(Exception):
    pass


_PARAMETER = re.compile(r"^\.param rseries = (\S+)$", re.MULTILINE)


@dataclass(frozen=True)
class Level3Result:
    thresholds: dict[float, dict[str, float | ExtractionError]]

    def _value(self, resistance: float, method: str) -> float:
        if resistance not in self.thresholds:
            raise ExtractionError(f"no curve at {_ohms(resistance)}")
        value = self.thresholds[resistance][method]
        if isinstance(value, ExtractionError):
            raise ExtractionError(f"{method} failed at {_ohms(resistance)}: {value}")
        return value

    @property
    def integral_spread_mv(self) -> float:
        values = [self._value(resistance, "integral_function") for resistance in RESISTANCES]
        return (max(values) - min(values)) * 1e3

    @property
    def linear_shift_mv(self) -> float:
        return (self._value(0, "linear_extrapolation") - self._value(10e3, "linear_extrapolation")) * 1e3


def _ohms(resistance: float) -> str:
    if resistance >= 1e3:
        return f"{resistance / 1e3:g} kOhm"
    return f"{resistance:g} Ohm"


def job_name(resistance: float) -> str:
    return f"level3-r{resistance:g}"


def jobs(deck_path) -> list[Job]:
    deck_path = Path(deck_path)
    try:
        text = deck_path.read_text()
    except OSError as error:
        raise DeckError(f"{deck_path}: cannot read the level-3 deck ({error.strerror})") from None
    if len(_PARAMETER.findall(text)) != 1 or _PARAMETER.search(text).group(1) != "0":
        raise DeckError(f"{deck_path}: needs exactly one line `.param rseries = 0`")
    return [Job(name=job_name(resistance),
                deck=_PARAMETER.sub(f".param rseries = {resistance:g}", text),
                vectors=(VECTOR,), points=POINTS)
            for resistance in RESISTANCES]


def analyse(curves: dict[float, tuple[np.ndarray, np.ndarray]], vd: float) -> Level3Result:
    missing = [resistance for resistance in RESISTANCES if resistance not in curves]
    if missing:
        raise ExtractionError(f"no curve at {', '.join(_ohms(resistance) for resistance in missing)}")
    thresholds = {}
    for resistance in RESISTANCES:
        vg, id = curves[resistance]
        thresholds[resistance] = extract_all(vg, id, vd, W_OVER_L)
    return Level3Result(thresholds)


def analyse_results(job_list, results: dict[str, dict[str, np.ndarray]], vd: float = 0.05) -> Level3Result:
    curves = {}
    for job in job_list:
        resistance = float(_PARAMETER.search(job.deck).group(1))
        curves[resistance] = (results[job.name]["scale"], results[job.name][VECTOR])
    return analyse(curves, vd)


def table_markdown(result: Level3Result) -> str:
    names = {
        "constant_current": "constant current",
        "linear_extrapolation": "linear extrapolation",
        "second_derivative": "second derivative",
        "ratio": "ratio",
        "integral_function": "integral function",
    }
    lines = [
        "The table gives the threshold in volts by each method against the series resistance, which is the same "
        "at source and drain. The last column is the paper's value for its own method. It is printed for "
        "comparison, and nothing is gated on it.",
        "",
        "| method | " + " | ".join(_ohms(resistance) for resistance in RESISTANCES) + " | paper |",
        "|---|" + "---|" * (len(RESISTANCES) + 1),
    ]
    for method in METHODS:
        cells = []
        for resistance in RESISTANCES:
            value = result.thresholds.get(resistance, {}).get(method)
            cells.append(f"{value:.4f}" if isinstance(value, float) else "failed")
        paper = f"{PAPER_INTEGRAL_V:.2f}" if method == "integral_function" else ""
        lines.append(f"| {names[method]} | " + " | ".join(cells) + f" | {paper} |")

    lines.append("")
    for figure in ("integral_spread_mv", "linear_shift_mv"):
        try:
            lines.append(f"`{figure}` = {getattr(result, figure):.2f}")
        except ExtractionError as error:
            lines.append(f"`{figure}` failed: {error}")
        lines.append("")
    return "\n".join(lines)


def print_figures(result: Level3Result) -> None:
    spread = result.integral_spread_mv
    shift = result.linear_shift_mv
    print(f"integral_spread_mv = {spread:.2f}")
    print(f"linear_shift_mv = {shift:.2f}")
