import json
import math
import re
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_HALF_EVEN, Decimal
from pathlib import Path

import numpy as np

from caswing import files, fit, judge, pending, veriloga
from caswing.judge import REGIONS, HeldOut, Judgement, JudgeError, Points
from caswing.plan import Corner, Device, Plan
from caswing.pool import Job
from caswing.sweep import KINDS, grid, instance_sizes, load_sweep, sweep_job

# The cells run their transistors with source-bulk bias up to this, in stacks and transmission gates.
CELL_VSB_MAX = 0.9

# Plan values are matched to the swept axes within this.
MATCH = 1e-9

FIGURES = {"above": "above_pct", "below": "below_dec"}
FAMILIES = {"n": "nmos", "p": "pmos"}

# Figures are printed at these decimals.
DECIMALS = {"above": 4, "below": 5}

PENDING = pending.PROJECT_PENDING
SIGNOFF_CORNER = "SIGNOFF_CORNER"

_PSP_VTH = re.compile(r"^@n\.x\d+\.")


class DevicesError(Exception):
    pass


# Corners

def chosen_corners(plan: Plan, selected: tuple[Corner, ...], named: bool | None, environ) -> tuple[Corner, ...]:
    """The corners to bench: those named on the command line, else the one of SIGNOFF_CORNER, else all selected."""
    wanted = environ.get(SIGNOFF_CORNER)
    if wanted is None:
        return selected
    names = [entry.name for entry in plan.corners]
    if wanted not in names:
        raise DevicesError(f"{SIGNOFF_CORNER} {wanted!r} names no corner of the plan {plan.path} "
                           f"(corners are {', '.join(names)})")

    # A selection narrower than the plan was named with --corner, which comes first.
    if named is None:
        named = len(selected) != len(plan.corners)
    if named:
        return selected
    found = [corner for corner in selected if corner.name == wanted]
    if len(found) != 1:
        raise DevicesError(f"{SIGNOFF_CORNER} {wanted!r}: the corner is not in the selection")
    return tuple(found)


# The range of the rebuilt cells

@dataclass(frozen=True)
class CellRange:
    """The lengths, widths and biases at which the rebuilt cells use the devices."""
    length: float
    widths: tuple[float, ...]
    vds_max: float
    vsb_max: float

    def holds(self, points: Points) -> np.ndarray:
        width = np.isclose(np.asarray(points.width)[:, None], np.asarray(self.widths)[None, :], rtol=0,
                           atol=MATCH).any(axis=1)
        return (np.isclose(points.length, self.length, rtol=0, atol=MATCH) & width
                & (points.vds <= self.vds_max + MATCH) & (points.vsb <= self.vsb_max + MATCH))

    def to_dict(self) -> dict:
        return {"length": self.length, "widths": list(self.widths), "vds_max": self.vds_max,
                "vsb_max": self.vsb_max}


def cell_range(plan: Plan, corner: Corner) -> CellRange:
    return CellRange(length=plan.body.length, widths=tuple(plan.body.widths), vds_max=corner.vdd,
                     vsb_max=CELL_VSB_MAX)


# Decks

def model_files(va: Path, corner: Corner) -> tuple[Path, Path]:
    """The corner's card and the compiled module, each checked to be there."""
    card = Path(veriloga.card_path(va, corner.name))
    osdi = Path(veriloga.osdi_path(va))
    for path, what in ((card, "model card"), (osdi, "compiled module")):
        if not path.is_file():
            raise DevicesError(f"{path}: {what} not found; run `caswing emit` first")
    for path in (card, osdi):
        # The deck names both files bare, since pre_osdi and .include read a quoted name differently.
        if re.search(r"\s", str(path.resolve())):
            raise DevicesError(f"{path.resolve()}: a path with white space cannot be named in a deck")
    return card.resolve(), osdi.resolve()


def _replace(lines: list[str], pattern: str, make, count: int, what: str, name: str) -> list[str]:
    matcher = re.compile(pattern)
    found = 0
    result = []
    for line in lines:
        match = matcher.fullmatch(line)
        if match:
            found += 1
            result.extend(make(match))
        else:
            result.append(line)
    if found != count:
        raise DevicesError(f"{name}: {found} {what} in the PSP deck, expected {count}")
    return result


