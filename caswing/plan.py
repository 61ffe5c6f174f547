import json
import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from caswing.files import read_utf8
from caswing.kit import Kit


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class CornerEntry:
    name: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Corner:
    """A corner as every stage sees it, with the plan's temperature and supply and the kit's section."""
    name: str
    section: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str

    @property
    def sign(self) -> int:
        return 1 if self.polarity == "n" else -1


@dataclass(frozen=True)
class Transfer:
    vg_stop: float
    vg_step: float
    vd: tuple[float, ...]
    width: float
    lengths_fit: tuple[float, ...]
    lengths_held_out: tuple[float, ...]

    @property
    def lengths(self) -> tuple[float, ...]:
        return tuple(sorted(self.lengths_fit + self.lengths_held_out))

    @property
    def vg_points(self) -> int:
        return int(round(self.vg_stop / self.vg_step)) + 1


@dataclass(frozen=True)
class WidthSweep:
    length: float
    widths_fit: tuple[float, ...]
    widths_held_out: tuple[float, ...]

    @property
    def widths(self) -> tuple[float, ...]:
        return tuple(sorted(self.widths_fit + self.widths_held_out))


@dataclass(frozen=True)
class BodySweep:
    length: float
    vd: tuple[float, ...]
    widths: tuple[float, ...]
    vsb_fit: tuple[float, ...]
    vsb_held_out: tuple[float, ...]
    vd_stages: tuple[float, ...]

    @property
    def vsb(self) -> tuple[float, ...]:
        return tuple(sorted(self.vsb_fit + self.vsb_held_out))


@dataclass(frozen=True)
class CellInstance:
    """One transistor line of the cells' netlist: total width (um) over its fingers, and drain and source area
    (m²) and perimeter (m) as the netlist gives them."""
    width: float
    fingers: int
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers


@dataclass(frozen=True)
class CellsSweep:
    length: float
    vd: tuple[float, ...]
    vsb: tuple[float, ...]
    instances: tuple[CellInstance, ...]


@dataclass(frozen=True)
class KnotsSweep:
    """Gate sweeps at the transfer width at every length of the transfer sweep, the knots and the held-out lengths,
    at the drain biases of vd that the transfer sweep lacks, and at the lengths inset from both knots of each
    interval by the factor 1 + inset, rounded to 0.1 nm, at every drain bias of vd."""
    inset: float
    vd: tuple[float, ...]
    knots: tuple[float, ...]
    vd_at_knots: tuple[float, ...]
    transfer_lengths: tuple[float, ...]

    @property
    def lengths_held_out(self) -> tuple[float, ...]:
        return inset_lengths(self.knots, self.inset)

    @property
    def lengths(self) -> tuple[float, ...]:
        return tuple(sorted(self.transfer_lengths + self.lengths_held_out))


def inset_lengths(knots: tuple[float, ...], inset: float) -> tuple[float, ...]:
    """Both inset lengths of each interval of neighbouring knots, in the order of the intervals."""
    found = []
    for low, high in zip(knots, knots[1:]):
        found += [round(low * (1 + inset), 4), round(high / (1 + inset), 4)]
    return tuple(found)


@dataclass(frozen=True)
class OutputSweep:
    vg_start: float
    vg_stop: float
    vg_step: float
    vd_stop: float
    vd_step: float

    @property
    def vg_points(self) -> int:
        return int(round((self.vg_stop - self.vg_start) / self.vg_step)) + 1

    @property
    def vd_points(self) -> int:
        return int(round(self.vd_stop / self.vd_step)) + 1


@dataclass(frozen=True)
class SeriesSweep:
    vg_start: float
    vg_stop: float
    vg_step: float
    lengths: tuple[float, ...]
    width: float
    vd_linear: float
    added_ohms: float
    min_correlation: float
    intersection_spread_um: float
    min_lines: int

    @property
    def vg_points(self) -> int:
        return int(round((self.vg_stop - self.vg_start) / self.vg_step)) + 1


