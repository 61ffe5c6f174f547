import csv
import dataclasses
import math
import re
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from itertools import combinations
from numbers import Real
from pathlib import Path

import numpy as np

from caswing import files, judge, series, threshold
from caswing.extract import FAILED, bias_tag
from caswing.series import OWN_TOLERANCE, SHIFT_TOLERANCE, SeriesResult
from caswing.sweep import Sweep
from caswing.swing import vector

FLOOR = threshold.FLOOR
SWING_STEP = 0.02
TEMP_LOW, TEMP_HIGH = -40.0, 125.0

# Take a step as exceeded only past this margin, because n comes back from the extraction table with four
# decimals and 1.32 - 1.30 is 0.020000000000000018 in binary.
STEP_MARGIN = 1e-9

KINDS = ("corner_order", "swing_not_monotone", "method_spread", "series_resistance", "model_misses",
         "extrapolated")

RULES: dict[str, str] = {
    "corner_order": "At the order temperature and one length, width and bias, the constant-current thresholds rise "
                    "from ff through tt to ss, and the currents at one gate voltage above 10 pA fall.",
    "swing_not_monotone": f"Along the length series at one drain bias, n does not rise and fall again, or fall and "
                          f"rise again, by more than {SWING_STEP:g}.",
    "method_spread": "The five thresholds of one curve spread by no more than {:g} mV.",
    "series_resistance": "Source plus drain resistance and dL from the common intersection of the lines of drain "
                         "voltage against mask length at constant drain current (the constant-current paper, "
                         "sections 2 and 4), per device and corner. A regression more than "
                         f"{OWN_TOLERANCE:.0%} from PSP's own Rs + Rd misses it and gives no series resistance.",
    "model_misses": f"In each device range (device, corner, length interval and region), the model's drain current "
                    f"on held-out points lies within {judge.BOUND_ABOVE_PCT:g}% of PSP's above threshold and within "
                    f"{judge.BOUND_BELOW_DEC:g} decades of it below threshold.",
    "extrapolated": f"Results lie inside the kit's characterised range of {TEMP_LOW:g} C to {TEMP_HIGH:g} C.",
}


# Each model-misses finding states the rule of its own region, so that its group holds one unit.
MISS_RULES: dict[str, str] = {
    "above": f"Above threshold, the model's drain current on the held-out points of one device range lies within "
             f"{judge.BOUND_ABOVE_PCT:g}% of PSP's.",
    "below": f"Below threshold, the model's drain current on the held-out points of one device range lies within "
             f"{judge.BOUND_BELOW_DEC:g} decades of PSP's, over the points above the {FLOOR * 1e12:g} pA floor.",
}


@dataclass(frozen=True)
class Measure:
    label: str
    digits: int