def compiled_job(psp: Job, device: Device, corner: Corner, card: Path, osdi: Path, sizes: list[str]) -> Job:
    """The PSP deck of a sweep with every kit instance turned into an instance of the compiled model, with the
    same size. Sizes are the instances' as the sweep's grid gives them (sweep.instance_sizes), in order."""
    model = veriloga.model_name(device.name, corner.name)
    vectors = tuple(vector for vector in psp.vectors if not _PSP_VTH.match(vector))
    lines = psp.deck.splitlines()

    # Title, model card, instances and the module load
    lines = _replace(lines, r"\* caswing (.*)", lambda match: [f"* caswing {match.group(1)}, compiled model {model}"],
                     1, "title lines", psp.name)
    lines = _replace(lines, rf"\.lib cornerMOSlv\.lib {re.escape(corner.section)}", lambda match: [f".include {card}"],
                     1, "library lines", psp.name)
    found = []

    def instance(match):
        found.append(match.group(3))
        return [f"n{match.group(1)} {match.group(2)} {model} {match.group(3)}"]

    size = r"w=\S+ l=\S+ ng=\d+(?: ad=\S+ as=\S+ pd=\S+ ps=\S+)?"
    lines = _replace(lines, rf"x(\d+) (\S+ \S+ \S+ \S+) {re.escape(device.name)} ({size})", instance, len(sizes),
                     "kit instances", psp.name)
    for number, (given, wanted) in enumerate(zip(found, sizes), 1):
        if given != wanted:
            raise DevicesError(f"{psp.name}: kit instance {number} of the PSP deck is {given}, expected {wanted}")
    lines = _replace(lines, r"set num_threads=1", lambda match: [f"pre_osdi {osdi}", match.group(0)], 1,
                     "thread settings", psp.name)

    # Saved and written vectors, without PSP's operating-point values
    def listed(match):
        return [f"{match.group(1)}{' '.join(vectors)} "]

    lines = _replace(lines, r"(save )(.*)", listed, 1, "save lines", psp.name)
    lines = _replace(lines, r"(wrdata out\.txt )(.*)", listed, 1, "wrdata lines", psp.name)
    deck = "\n".join(lines) + "\n"
    if re.search(r"^x\d+ |@n\.x", deck, re.MULTILINE):
        raise DevicesError(f"{psp.name}: a kit instance or PSP vector is left in the compiled deck")
    return Job(name=f"{psp.name}-compiled", deck=deck, vectors=vectors, points=psp.points, extra_files=(card, osdi),
               labels={**psp.labels, "model": "compiled"})


@dataclass(frozen=True)
class Decks:
    """The PSP deck and the compiled model's deck of one sweep kind, device and corner."""
    kind: str
    device: Device
    corner: Corner
    psp: Job
    compiled: Job


def decks(plan: Plan, corner: Corner, device: Device, card: Path, osdi: Path) -> list[Decks]:
    found = []
    for kind in KINDS:
        psp = sweep_job(plan, kind, device, corner)
        sizes = instance_sizes(grid(plan, kind))
        found.append(Decks(kind, device, corner, psp, compiled_job(psp, device, corner, card, osdi, sizes)))
    return found


# Held-out points

def held_out(plan: Plan, device: Device, corner: Corner, pairs: list[Decks], results: dict) -> HeldOut:
    """The points that a class holds out, with PSP's current and the compiled model's, from the decks' vectors."""
    parts, currents = [], []
    for pair in pairs:
        psp = results[pair.psp.name]
        compiled = results[pair.compiled.name]
        sweep = load_sweep(plan, pair.kind, device, corner, psp, source=f"deck {pair.psp.name}")

        # The compiled model's sweep is loaded with PSP's vth, which the bench does not read, so that one loader
        # checks and arranges both. Its current keeps its sign, since a current of the wrong sign is the model's
        # miss and the judging takes it as such.
        vth = {name: psp[name] for name in pair.psp.vectors if _PSP_VTH.match(name)}
        model = load_sweep(plan, pair.kind, device, corner, {**compiled, **vth}, source=f"deck {pair.compiled.name}",
                           check_sign=False)
        parts.append(fit.gather(sweep))
        currents.append(model.id.ravel())
    points = fit.combine(parts)
    current = np.concatenate(currents)
    unseen = points.unseen
    return HeldOut(device.name, corner.name, points.subset(unseen), current[unseen])