@dataclass(frozen=True)
class CapacitanceSweep:
    vg_step: float
    vd: tuple[float, ...]
    width: float
    lengths_fit: tuple[float, ...]
    lengths_held_out: tuple[float, ...]
    length: float
    widths: tuple[float, ...]
    widths_held_out: tuple[float, ...]

    @property
    def lengths(self) -> tuple[float, ...]:
        return tuple(sorted(self.lengths_fit + self.lengths_held_out))


# The leakage deck's reach (V). Gate-drain bias runs past the bench's -1.5 to 1.5 V, and drain-bulk bias past its
# 0 to 2.7 V, down to a forward bias for the junction's forward branch. The plan sets only the steps.
LEAKAGE_VGD = (-1.6, 1.6)
LEAKAGE_VDB = (-0.5, 2.8)


@dataclass(frozen=True)
class LeakageSweep:
    vgd_step: float
    vdb_step: float

    @property
    def vgd_points(self) -> int:
        return int(round((LEAKAGE_VGD[1] - LEAKAGE_VGD[0]) / self.vgd_step)) + 1

    @property
    def vdb_points(self) -> int:
        return int(round((LEAKAGE_VDB[1] - LEAKAGE_VDB[0]) / self.vdb_step)) + 1


@dataclass(frozen=True)
class Plan:
    name: str
    kit: str
    corners: tuple[CornerEntry, ...]
    devices: tuple[Device, ...]
    order_temp: float
    method_spread_mv: float
    vd_held_out: tuple[tuple[float, float], ...]
    transfer: Transfer
    width: WidthSweep
    body: BodySweep
    cells: CellsSweep
    knots: KnotsSweep
    output: OutputSweep
    series: SeriesSweep
    capacitance: CapacitanceSweep
    leakage: LeakageSweep
    path: Path
    text: str
    # Gate step of the gate sweeps' points and drain step of the output sweep's points that the fit takes
    fit_vg_step: float = 0.0
    fit_vd_step: float = 0.0

    def drain_held_out(self, vd: float) -> bool:
        # Bands hold their ends, so a band of 0.2 to 0.4 V leaves no fit point within 100 mV of 0.3 V.
        return any(low - 1e-9 <= vd <= high + 1e-9 for low, high in self.vd_held_out)


METHOD_SPREAD_MV = 100.0

# The largest deck of the shipped plan, the cells' deck, holds 328,692 points, so this is about six times it.
DECK_POINTS = 2_000_000

KEYS = {
    "": {"name", "kit", "corner", "device", "order", "findings", "fit", "transfer", "width", "body", "cells",
         "knots", "output", "series", "capacitance", "leakage", "limits"},
    "corner": {"name", "temp", "vdd"},
    "device": {"name", "polarity"},
    "order": {"temp"},
    "findings": {"method_spread_mv"},
    "fit": {"vd_held_out", "vg_step", "vd_step"},
    "transfer": {"vg_stop", "vg_step", "vd", "width", "lengths_fit", "lengths_held_out"},
    "width": {"length", "widths_fit", "widths_held_out"},
    "body": {"length", "vd", "vd_stages", "widths", "vsb_fit", "vsb_held_out"},
    "cells": {"length", "vd", "vsb", "instances"},
    "cells instance": {"w", "ng", "ad", "as", "pd", "ps"},
    "knots": {"inset", "vd"},
    "output": {"vg_start", "vg_stop", "vg_step", "vd_stop", "vd_step"},
    "series": {"vg_start", "vg_stop", "vg_step", "lengths", "width", "vd_linear", "added_ohms", "min_correlation",
               "intersection_spread_um", "min_lines"},
    "capacitance": {"vg_step", "vd", "width", "lengths_fit", "lengths_held_out", "length", "widths",
                    "widths_held_out"},
    "leakage": {"vgd_step", "vdb_step"},
    "limits": {"deck_points"},
}
OPTIONAL = {"": {"limits"}, "findings": {"method_spread_mv"}, "limits": {"deck_points"},
            "fit": {"vg_step", "vd_step"}}


