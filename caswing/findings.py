import csv
import dataclasses
import math
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from itertools import combinations
from numbers import Real
from pathlib import Path

import numpy as np

from caswing import files, series, threshold
from caswing.extract import FAILED, bias_tag
from caswing.series import SHIFT_TOLERANCE, SeriesResult
from caswing.sweep import Sweep
from caswing.swing import vector

FLOOR = threshold.FLOOR
SWING_STEP = 0.02
TEMP_LOW, TEMP_HIGH = -40.0, 125.0

# Take a step as exceeded only past this margin, because n comes back from the extraction table with four
# decimals and 1.32 - 1.30 is 0.020000000000000018 in binary.
STEP_MARGIN = 1e-9

KINDS = ("corner_order", "swing_not_monotone", "method_spread", "series_resistance", "extrapolated")

RULES: dict[str, str] = {
    "corner_order": "At the order temperature and one length, width and bias, the constant-current thresholds rise "
                    "from ff through tt to ss, and the currents at one gate voltage above 10 pA fall.",
    "swing_not_monotone": f"Along the length series at one drain bias, n does not rise and fall again, or fall and "
                          f"rise again, by more than {SWING_STEP:g}.",
    "method_spread": "The five thresholds of one curve spread by no more than {:g} mV.",
    "series_resistance": "Source plus drain resistance and dL from the common intersection of the lines of drain "
                         "voltage against mask length at constant drain current (the constant-current paper, "
                         "sections 2 and 4), per device and corner.",
    "extrapolated": f"Results lie inside the kit's characterised range of {TEMP_LOW:g} C to {TEMP_HIGH:g} C.",
}


class FindingError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    kind: str
    device: str
    corner: str
    temp_c: float
    length_um: str
    width_um: str
    bias: str
    rule: str
    measured: str

    def __post_init__(self):
        if self.kind not in KINDS:
            raise FindingError(f"kind {self.kind!r} is not one of {', '.join(KINDS)}")


@dataclass(frozen=True)
class OrderRun:
    first: int
    last: int
    worst: int