# Ranges and figures

def left_out_keys(path: Path) -> set[str]:
    """The device ranges that the pending list names, each left out of the figures."""
    try:
        rows = pending.read_rows(Path(path))
    except pending.PendingError as error:
        raise DevicesError(str(error)) from None
    return {key for key, _ in rows if key.startswith("range:") and key != pending.RANGE_PATTERN}


def range_keys(judgement: Judgement, points: Points) -> np.ndarray:
    """The range key of each point, with the length intervals of judge.judge."""
    edges = np.asarray(judgement.fit_lengths)
    interval = np.minimum(np.searchsorted(edges, points.length, side="right") - 1, len(edges) - 2)
    keys = {(one.low, one.high, one.region): one.key() for one in judgement.ranges}
    regions = np.where(points.above, "above", "below")
    return np.array([keys[float(edges[k]), float(edges[k + 1]), region] for k, region in zip(interval, regions)],
                    dtype=str)


def _subset(held: HeldOut, mask: np.ndarray) -> HeldOut:
    return HeldOut(held.device, held.corner, held.points.subset(mask), held.model[mask])


@dataclass(frozen=True)
class DeviceResult:
    device: str
    polarity: str
    judgement: Judgement
    cells: Judgement
    kept: Judgement
    left_out: tuple[str, ...]

    def figure(self, region: str) -> float:
        return figure_of(self.kept, region)

    def kept_ranges(self) -> tuple[str, ...]:
        return tuple(one.key() for one in self.judgement.ranges if one.key() not in self.left_out)


def figure_of(kept: Judgement, region: str) -> float:
    worst = kept.worst(region)
    if worst is None:
        raise DevicesError(f"{kept.device} at {kept.corner}: no judged kept point {region} threshold")
    return worst.error


def judge_device(held: HeldOut, polarity: str, fit_lengths, cells: CellRange, named: set[str]) -> DeviceResult:
    where = f"{held.device} at {held.corner}"
    try:
        judgement = judge.judge(held, fit_lengths)
    except JudgeError as error:
        raise DevicesError(str(error)) from None

    # The cells' range
    in_cells = cells.holds(held.points)
    if not in_cells.any():
        raise DevicesError(f"{where}: no held-out point lies in the cells' range (L {cells.length:g} um, "
                           f"W {', '.join(f'{one:g}' for one in cells.widths)} um, |Vds| to {cells.vds_max:g} V, "
                           f"|Vsb| to {cells.vsb_max:g} V)")
    cell_judgement = judge.judge(_subset(held, in_cells), fit_lengths)
    for region in REGIONS:
        if cell_judgement.worst(region) is None:
            raise DevicesError(f"{where}: no judged point of the cells' range {region} threshold")

    # Kept points: every range that the pending list does not name, and the cells' range always
    left_out = tuple(one.key() for one in judgement.ranges if one.key() in named)
    kept = ~np.isin(range_keys(judgement, held.points), left_out) | in_cells
    if not kept.any():
        raise DevicesError(f"{where}: every held-out point lies in a range left out")
    kept_judgement = judge.judge(_subset(held, kept), fit_lengths)
    for region in REGIONS:
        figure_of(kept_judgement, region)
    return DeviceResult(held.device, polarity, judgement, cell_judgement, kept_judgement, left_out)


def figure_names(devices: list[Device]) -> dict[str, str]:
    """The device of each family of figures; one NMOS and one PMOS are needed."""
    families = {}
    for device in devices:
        family = FAMILIES.get(device.polarity)
        if family is None or family in families:
            raise DevicesError(f"device {device.name}: polarity {device.polarity!r} gives no family of figures, or "
                               "a second device of one")
        families[family] = device.name
    missing = [family for family in FAMILIES.values() if family not in families]
    if missing:
        raise DevicesError(f"no {' or '.join(missing)} device selected, and the bench prints the figures of both")
    return families