# The value of each finding and the largest of its group. Series resistance has none, because it is one
# finding a device and corner already, and the summary lists each.
MEASURES: dict[str, Measure | None] = {
    "corner_order": Measure("largest fall (%)", 2),
    "swing_not_monotone": Measure("largest excursion of n", 4),
    "method_spread": Measure("largest spread (mV)", 1),
    "series_resistance": None,
    "model_misses": Measure("largest worst error", 4),
    "extrapolated": Measure(f"largest distance outside {TEMP_LOW:g} to {TEMP_HIGH:g} C (C)", 1),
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
    value: float | None = None

    def __post_init__(self):
        if self.kind not in KINDS:
            raise FindingError(f"kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.value is not None:
            _number(self.value, f"{self.name}: value")

    @property
    def name(self) -> str:
        temp = f"{self.temp_c:g}" if isinstance(self.temp_c, Real) else repr(self.temp_c)
        return f"{self.kind} finding of {self.device}, {self.corner}, {temp} C"

    @property
    def place(self) -> str:
        parts = [f"L {self.length_um} um" if self.length_um != "all" else "",
                 f"W {self.width_um} um" if self.width_um != "all" else "",
                 self.bias if self.bias != "all" else ""]
        return ", ".join(part for part in parts if part) or "all"


@dataclass(frozen=True)
class Group:
    kind: str
    device: str
    corner: str
    temp_c: float
    rule: str
    lengths: str
    widths: str
    bias: str
    count: int
    largest: float | None
    worst: Finding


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
            row["value"] = "" if finding.value is None else f"{finding.value:.6g}"
            writer.writerow(row[name] for name in names)


def counts(findings: Sequence[Finding]) -> dict[str, int]:
    totals = dict.fromkeys(KINDS, 0)
    for finding in findings:
        totals[finding.kind] += 1
    return totals


# Groups of findings

NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
BIAS_PART = re.compile(rf"(?P<name>[A-Za-z][A-Za-z ]*?) (?P<low>{NUMBER})(?: to (?P<high>{NUMBER}))? (?P<unit>\w+)")


def _range(low: float, high: float) -> str:
    return f"{low:g}" if low == high else f"{low:g} to {high:g}"


def _span(found: Sequence[Finding], field: str) -> str:
    texts = [getattr(finding, field) for finding in found]
    if "all" in texts:
        return "all"

    # A list of values, each a number or an interval "low to high"
    numbers = []
    for finding, text in zip(found, texts):
        try:
            numbers += [float(end) for part in text.split(", ") for end in part.split(" to ", 1)]
        except ValueError:
            raise FindingError(f"{finding.name}: {field} {text!r} is not a list of numbers") from None
    return _range(min(numbers), max(numbers))


def _bias_span(found: Sequence[Finding]) -> str:
    if any(finding.bias == "all" for finding in found):
        return "all"

    # Lowest and highest of each named bias, in the order first given
    spans: dict[str, list] = {}
    for finding in found:
        for part in finding.bias.split(", "):
            matched = BIAS_PART.fullmatch(part)
            if not matched:
                raise FindingError(f"{finding.name}: bias {finding.bias!r} is not a list of name, value and unit")
            name, unit = matched["name"], matched["unit"]
            low = float(matched["low"])
            high = float(matched["high"] or matched["low"])
            if name not in spans:
                spans[name] = [low, high, unit]
            elif spans[name][2] != unit:
                raise FindingError(f"{finding.name}: {name} in {unit} against {spans[name][2]} in another finding")
            else:
                spans[name][0] = min(spans[name][0], low)
                spans[name][1] = max(spans[name][1], high)
    return ", ".join(f"{name} {_range(low, high)} {unit}" for name, (low, high, unit) in spans.items())


def _group(found: Sequence[Finding]) -> Group:
    first = found[0]
    if MEASURES[first.kind] is None:
        return Group(first.kind, first.device, first.corner, first.temp_c, first.rule, first.length_um,
                     first.width_um, first.bias, 1, None, first)

    # Largest value, the first on a tie
    worst = first
    for finding in found[1:]:
        if finding.value > worst.value:
            worst = finding
    return Group(first.kind, first.device, first.corner, first.temp_c, first.rule, _span(found, "length_um"),
                 _span(found, "width_um"), _bias_span(found), len(found), worst.value, worst)


def group(found: Sequence[Finding]) -> list[Group]:
    """Findings of one kind, device, corner, temperature and rule, in the order of their first finding."""
    members: dict[tuple, list[Finding]] = {}
    for index, finding in enumerate(found):
        key = (finding.kind, finding.device, finding.corner, _number(finding.temp_c, f"{finding.name}: temperature"),
               finding.rule)
        if MEASURES[finding.kind] is None:
            key += (index,)
        elif finding.value is None:
            raise FindingError(f"{finding.name}, {finding.place}: value missing")
        members.setdefault(key, []).append(finding)
    return [_group(chosen) for chosen in members.values()]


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


def _largest_fall(values: Sequence[float]) -> float:
    """Largest fall between neighbours of a series that should rise, in % of the higher value."""
    return 100 * max((before - after) / max(abs(before), FLOOR) for before, after in zip(values, values[1:]))


def _excursion(values: Sequence[float]) -> float:
    first, middle, last = values
    return max(min(middle - first, middle - last), min(first - middle, last - middle))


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
                                         f"{name} {_milli(values[name])}" for name in order),
                                     _largest_fall([values[name] for name in order])))

    # Currents fall from fast to slow
    falling = tuple(reversed(order))
    for index, (length, width) in enumerate(zip(first.lengths, first.widths)):
        for body, vsb in enumerate(first.vsb):
            for k, vd in enumerate(first.vd):
                currents = {name: sweeps[name].id[index, body, k] for name in order}
                for run in order_runs(first.vg, currents, falling):
                    gates = f"Vg {first.vg[run.first]:g} to {first.vg[run.last]:g} V"
                    worst = ", ".join(f"{name} {_micro(currents[name][run.worst])}" for name in order)
                    fall = _largest_fall([float(currents[name][run.worst]) for name in falling])
                    found.append(Finding("corner_order", first.device, corners, first.temp, f"{length:g}",
                                         f"{width:g}", f"Vd {vd:g} V, Vsb {vsb:g} V, {gates}", rule,
                                         f"drain current {worst} at Vg {first.vg[run.worst]:g} V", fall))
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
                             "n " + ", ".join(f"{n[length]:.4f}" for length in excursion),
                             _excursion([n[length] for length in excursion])))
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
                             f"spread {spread:.1f} mV; thresholds in V: {values}", spread))
    return found