def shipped_plan() -> Path:
    return Path(str(resources.files("caswing") / "plans" / "default.toml"))


def _check_keys(table: dict, section: str, path: Path, where: str | None = None):
    unknown = set(table) - KEYS[section]
    missing = KEYS[section] - set(table) - OPTIONAL.get(section, set())
    if where is None:
        where = f"[{section}]" if section else "top level"
    if unknown:
        raise PlanError(f"{path}: unknown key {sorted(unknown)} at {where}")
    if missing:
        raise PlanError(f"{path}: missing key {sorted(missing)} at {where}")


def shown(value) -> str:
    # Quote a value the way the plan writes it, so "1.5" and 1.5 read apart in a message.
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(shown(item) for item in value) + "]"
    if isinstance(value, dict):
        return "a table"
    return str(value)


def _named(where: str, key: str) -> str:
    return f"{where} {key}" if where else key


def _number(value, what: str, path: Path) -> float:
    # TOML booleans are Python ints, so they are refused by name.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlanError(f"{path}: {what}: {shown(value)} is not a number")
    try:
        number = float(value)
    except OverflowError:
        number = math.inf
    if not math.isfinite(number):
        raise PlanError(f"{path}: {what}: {shown(value)} is not a finite number")
    return number


def read_string(table: dict, key: str, where: str, path: Path) -> str:
    value = table[key]
    if not isinstance(value, str):
        raise PlanError(f"{path}: {_named(where, key)}: {shown(value)} is not a string")
    if not value.strip():
        raise PlanError(f"{path}: {_named(where, key)}: {shown(value)} is empty")
    return value


def read_number(table: dict, key: str, where: str, path: Path) -> float:
    return _number(table[key], _named(where, key), path)


def read_count(table: dict, key: str, where: str, path: Path) -> int:
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlanError(f"{path}: {_named(where, key)}: {shown(value)} is not a whole number")
    return value


def read_numbers(table: dict, key: str, where: str, path: Path) -> tuple[float, ...]:
    value = table[key]
    what = _named(where, key)
    if not isinstance(value, list):
        raise PlanError(f"{path}: {what}: {shown(value)} is not a list of numbers")
    return tuple(_number(item, f"{what} item {index}", path) for index, item in enumerate(value, 1))


def read_section(data: dict, key: str, path: Path) -> dict:
    value = data[key]
    if not isinstance(value, dict):
        raise PlanError(f"{path}: {key}: {shown(value)} is not a [{key}] table")
    return value


def read_entries(data: dict, key: str, path: Path) -> list[dict]:
    value = data[key]
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise PlanError(f"{path}: {key}: {shown(value)} is not a list of [[{key}]] tables")
    if not value:
        raise PlanError(f"{path}: {key}: the plan has no [[{key}]] entry")
    return value


def _ascending(values: tuple[float, ...], what: str, path: Path, zero: bool = False) -> tuple[float, ...]:
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise PlanError(f"{path}: {what} must be a non-empty ascending list")
    if values[0] < 0 or (values[0] == 0 and not zero):
        raise PlanError(f"{path}: {what} must be {'zero or ' if zero else ''}positive")

    # Files and columns name each value by its six-digit form, so two values must differ there.
    written = [f"{value:g}" for value in values]
    if len(set(written)) != len(written):
        raise PlanError(f"{path}: {what} holds two values that read alike at six digits")
    return values


def check_held_out_intervals(fit: tuple[float, ...], held_out: tuple[float, ...], path: Path):
    for low, high in zip(fit, fit[1:]):
        if not any(low < length < high for length in held_out):
            raise PlanError(f"{path}: the fit-length interval {low} to {high} um holds no held-out length")
    outside = [length for length in held_out if not fit[0] < length < fit[-1]]
    if outside:
        raise PlanError(f"{path}: held-out lengths {outside} lie outside the fit lengths")