def figures(results: dict[str, DeviceResult]) -> dict[str, float]:
    found = {}
    for result in results.values():
        family = FAMILIES[result.polarity]
        for region in REGIONS:
            found[f"{family}_{FIGURES[region]}"] = result.figure(region)
    return dict(sorted(found.items(), key=lambda item: (item[0][0] != "n", item[0])))


def shown(name: str, value: float) -> str:
    region = "above" if name.endswith(FIGURES["above"]) else "below"
    step = Decimal(1).scaleb(-DECIMALS[region])
    exact = Decimal(repr(value))
    nearest = exact.quantize(step, rounding=ROUND_HALF_EVEN)

    # A figure past its bound is rounded up, so that it never reads as on the bound or inside it.
    bound = Decimal(repr(judge.BOUNDS[region]))
    if exact > bound >= nearest:
        return str(exact.quantize(step, rounding=ROUND_CEILING))
    return str(nearest)


def figure_lines(values: dict[str, float]) -> list[str]:
    return [f"{name} = {shown(name, value)}" for name, value in values.items()]


# Records

@dataclass(frozen=True)
class CornerResult:
    corner: str
    section: str
    temp_c: float
    vdd: float
    card: str
    module: str
    pending: str
    cells: CellRange
    devices: dict[str, DeviceResult]
    figures: dict[str, float]
    runs: dict[str, int]

    def kept_ranges(self) -> list[str]:
        return [key for result in self.devices.values() for key in result.kept_ranges()]

    def left_out_ranges(self) -> list[str]:
        return [key for result in self.devices.values() for key in result.left_out]


RUN_COUNTS = ("decks", "planned", "ran", "cached")


def record_path(build: Path, corner: str) -> Path:
    return Path(build) / "bench" / "devices" / f"{corner}.json"


def points_path(build: Path, corner: str, device: str) -> Path:
    return Path(build) / "bench" / "devices" / f"{corner}-{device}.npz"


def write_record(path: Path, result: CornerResult) -> None:
    data = {
        "corner": result.corner, "section": result.section, "temp_c": result.temp_c, "vdd": result.vdd,
        "card": result.card, "module": result.module, "pending": result.pending,
        "cells_range": result.cells.to_dict(),
        "devices": {name: {"polarity": one.polarity, "judgement": one.judgement.to_dict(),
                           "cells": one.cells.to_dict(), "kept": one.kept.to_dict()}
                    for name, one in result.devices.items()},
        "kept_ranges": result.kept_ranges(), "left_out_ranges": result.left_out_ranges(),
        "figures": result.figures, "runs": result.runs,
    }
    files.write_text(path, json.dumps(data, indent=1, allow_nan=False) + "\n")


class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, key: str, problem: str):
        raise DevicesError(f"{self.path}: key {key}: {problem}")

    def find(self, data, key: str, within: str = ""):
        name = f"{within}.{key}" if within else key
        if not isinstance(data, dict) or key not in data:
            self.fail(name, "missing")
        return data[key], name

    def number(self, data, key: str, within: str = "") -> float:
        value, name = self.find(data, key, within)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(name, f"{value!r} is not a finite number")
        return float(value)

    def text(self, data, key: str, within: str = "") -> str:
        value, name = self.find(data, key, within)
        if not isinstance(value, str) or not value:
            self.fail(name, f"{value!r} is not a name")
        return value

    def count(self, data, key: str, within: str = "") -> int:
        value, name = self.find(data, key, within)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            self.fail(name, f"{value!r} is not a count")
        return value

    def keys(self, data, key: str) -> list[str]:
        value, name = self.find(data, key)
        if not isinstance(value, list) or not all(isinstance(one, str) and one.startswith("range:") for one in value):
            self.fail(name, "not a list of range keys")
        return value

    def judgement(self, data, key: str, within: str) -> Judgement:
        value, name = self.find(data, key, within)
        try:
            return Judgement.from_dict(value, f"{self.path}: {name}")
        except JudgeError as error:
            raise DevicesError(str(error)) from None