def extrapolated_slices(slices: Iterable[tuple[str, str, float]]) -> list[Finding]:
    """One finding for each device, corner and temperature outside the kit's range."""
    return [Finding("extrapolated", device, corner, temp, "all", "all", "all", RULES["extrapolated"],
                    f"{temp:g} C", max(TEMP_LOW - temp, temp - TEMP_HIGH))
            for device, corner, temp in slices if extrapolated(temp)]


def _gates(lines) -> str:
    return ", ".join(f"{line.vg:g}" for line in lines) + " V"


def series_resistance(result: SeriesResult, min_lines: int, spread_um: float) -> Finding:
    plain, own = result.plain, result.own
    lengths = _length_text(result.lengths)
    low, high = result.current_range
    bias = (f"forced Id {low * 1e6:.3g} to {high * 1e6:.3g} uA, Vd {result.vd_reached[0] * 1e3:.1f} to "
            f"{result.vd_reached[1] * 1e3:.1f} mV")
    taken = "the gate voltages used" if plain.common else "every gate voltage"
    own_lengths = " and ".join(f"{length:g}" for length in own.lengths)
    psp = (f"PSP's own Rs + Rd {own.mean_ohm:.1f} ohm, the mean of {own.low_ohm:.1f} to {own.high_ohm:.1f} ohm over "
           f"{taken} at L {own_lengths} um, from the drop in Vd/Id with {own.multiplier} at 0")
    if not plain.common:
        measured = (f"no common intersection: no {min_lines} neighbouring lines above the correlation bound meet "
                    f"within {spread_um * 1e3:g} nm; {psp}")
    elif result.meets_own:
        measured = (f"dL {plain.delta_l_um:.4f} um, Rs + Rd {plain.resistance_ohm:.1f} ohm from the lines at Vg "
                    f"{_gates(plain.used)}, spread {plain.spread_um * 1e3:.1f} nm; {psp}; the regression lies "
                    f"{result.own_error:+.1%} from it, within {OWN_TOLERANCE:.0%}")
    else:
        measured = (f"the regression misses PSP's own Rs + Rd, so it gives no series resistance: the lines at Vg "
                    f"{_gates(plain.used)} meet at {plain.resistance_ohm:.1f} ohm and dL {plain.delta_l_um:.4f} um, "
                    f"spread {plain.spread_um * 1e3:.1f} nm, against {psp}, {result.own_error:+.1%} from it and "
                    f"outside {OWN_TOLERANCE:.0%}")
    if plain.common:
        shift = result.shift_ohm
        expected = 2 * result.added_ohms
        held = abs(shift - expected) <= SHIFT_TOLERANCE * expected
        measured += (f"; {result.added_ohms:g} ohm added at source and drain moves the regression by {shift:.1f} "
                     f"ohm ({'within' if held else 'outside'} {SHIFT_TOLERANCE:.0%} of {expected:g} ohm)")
    for status in (series.LOW_CORRELATION, series.OFF_INTERSECTION):
        chosen = [line for line in plain.lines if line.status == status]
        if chosen:
            measured += f"; lines at Vg {_gates(chosen)} {status}"
    measured += (f"; PSP's vth is {result.vth_shift * 1e3:.1f} mV higher at {result.lengths[0]:g} um than at "
                 f"{result.lengths[-1]:g} um, which the method takes as constant")
    return Finding("series_resistance", result.device, result.corner, result.temp, lengths, f"{result.width:g}",
                   bias, RULES["series_resistance"], measured)


def miss_region(rule: str) -> str:
    for region, text in MISS_RULES.items():
        if text == rule:
            return region
    raise FindingError(f"model-misses rule {rule!r} names no region")


def model_misses(judgement: judge.Judgement, temp_c: float) -> list[Finding]:
    """One finding for each device range of a judgement whose worst held-out error is past its bound."""
    found = []
    for chosen in judgement.misses():
        point = chosen.worst
        unit, digits = judge.UNITS[chosen.region], judge.DIGITS[chosen.region]
        measured = (f"worst error {chosen.worst_error:.{digits}f}{unit} against {chosen.bound:g}{unit} {chosen.region} "
                    f"threshold in L {chosen.low:g} to {chosen.high:g} um, at {point.text()} ({point.kind} sweep), "
                    f"PSP {point.id_psp:.4g} A, model {point.id_model:.4g} A; {chosen.judged} points judged, "
                    f"{chosen.under_floor} under the floor; pending row {chosen.key()}")
        found.append(Finding("model_misses", chosen.device, chosen.corner, temp_c,
                             f"{chosen.low:g} to {chosen.high:g}", f"{point.width:g}",
                             f"Vgs {point.vgs:g} V, Vds {point.vds:g} V, Vsb {point.vsb:g} V",
                             MISS_RULES[chosen.region], measured, chosen.worst_error))
    return found