def _apart(fit: tuple[float, ...], held_out: tuple[float, ...], what: str, unit: str, path: Path):
    shared = sorted({f"{value:g}" for value in fit} & {f"{value:g}" for value in held_out}, key=float)
    if shared:
        raise PlanError(f"{path}: {what} {', '.join(shared)} {unit} is both fit and held out")
    outside = [value for value in held_out if not fit[0] < value < fit[-1]]
    if outside:
        raise PlanError(f"{path}: {what} held out {outside} lie outside the fit values")


def _steps(start: float, stop: float, step: float, what: str, path: Path):
    if step <= 0 or stop <= start:
        raise PlanError(f"{path}: {what} must run upwards in a positive step")
    steps = (stop - start) / step
    if not math.isfinite(steps) or abs(steps - round(steps)) > 1e-9:
        raise PlanError(f"{path}: {what} does not span a whole number of steps")


def _bands(data: dict, path: Path) -> tuple[tuple[float, float], ...]:
    value = data["vd_held_out"]
    what = "[fit] vd_held_out"
    if not isinstance(value, list) or not all(isinstance(band, list) and len(band) == 2 for band in value):
        raise PlanError(f"{path}: {what}: {shown(value)} is not a list of [low, high] pairs")
    bands = tuple((_number(low, f"{what} band {index} low", path), _number(high, f"{what} band {index} high", path))
                  for index, (low, high) in enumerate(value, 1))
    for index, (low, high) in enumerate(bands, 1):
        if not 0 <= low < high:
            raise PlanError(f"{path}: {what} band {index} must run from zero or above to a higher bias")
    for index, (before, after) in enumerate(zip(bands, bands[1:]), 2):
        if after[0] <= before[1]:
            raise PlanError(f"{path}: {what} band {index} overlaps or precedes band {index - 1}")
    return bands


def _grid(table: dict, key: str, where: str, sweep_step: float, sweep_key: str, path: Path) -> float:
    """A step of the fit's points, a whole multiple of the sweep's own step, which it is when not given."""
    if key not in table:
        return sweep_step
    step = read_number(table, key, where, path)
    multiple = step / sweep_step
    if step <= 0 or abs(multiple - round(multiple)) > 1e-9:
        raise PlanError(f"{path}: {where} {key}: {shown(table[key])} is not a whole multiple of the {sweep_key} "
                        f"{sweep_step:g}")
    return step


def _table(data: dict, key: str, path: Path) -> tuple[dict, str]:
    table = read_section(data, key, path)
    _check_keys(table, key, path)
    return table, f"[{key}]"


def _cells(data: dict, transfer: Transfer, path: Path) -> CellsSweep:
    table, where = _table(data, "cells", path)
    length = read_number(table, "length", where, path)
    if length <= 0:
        raise PlanError(f"{path}: {where} length must be positive")
    # The compiled model stops ngspice at a length outside its knots, so the cells' length must lie within them.
    low, high = transfer.lengths_fit[0], transfer.lengths_fit[-1]
    if not low - 1e-9 <= length <= high + 1e-9:
        raise PlanError(f"{path}: {where} length {length:g} um lies outside the fit lengths {low:g} to {high:g} um")
    vd = _ascending(read_numbers(table, "vd", where, path), f"{where} vd", path)
    vsb = _ascending(read_numbers(table, "vsb", where, path), f"{where} vsb", path, zero=True)

    # Instances, each a distinct line of the cells' netlist
    entries = table["instances"]
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PlanError(f"{path}: {where} instances: {shown(entries)} is not a list of tables")
    if not entries:
        raise PlanError(f"{path}: {where} instances: the list is empty")
    instances, seen = [], {}
    for number, entry in enumerate(entries, 1):
        at = f"{where} instances item {number}"
        _check_keys(entry, "cells instance", path, at)
        fingers = read_count(entry, "ng", at, path)
        if fingers < 1:
            raise PlanError(f"{path}: {at} ng must be 1 or more")
        values = {key: read_number(entry, key, at, path) for key in ("w", "ad", "as", "pd", "ps")}
        for key, value in values.items():
            if value <= 0:
                raise PlanError(f"{path}: {at} {key} must be positive")
        if not values["w"] / fingers > 0:
            raise PlanError(f"{path}: {at} finger width w/ng must be positive")
        instance = CellInstance(values["w"], fingers, values["ad"], values["as"], values["pd"], values["ps"])

        # Decks write each value at six digits, so two lines are the same when they read alike there.
        written = tuple(f"{value:g}" for value in (instance.width, instance.fingers, instance.drain_area,
                                                   instance.source_area, instance.drain_perimeter,
                                                   instance.source_perimeter))
        if written in seen:
            raise PlanError(f"{path}: {where} instances items {seen[written]} and {number} are the same line")
        seen[written] = number
        instances.append(instance)
    return CellsSweep(length, vd, vsb, tuple(instances))