def read_record(path: Path) -> CornerResult:
    """A devices record as written by the bench; a missing, garbled or inconsistent key raises, naming it."""
    path = Path(path)
    data = files.read_json(path, DevicesError, "devices record", "caswing bench devices")
    read = _Reader(path)
    if not isinstance(data, dict):
        raise DevicesError(f"{path}: not a devices record (not a mapping)")
    corner = read.text(data, "corner")
    section = read.text(data, "section")
    temp_c = read.number(data, "temp_c")
    vdd = read.number(data, "vdd")
    card, module, pending_list = (read.text(data, name) for name in ("card", "module", "pending"))

    # The cells' range
    table, _ = read.find(data, "cells_range")
    widths, _ = read.find(table, "widths", "cells_range")
    if not isinstance(widths, list) or not widths:
        read.fail("cells_range.widths", "not a list of widths")
    cells = CellRange(length=read.number(table, "length", "cells_range"),
                      widths=tuple(_width(read, widths, index) for index in range(len(widths))),
                      vds_max=read.number(table, "vds_max", "cells_range"),
                      vsb_max=read.number(table, "vsb_max", "cells_range"))

    # Devices, each with its three judgements of one corner
    devices_table, _ = read.find(data, "devices")
    if not isinstance(devices_table, dict) or not devices_table:
        read.fail("devices", "not a mapping of devices")
    kept_keys = read.keys(data, "kept_ranges")
    left_keys = read.keys(data, "left_out_ranges")
    devices = {}
    for name, entry in devices_table.items():
        within = f"devices.{name}"
        polarity = read.text(entry, "polarity", within)
        if polarity not in FAMILIES:
            read.fail(f"{within}.polarity", f"{polarity!r} is not n or p")
        judgements = {part: read.judgement(entry, part, within) for part in ("judgement", "cells", "kept")}
        for part, one in judgements.items():
            if (one.device, one.corner) != (name, corner):
                read.fail(f"{within}.{part}", f"judges {one.device} at {one.corner}, not {name} at {corner}")
        keys = [one.key() for one in judgements["judgement"].ranges]
        left_out = tuple(key for key in keys if key in left_keys)
        devices[name] = DeviceResult(name, polarity, judgements["judgement"], judgements["cells"],
                                     judgements["kept"], left_out)
    every = [key for result in devices.values() for key in (one.key() for one in result.judgement.ranges)]
    if sorted(kept_keys + left_keys) != sorted(every):
        read.fail("kept_ranges", "the kept and left-out ranges are not the judged ranges, each once")

    # Figures, each the worst kept point of its device and region
    table, _ = read.find(data, "figures")
    if not isinstance(table, dict):
        read.fail("figures", "not a mapping")
    try:
        expected = figures(devices)
    except DevicesError as error:
        read.fail("figures", str(error))
    if sorted(table) != sorted(expected):
        read.fail("figures", f"names {', '.join(sorted(table))}, expected {', '.join(sorted(expected))}")
    values = {name: read.number(table, name, "figures") for name in expected}
    for name, value in values.items():
        if value != expected[name]:
            read.fail(f"figures.{name}", f"{value!r} is not the worst kept error {expected[name]!r}")

    # Run counts
    table, _ = read.find(data, "runs")
    runs = {name: read.count(table, name, "runs") for name in RUN_COUNTS}
    if runs["ran"] + runs["cached"] != runs["decks"] or runs["ran"] > runs["planned"]:
        read.fail("runs", f"{runs['ran']} ran and {runs['cached']} cached of {runs['decks']} decks, "
                          f"{runs['planned']} planned")
    return CornerResult(corner, section, temp_c, vdd, card, module, pending_list, cells, devices, values, runs)


def _width(read: _Reader, widths: list, index: int) -> float:
    value = widths[index]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        read.fail(f"cells_range.widths[{index}]", f"{value!r} is not a width")
    return float(value)


def write_points(build: Path, held: HeldOut) -> Path:
    path = points_path(build, held.corner, held.device)
    fit.save_points(path, held.points, held.model)
    return path


def read_points(path: Path) -> tuple[Points, np.ndarray]:
    """The held-out points of one device and corner, with PSP's current and the compiled model's."""
    try:
        return fit.load_points(path)
    except fit.FitError as error:
        raise DevicesError(str(error)) from None