def _number(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise FindingError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise FindingError(f"{name} {value} is not finite")
    return value


def _check_corners(given: Iterable[str], order: Sequence[str]):
    given = list(given)
    if len(order) < 2:
        raise FindingError(f"an order needs at least two corners, got {list(order)}")
    if len(set(order)) != len(order):
        raise FindingError(f"corner named twice in the order {list(order)}")
    for corner in order:
        if corner not in given:
            raise FindingError(f"corner {corner} missing")
    for corner in given:
        if corner not in order:
            raise FindingError(f"corner {corner} is not in the order {', '.join(order)}")


def _array(values, name: str) -> np.ndarray:
    return vector(values, name, FindingError)


def out_of_order(values: Mapping[str, float], order: Sequence[str]) -> bool:
    _check_corners(values, order)
    numbers = [_number(values[corner], f"corner {corner}: value") for corner in order]
    return any(lower > upper for lower, upper in zip(numbers, numbers[1:]))


def count_order_faults(points: Iterable[Mapping[str, float]], order: Sequence[str]) -> int:
    return sum(out_of_order(values, order) for values in points)


def order_runs(gates: np.ndarray, currents: Mapping[str, np.ndarray], order: Sequence[str]) -> list[OrderRun]:
    gates = _array(gates, "gate voltage")
    if not (np.diff(gates) > 0).all():
        raise FindingError("gate voltage not strictly ascending")
    _check_corners(currents, order)
    rows = []
    for corner in order:
        current = _array(currents[corner], f"corner {corner}: current")
        if len(current) != len(gates):
            raise FindingError(f"corner {corner}: {len(current)} currents against {len(gates)} gate voltages")
        rows.append(current)
    table = np.array(rows)

    # Fall of each neighbouring pair, relative to the larger value
    judged = (table >= FLOOR).all(axis=0)
    before, after = table[:-1], table[1:]
    falls = ((before - after) / np.maximum(before, FLOOR)).max(axis=0)
    faulty = judged & (falls > 0)

    # Runs of consecutive faulty points
    runs = []
    first = 0
    while first < len(gates):
        if not faulty[first]:
            first += 1
            continue
        last = first
        while last + 1 < len(gates) and faulty[last + 1]:
            last += 1
        worst = first + int(np.argmax(falls[first:last + 1]))
        runs.append(OrderRun(first=first, last=last, worst=worst))
        first = last + 1
    return runs


def not_monotone(lengths: Sequence[float], values: Sequence[float],
                 step: float = SWING_STEP) -> tuple[float, float, float] | None:
    if lengths is None or values is None:
        raise FindingError("lengths or values missing")
    lengths = [_number(length, "length") for length in lengths]
    values = [_number(value, "value") for value in values]
    step = _number(step, "step")
    if len(lengths) != len(values):
        raise FindingError(f"{len(lengths)} lengths against {len(values)} values")
    if len(lengths) < 3:
        raise FindingError(f"{len(lengths)} points, at least 3 needed")
    if step < 0:
        raise FindingError(f"step {step} is negative")
    if min(lengths) <= 0:
        raise FindingError(f"length {min(lengths):g} um is not positive")
    if len(set(lengths)) != len(lengths):
        repeated = sorted(length for length in set(lengths) if lengths.count(length) > 1)
        raise FindingError(f"length {repeated[0]:g} um given twice")

    # Sort by length
    ordered = sorted(zip(lengths, values))
    lengths = [length for length, _ in ordered]
    values = [value for _, value in ordered]

    # Largest excursion, the first in length order on a tie
    largest, found = step + STEP_MARGIN, None
    for i, j, k in combinations(range(len(values)), 3):
        peak = min(values[j] - values[i], values[j] - values[k])
        dip = min(values[i] - values[j], values[k] - values[j])
        size = max(peak, dip)
        if size > largest:
            largest, found = size, (lengths[i], lengths[j], lengths[k])
    return found


def spread_past(spread_mv: float, stated_mv: float) -> bool:
    spread_mv = _number(spread_mv, "spread")
    stated_mv = _number(stated_mv, "stated spread")
    if spread_mv < 0 or stated_mv < 0:
        raise FindingError(f"spread {spread_mv:g} mV or stated spread {stated_mv:g} mV is negative")
    return spread_mv > stated_mv


def extrapolated(temp_c: float) -> bool:
    temp_c = _number(temp_c, "temperature")
    return not TEMP_LOW <= temp_c <= TEMP_HIGH


def write_csv(path: Path, findings: Sequence[Finding]) -> None:
    names = [field.name for field in dataclasses.fields(Finding)]
    with files.replacing(path, newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for finding in findings:
            row = dataclasses.asdict(finding)
            row["temp_c"] = f"{_number(finding.temp_c, 'temperature'):g}"
            writer.writerow(row[name] for name in names)


def counts(findings: Sequence[Finding]) -> dict[str, int]:
    totals = dict.fromkeys(KINDS, 0)
    for finding in findings:
        totals[finding.kind] += 1
    return totals


# Findings of the shipped sweeps and extraction tables

def _length_text(values) -> str:
    return ", ".join(f"{float(value):g}" for value in values)


def _milli(value: float) -> str:
    return f"{value * 1e3:.1f} mV"


def _micro(value: float) -> str:
    return f"{value * 1e6:.4g} uA"


def _threshold_columns(vd) -> list[tuple[float, str]]:
    return [(float(vd[0]), "constant_current_v")] + [(float(v), f"constant_current_vd{bias_tag(v)}_v") for v in vd[1:]]


def _n_columns(vd) -> list[tuple[float, str]]:
    return [(float(vd[0]), "n")] + [(float(v), f"n_vd{bias_tag(v)}") for v in vd[1:]]


def _curve_key(row: dict) -> tuple[str, str, str]:
    return row["length_um"], row["width_um"], row["vsb_v"]


def _value(row: dict, column: str) -> float | None:
    return None if row[column] == FAILED else float(row[column])


def corner_order(sweeps: Mapping[str, Sweep], rows: Mapping[str, list[dict]], order: Sequence[str]) -> list[Finding]:
    """Thresholds and currents of one sweep kind and device, compared across the sections at one temperature."""
    _check_corners(sweeps, order)
    _check_corners(rows, order)
    first = sweeps[order[0]]
    for name in order:
        sweep = sweeps[name]
        same = (sweep.kind == first.kind and sweep.device == first.device and sweep.temp == first.temp
                and np.array_equal(sweep.vg, first.vg) and np.array_equal(sweep.vd, first.vd)
                and np.array_equal(sweep.vsb, first.vsb) and np.array_equal(sweep.lengths, first.lengths)
                and np.array_equal(sweep.widths, first.widths))
        if not same:
            raise FindingError(f"the {first.kind} sweeps of {first.device} differ in kind, temperature or grid "
                               f"between {order[0]} and {name}")
    rule = RULES["corner_order"]
    corners = ", ".join(order)
    found = []

    # Thresholds rise from fast to slow
    by_key = {name: {_curve_key(row): row for row in rows[name]} for name in order}
    for key, row in by_key[order[0]].items():
        if any(key not in by_key[name] for name in order):
            raise FindingError(f"no {first.kind} row of L {key[0]} um, W {key[1]} um in every corner")
        for vd, column in _threshold_columns(first.vd):
            values = {name: _value(by_key[name][key], column) for name in order}
            if None in values.values():
                continue
            if out_of_order(values, order):
                found.append(Finding("corner_order", first.device, corners, first.temp, key[0], key[1],
                                     f"Vd {vd:g} V, Vsb {key[2]} V", rule,
                                     "constant-current threshold " + ", ".join(
                                         f"{name} {_milli(values[name])}" for name in order)))

    # Currents fall from fast to slow
    falling = tuple(reversed(order))
    for index, (length, width) in enumerate(zip(first.lengths, first.widths)):
        for body, vsb in enumerate(first.vsb):
            for k, vd in enumerate(first.vd):
                currents = {name: sweeps[name].id[index, body, k] for name in order}
                for run in order_runs(first.vg, currents, falling):
                    gates = f"Vg {first.vg[run.first]:g} to {first.vg[run.last]:g} V"
                    worst = ", ".join(f"{name} {_micro(currents[name][run.worst])}" for name in order)
                    found.append(Finding("corner_order", first.device, corners, first.temp, f"{length:g}",
                                         f"{width:g}", f"Vd {vd:g} V, Vsb {vsb:g} V, {gates}", rule,
                                         f"drain current {worst} at Vg {first.vg[run.worst]:g} V"))
    return found


def swing_not_monotone(rows: list[dict], vd) -> list[Finding]:
    """n against length at each drain bias, for the transfer rows of one device, corner and temperature."""
    if not rows:
        return []
    first = rows[0]
    found = []
    for bias, column in _n_columns(vd):
        kept = [(float(row["length_um"]), _value(row, column)) for row in rows]
        kept = [(length, value) for length, value in kept if value is not None]
        if len(kept) < 3:
            continue
        lengths, values = zip(*kept)
        excursion = not_monotone(lengths, values)
        if excursion is None:
            continue
        n = dict(kept)
        found.append(Finding("swing_not_monotone", first["device"], first["corner"], float(first["temp_c"]),
                             _length_text(excursion), first["width_um"], f"Vd {bias:g} V, Vsb {first['vsb_v']} V",
                             RULES["swing_not_monotone"],
                             "n " + ", ".join(f"{n[length]:.4f}" for length in excursion)))
    return found


def method_spread(rows: list[dict], stated_mv: float) -> list[Finding]:
    found = []
    for row in rows:
        spread = _value(row, "spread_mv")
        if spread is None or not spread_past(spread, stated_mv):
            continue
        values = ", ".join(f"{method.replace('_', ' ')} {row[f'{method}_v']}" for method in threshold.METHODS)
        found.append(Finding("method_spread", row["device"], row["corner"], float(row["temp_c"]), row["length_um"],
                             row["width_um"], f"Vd {row['vd_v']} V, Vsb {row['vsb_v']} V",
                             RULES["method_spread"].format(stated_mv),
                             f"spread {spread:.1f} mV; thresholds in V: {values}"))
    return found


def extrapolated_slices(slices: Iterable[tuple[str, str, float]]) -> list[Finding]:
    """One finding for each device, corner and temperature outside the kit's range."""
    return [Finding("extrapolated", device, corner, temp, "all", "all", "all", RULES["extrapolated"],
                    f"{temp:g} C")
            for device, corner, temp in slices if extrapolated(temp)]


def _gates(lines) -> str:
    return ", ".join(f"{line.vg:g}" for line in lines) + " V"


def series_resistance(result: SeriesResult, min_lines: int, spread_um: float) -> Finding:
    plain, added = result.plain, result.added
    lengths = _length_text(result.lengths)
    low, high = result.current_range
    bias = (f"forced Id {low * 1e6:.3g} to {high * 1e6:.3g} uA, Vd {result.vd_reached[0] * 1e3:.1f} to "
            f"{result.vd_reached[1] * 1e3:.1f} mV")
    if not plain.common:
        measured = (f"no common intersection: no {min_lines} neighbouring lines above the correlation bound meet "
                    f"within {spread_um * 1e3:g} nm")
    else:
        measured = (f"dL {plain.delta_l_um:.4f} um, Rs + Rd {plain.resistance_ohm:.1f} ohm from the lines at Vg "
                    f"{_gates(plain.used)}, spread {plain.spread_um * 1e3:.1f} nm")
        if plain.resistance_ohm < 0:
            measured += "; Rs + Rd is negative, so the intersection is not a series resistance"
        shift = result.shift_ohm
        expected = 2 * result.added_ohms
        held = abs(shift - expected) <= SHIFT_TOLERANCE * expected
        measured += (f"; {result.added_ohms:g} ohm added at source and drain moves it by {shift:.1f} ohm "
                     f"({'within' if held else 'outside'} {SHIFT_TOLERANCE:.0%} of {expected:g} ohm)")
    for status in (series.LOW_CORRELATION, series.OFF_INTERSECTION):
        chosen = [line for line in plain.lines if line.status == status]
        if chosen:
            measured += f"; lines at Vg {_gates(chosen)} {status}"
    measured += (f"; PSP's vth is {result.vth_shift * 1e3:.1f} mV higher at {result.lengths[0]:g} um than at "
                 f"{result.lengths[-1]:g} um, which the method takes as constant")
    return Finding("series_resistance", result.device, result.corner, result.temp, lengths, f"{result.width:g}",
                   bias, RULES["series_resistance"], measured)