def _knots(data: dict, transfer: Transfer, path: Path) -> KnotsSweep:
    table, where = _table(data, "knots", path)
    inset = read_number(table, "inset", where, path)
    if inset <= 0:
        raise PlanError(f"{path}: {where} inset must be positive")
    vd = _ascending(read_numbers(table, "vd", where, path), f"{where} vd", path)
    if vd[-1] > transfer.vd[-1] + 1e-9:
        raise PlanError(f"{path}: {where} vd {vd[-1]:g} V lies above the largest transfer drain bias "
                        f"{transfer.vd[-1]:g} V")
    at_knots = tuple(bias for bias in vd if not any(abs(bias - fitted) <= 1e-9 for fitted in transfer.vd))
    if not at_knots:
        raise PlanError(f"{path}: {where} vd holds no drain bias that the transfer sweep lacks, so the sweep at the "
                        "knots would be empty")
    knots = KnotsSweep(inset, vd, transfer.lengths_fit, at_knots, transfer.lengths)

    # Each interval's two inset lengths, checked as the deck writes them
    insets = knots.lengths_held_out
    swept = {f"{length:g}" for length in transfer.lengths}
    for number, (low, high) in enumerate(zip(transfer.lengths_fit, transfer.lengths_fit[1:])):
        first, second = insets[2 * number], insets[2 * number + 1]
        if not low < first < second < high:
            raise PlanError(f"{path}: {where} inset {inset:g} gives {first:g} and {second:g} um in the fit-length "
                            f"interval {low:g} to {high:g} um, which do not lie apart and strictly inside it")
        for length in (first, second):
            if f"{length:g}" in swept:
                raise PlanError(f"{path}: {where} inset length {length:g} um falls on a length of the transfer sweep")
    written = [f"{length:g}" for length in knots.lengths]
    if len(set(written)) != len(written):
        raise PlanError(f"{path}: {where} inset {inset:g} gives two lengths that read alike at six digits")
    return knots


def load(path: str | Path | None = None) -> Plan:
    path = Path(path) if path is not None else shipped_plan()
    text = read_utf8(path, PlanError, "plan")
    try:
        data = tomllib.loads(text)
    except ValueError as error:
        # Catch ValueError too, since tomllib raises a bare one on an integer of over 4300 digits.
        raise PlanError(f"{path}: {error}") from None

    _check_keys(data, "", path)
    name = read_string(data, "name", "", path)
    kit = read_string(data, "kit", "", path)

    corners = []
    for number, entry in enumerate(read_entries(data, "corner", path), 1):
        _check_keys(entry, "corner", path)
        where = f"[[corner]] {number}"
        corners.append(CornerEntry(read_string(entry, "name", where, path), read_number(entry, "temp", where, path),
                                   read_number(entry, "vdd", where, path)))

    devices = []
    for number, entry in enumerate(read_entries(data, "device", path), 1):
        _check_keys(entry, "device", path)
        where = f"[[device]] {number}"
        device_name = read_string(entry, "name", where, path)
        polarity = read_string(entry, "polarity", where, path)
        if polarity not in ("n", "p"):
            raise PlanError(f"{path}: {where} polarity: {shown(polarity)} is not n or p")
        devices.append(Device(device_name, polarity))
    if len({c.name for c in corners}) != len(corners) or len({d.name for d in devices}) != len(devices):
        raise PlanError(f"{path}: a corner or device is named twice")

    table, where = _table(data, "order", path)
    order_temp = read_number(table, "temp", where, path)

    table, where = _table(data, "findings", path)
    method_spread_mv = read_number(table, "method_spread_mv", where, path) if "method_spread_mv" in table \
        else METHOD_SPREAD_MV
    if method_spread_mv <= 0:
        raise PlanError(f"{path}: {where} method_spread_mv must be positive")

    table, where = _table(data, "fit", path)
    vd_held_out = _bands(table, path)
    fit_table, fit_where = table, where

    table, where = _table(data, "transfer", path)
    transfer = Transfer(
        vg_stop=read_number(table, "vg_stop", where, path),
        vg_step=read_number(table, "vg_step", where, path),
        vd=_ascending(read_numbers(table, "vd", where, path), f"{where} vd", path),
        width=read_number(table, "width", where, path),
        lengths_fit=_ascending(read_numbers(table, "lengths_fit", where, path), f"{where} lengths_fit", path),
        lengths_held_out=_ascending(read_numbers(table, "lengths_held_out", where, path),
                                    f"{where} lengths_held_out", path),
    )
    if transfer.vg_step <= 0 or transfer.vg_stop <= 0 or transfer.width <= 0:
        raise PlanError(f"{path}: transfer vg_stop, vg_step and width must be positive")
    steps = transfer.vg_stop / transfer.vg_step
    if not math.isfinite(steps) or abs(steps - round(steps)) > 1e-9:
        raise PlanError(f"{path}: transfer vg_stop is not a whole number of vg_step")
    fit = {f"{length:g}" for length in transfer.lengths_fit}
    shared = sorted(fit & {f"{length:g}" for length in transfer.lengths_held_out}, key=float)
    if shared:
        raise PlanError(f"{path}: {where} length {', '.join(shared)} um is both fit and held out")
    check_held_out_intervals(transfer.lengths_fit, transfer.lengths_held_out, path)

    table, where = _table(data, "width", path)
    width = WidthSweep(
        length=read_number(table, "length", where, path),
        widths_fit=_ascending(read_numbers(table, "widths_fit", where, path), f"{where} widths_fit", path),
        widths_held_out=_ascending(read_numbers(table, "widths_held_out", where, path), f"{where} widths_held_out",
                                   path),
    )
    if width.length <= 0:
        raise PlanError(f"{path}: {where} length must be positive")
    _apart(width.widths_fit, width.widths_held_out, f"{where} width", "um", path)

    table, where = _table(data, "body", path)
    body = BodySweep(
        length=read_number(table, "length", where, path),
        vd=_ascending(read_numbers(table, "vd", where, path), f"{where} vd", path),
        widths=_ascending(read_numbers(table, "widths", where, path), f"{where} widths", path),
        vsb_fit=_ascending(read_numbers(table, "vsb_fit", where, path), f"{where} vsb_fit", path, zero=True),
        vsb_held_out=_ascending(read_numbers(table, "vsb_held_out", where, path), f"{where} vsb_held_out", path),
        vd_stages=_ascending(read_numbers(table, "vd_stages", where, path), f"{where} vd_stages", path),
    )
    if body.length <= 0:
        raise PlanError(f"{path}: {where} length must be positive")
    _apart(body.vsb_fit, body.vsb_held_out, f"{where} vsb", "V", path)
    for drain in body.vd_stages:
        if not any(abs(drain - value) <= 1e-9 for value in body.vd):
            raise PlanError(f"{path}: {where} vd_stages {drain:g} V is not a drain bias of vd")
        if any(low - 1e-9 <= drain <= high + 1e-9 for low, high in vd_held_out):
            raise PlanError(f"{path}: {where} vd_stages {drain:g} V lies in a drain-bias band that [fit] holds out")

    cells = _cells(data, transfer, path)
    knots = _knots(data, transfer, path)

    table, where = _table(data, "output", path)
    output = OutputSweep(*(read_number(table, key, where, path)
                           for key in ("vg_start", "vg_stop", "vg_step", "vd_stop", "vd_step")))
    if output.vg_start < 0:
        raise PlanError(f"{path}: {where} vg_start must be zero or positive")
    _steps(output.vg_start, output.vg_stop, output.vg_step, f"{where} gate sweep", path)
    _steps(0.0, output.vd_stop, output.vd_step, f"{where} drain sweep", path)

    fit_vg_step = _grid(fit_table, "vg_step", fit_where, transfer.vg_step, "transfer vg_step", path)
    fit_vd_step = _grid(fit_table, "vd_step", fit_where, output.vd_step, "output vd_step", path)

    table, where = _table(data, "series", path)
    series = SeriesSweep(
        *(read_number(table, key, where, path) for key in ("vg_start", "vg_stop", "vg_step")),
        lengths=_ascending(read_numbers(table, "lengths", where, path), f"{where} lengths", path),
        **{key: read_number(table, key, where, path)
           for key in ("width", "vd_linear", "added_ohms", "min_correlation", "intersection_spread_um")},
        min_lines=read_count(table, "min_lines", where, path),
    )
    if series.vg_start <= 0:
        raise PlanError(f"{path}: {where} vg_start must be positive")
    _steps(series.vg_start, series.vg_stop, series.vg_step, f"{where} gate sweep", path)
    if len(series.lengths) < 2:
        raise PlanError(f"{path}: {where} lengths must hold two lengths or more for a regression line")
    for key in ("width", "vd_linear", "added_ohms", "intersection_spread_um"):
        if getattr(series, key) <= 0:
            raise PlanError(f"{path}: {where} {key} must be positive")
    if not 0 < series.min_correlation < 1:
        raise PlanError(f"{path}: {where} min_correlation must lie between 0 and 1")
    if not 2 <= series.min_lines <= series.vg_points:
        raise PlanError(f"{path}: {where} min_lines must lie between 2 and the {series.vg_points} gate voltages")

    table, where = _table(data, "capacitance", path)
    capacitance = CapacitanceSweep(
        vg_step=read_number(table, "vg_step", where, path),
        vd=_ascending(read_numbers(table, "vd", where, path), f"{where} vd", path, zero=True),
        width=read_number(table, "width", where, path),
        lengths_fit=_ascending(read_numbers(table, "lengths_fit", where, path), f"{where} lengths_fit", path),
        lengths_held_out=_ascending(read_numbers(table, "lengths_held_out", where, path),
                                    f"{where} lengths_held_out", path),
        length=read_number(table, "length", where, path),
        widths=_ascending(read_numbers(table, "widths", where, path), f"{where} widths", path),
        widths_held_out=_ascending(read_numbers(table, "widths_held_out", where, path), f"{where} widths_held_out",
                                   path),
    )
    if capacitance.width <= 0 or capacitance.length <= 0:
        raise PlanError(f"{path}: {where} width and length must be positive")
    _steps(0.0, transfer.vg_stop, capacitance.vg_step, f"{where} gate sweep to the transfer's vg_stop", path)
    _apart(capacitance.lengths_fit, capacitance.lengths_held_out, f"{where} length", "um", path)
    missing = sorted({f"{value:g}" for value in capacitance.widths_held_out}
                     - {f"{value:g}" for value in capacitance.widths}, key=float)
    if missing:
        raise PlanError(f"{path}: {where} widths_held_out {', '.join(missing)} um is not one of the widths")

    table, where = _table(data, "leakage", path)
    leakage = LeakageSweep(read_number(table, "vgd_step", where, path), read_number(table, "vdb_step", where, path))

    # Each axis holds 0 V, where the overlap current and the junction's branches change.
    for key, (low, high), what in (("vgd_step", LEAKAGE_VGD, "gate-drain"), ("vdb_step", LEAKAGE_VDB, "drain-bulk")):
        step = getattr(leakage, key)
        _steps(low, 0.0, step, f"{where} {what} sweep from {low:g} to 0 V", path)
        _steps(0.0, high, step, f"{where} {what} sweep from 0 to {high:g} V", path)

    deck_limit = DECK_POINTS
    if "limits" in data:
        table, where = _table(data, "limits", path)
        if "deck_points" in table:
            deck_limit = read_count(table, "deck_points", where, path)
            if deck_limit <= 0:
                raise PlanError(f"{path}: {where} deck_points must be positive")

    plan = Plan(name, kit, tuple(corners), tuple(devices), order_temp, method_spread_mv, vd_held_out, transfer,
                width, body, cells, knots, output, series, capacitance, leakage, path, text, fit_vg_step,
                fit_vd_step)
    check_deck_points(plan, deck_limit)
    return plan


def deck_sizes(plan: Plan) -> dict[str, tuple[tuple[int, ...], int]]:
    """The nested sweep axes and the instances of one deck of each kind, counted without building them."""
    transfer, body, output, series, capacitance = plan.transfer, plan.body, plan.output, plan.series, \
        plan.capacitance
    gate = (transfer.vg_points, len(transfer.vd))

    # The capacitance deck places each cell width at its length once, beside the length series.
    placed = any(abs(length - capacitance.length) < 1e-9 for length in capacitance.lengths)
    cells = sum(1 for width in capacitance.widths if not (placed and abs(width - capacitance.width) < 1e-9))
    capacitance_points = int(round(transfer.vg_stop / capacitance.vg_step)) + 1

    # The constant-current deck holds a probe device besides its lengths.
    probed = len(series.lengths) + 1

    return {
        "transfer": (gate, len(transfer.lengths)),
        "width": (gate, len(plan.width.widths)),
        "body": ((transfer.vg_points, len(body.vd), len(body.vsb)), len(body.widths)),
        "cells": ((transfer.vg_points, len(plan.cells.vd), len(plan.cells.vsb)), len(plan.cells.instances)),
        "knots": ((transfer.vg_points, len(plan.knots.vd_at_knots)), len(plan.knots.transfer_lengths)),
        "insets": ((transfer.vg_points, len(plan.knots.vd)), len(plan.knots.lengths_held_out)),
        "output": ((output.vg_points, output.vd_points), len(transfer.lengths)),
        "series": ((series.vg_points,), probed),
        "capacitance": ((capacitance_points, len(capacitance.vd)), len(capacitance.lengths) + cells),
        "leakage": ((plan.leakage.vgd_points, plan.leakage.vdb_points), len(leakage_widths(plan))),
    }


def leakage_widths(plan: Plan) -> tuple[float, ...]:
    """The narrowest, a middle and the widest of the cells' widths, each once, as the leakage deck places them."""
    widths = sorted(plan.body.widths)
    return tuple(sorted({widths[0], widths[len(widths) // 2], widths[-1]}))


def check_deck_points(plan: Plan, limit: int):
    for kind, (axes, instances) in deck_sizes(plan).items():
        points = math.prod(axes) * instances
        if points > limit:
            raise PlanError(f"{plan.path}: [{kind}] one deck holds {points} points ({' x '.join(map(str, axes))} "
                            f"on {instances} instances), above [limits] deck_points {limit}")


def corners(plan: Plan, kit: Kit) -> tuple[Corner, ...]:
    return tuple(Corner(entry.name, kit.section(entry.name), entry.temp, entry.vdd) for entry in plan.corners)


def order_corners(plan: Plan, kit: Kit) -> tuple[Corner, ...]:
    """Every corner of the plan again at the order temperature, for the corner-order check."""
    return tuple(Corner(entry.name, kit.section(entry.name), plan.order_temp, entry.vdd) for entry in plan.corners)


def check_devices(plan: Plan, kit: Kit):
    # ngspice folds the case of subcircuit names, so we compare them folded.
    for entry in plan.corners:
        defined = {name.lower() for name in kit.subcircuits(entry.name)}
        for number, device in enumerate(plan.devices, 1):
            if device.name.lower() not in defined:
                raise PlanError(f"{plan.path}: [[device]] {number} name: {shown(device.name)} is not a subcircuit "
                                f"of section {kit.section(entry.name)} of {kit.corner_lib.name}")
