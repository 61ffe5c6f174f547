import csv
import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caswing import files, kit, template
from caswing.kit import KitError
from caswing.plan import Corner, Device, Plan
from caswing.pool import Job
from caswing.swing import vector
from caswing.sweep import SweepError, checked_array, checked_text, checked_vector, read_arrays, sweep_name

KIND = "series"
ADDED_KIND = "series_added"
OWN_KIND = "series_psp"
OWN_ZERO_KIND = "series_psp_zero"

USED = "used"
LOW_CORRELATION = "low correlation"
OFF_INTERSECTION = "off the intersection"
STATUSES = (USED, LOW_CORRELATION, OFF_INTERSECTION)

# The added resistance must move Rs + Rd by twice its value within this fraction.
SHIFT_TOLERANCE = 0.05

# A regression further than this fraction from PSP's own Rs + Rd misses it.
OWN_TOLERANCE = 0.20


class SeriesError(Exception):
    pass


# Regression

@dataclass(frozen=True)
class Line:
    """Drain voltage against mask length at one gate voltage and forced current."""
    vg: float
    current: float
    slope: float
    intercept: float
    correlation: float
    miss_um: float
    status: str


@dataclass(frozen=True)
class Regression:
    lines: tuple[Line, ...]
    delta_l_um: float
    resistance_ohm: float
    spread_um: float

    @property
    def common(self) -> bool:
        return math.isfinite(self.resistance_ohm)

    @property
    def used(self) -> tuple[Line, ...]:
        return tuple(line for line in self.lines if line.status == USED)


def _intersection(lines: list[Line]) -> tuple[float, float]:
    # Each line scaled by its current reads resistance a + b L, and all of them pass through (dL, Rs + Rd),
    # so a = (Rs + Rd) - dL b is itself a line in b.
    slopes = np.array([line.slope / line.current for line in lines])
    intercepts = np.array([line.intercept / line.current for line in lines])
    if np.ptp(slopes) <= 1e-12 * np.abs(slopes).max():
        raise SeriesError("the lines are parallel, so they have no common intersection")
    fitted = np.polyfit(slopes, intercepts, 1)
    return float(-fitted[0]), float(fitted[1])


def _miss(line: Line, delta_l: float, resistance: float) -> float:
    # Distance along length from the common point to where the line reaches the common resistance
    return (resistance * line.current - line.intercept) / line.slope - delta_l


def regress(lengths, vg, current, vd, min_correlation: float, spread_um: float, min_lines: int,
            gates: tuple[float, ...] | None = None) -> Regression:
    """The constant-current length regression of Lu and Cooper: vd is (length, gate voltage) in V."""
    lengths = vector(lengths, "lengths", SeriesError)
    vg = vector(vg, "gate voltages", SeriesError)
    current = vector(current, "forced currents", SeriesError)
    vd = np.asarray(vd, float)
    if len(lengths) < 2 or len(np.unique(lengths)) != len(lengths):
        raise SeriesError(f"the regression needs two different lengths or more, got {lengths.tolist()}")
    if len(np.unique(vg)) != len(vg):
        raise SeriesError("a gate voltage is given twice")
    if len(current) != len(vg):
        raise SeriesError(f"{len(current)} forced currents against {len(vg)} gate voltages")
    if vd.shape != (len(lengths), len(vg)):
        raise SeriesError(f"drain voltages have shape {vd.shape}, expected {(len(lengths), len(vg))}")
    if not np.all(np.isfinite(vd)) or not np.all(vd > 0) or not np.all(current > 0):
        raise SeriesError("a drain voltage or forced current is not finite and positive")
    if np.any(lengths <= 0):
        raise SeriesError("a length is not positive")

    # One line a gate voltage
    order = np.argsort(lengths)
    lengths, vd = lengths[order], vd[order]
    lines = []
    for k in np.argsort(vg):
        slope, intercept = np.polyfit(lengths, vd[:, k], 1)
        correlation = float(np.corrcoef(lengths, vd[:, k])[0, 1])
        status = USED if correlation >= min_correlation else LOW_CORRELATION
        lines.append(Line(float(vg[k]), float(current[k]), float(slope), float(intercept), correlation, math.nan,
                          status))

    # The given gate voltages, or the longest run of neighbouring lines that meet within the bound
    if gates is not None:
        chosen = [k for k, line in enumerate(lines) if np.any(np.isclose(line.vg, gates, rtol=0, atol=1e-9))]
    else:
        chosen = _meeting_run(lines, spread_um, min_lines)
    lines = [dataclasses.replace(line, status=OFF_INTERSECTION) if k not in chosen and line.status == USED
             else line for k, line in enumerate(lines)]

    # Misses against the common point, or against all good lines' point where there is none
    used = [line for line in lines if line.status == USED]
    common = len(used) >= max(min_lines, 2)
    measured = used if common else [line for line in lines if line.status != LOW_CORRELATION]
    if len(measured) < 2:
        return Regression(tuple(lines), math.nan, math.nan, math.nan)
    delta_l, resistance = _intersection(measured)
    lines = tuple(dataclasses.replace(line, miss_um=_miss(line, delta_l, resistance)) for line in lines)
    if not common:
        return Regression(lines, math.nan, math.nan, math.nan)
    misses = [line.miss_um for line in lines if line.status == USED]
    return Regression(lines, delta_l, resistance, max(misses) - min(misses))


def _meeting_run(lines: list[Line], spread_um: float, min_lines: int) -> list[int]:
    # Longest first, then the smallest worst miss to 1e-12 um, then the higher gate voltages, as the paper
    # prefers them.
    best, best_key = [], None
    for first in range(len(lines)):
        for last in range(first + max(min_lines, 2) - 1, len(lines)):
            run = lines[first:last + 1]
            if any(line.status != USED for line in run):
                break
            try:
                delta_l, resistance = _intersection(run)
            except SeriesError:
                continue
            worst = max(abs(_miss(line, delta_l, resistance)) for line in run)
            if worst > spread_um:
                continue
            key = (len(run), -round(worst, 12), first)
            if best_key is None or key > best_key:
                best, best_key = list(range(first, last + 1)), key
    return best


# Sweep

class _Record:
    """A sweep record kept as one .npz archive of its fields."""

    def save(self, path: Path):
        with files.replacing(path, "wb") as stream:
            np.savez(stream, **{field.name: getattr(self, field.name) for field in dataclasses.fields(self)})

    @classmethod
    def load(cls, path: Path):
        try:
            return cls._read(path)
        except SweepError as error:
            raise SeriesError(str(error)) from None

    @classmethod
    def _fields(cls, path: Path, texts: tuple[str, ...], numbers: tuple[str, ...]) -> tuple[dict, dict]:
        """The archive's arrays, and its text, number and axis fields checked, with the axes vg and lengths."""
        arrays = read_arrays(path, [field.name for field in dataclasses.fields(cls)])
        values = {name: checked_text(arrays, name, path) for name in texts}
        for name in numbers:
            values[name] = float(checked_array(arrays, name, path, "f", ()))
        for name in ("vg", "lengths"):
            values[name] = checked_vector(arrays, name, path)
            if not (values[name][0] > 0 and np.all(np.diff(values[name]) > 0)):
                raise SeriesError(f"{path}: {name} is not positive and strictly ascending")
        return arrays, values


@dataclass(frozen=True)
class SeriesSweep(_Record):
    """Drain voltages of the length series under a forced current, in magnitudes, by (length, gate voltage)."""
    device: str
    polarity: str
    corner: str
    section: str
    temp: float
    added_ohms: float
    vd_linear: float
    width: float
    vg: np.ndarray
    lengths: np.ndarray
    current: np.ndarray
    vd: np.ndarray
    vth_psp: np.ndarray

    @classmethod
    def _read(cls, path: Path) -> "SeriesSweep":
        arrays, values = cls._fields(path, ("device", "polarity", "corner", "section"),
                                     ("temp", "added_ohms", "vd_linear", "width"))
        points = (len(values["lengths"]), len(values["vg"]))
        values["current"] = checked_array(arrays, "current", path, "f", values["vg"].shape)
        values["vd"] = checked_array(arrays, "vd", path, "f", points)
        values["vth_psp"] = checked_array(arrays, "vth_psp", path, "f", points)

        if values["polarity"] not in ("n", "p"):
            raise SeriesError(f"{path}: polarity {values['polarity']!r} is not n or p")
        if not (np.all(values["current"] > 0) and np.all(values["vd"] > 0)):
            raise SeriesError(f"{path}: a forced current or drain voltage is not positive")
        if values["added_ohms"] < 0:
            raise SeriesError(f"{path}: added_ohms is negative")
        return cls(**values)


def gate_voltages(plan: Plan) -> np.ndarray:
    series = plan.series
    return np.round(series.vg_start + np.arange(series.vg_points) * series.vg_step, 12)


def series_job(plan: Plan, device: Device, corner: Corner, added: bool = False) -> Job:
    series = plan.series
    sign = device.sign
    instances = [f"{length:g}" for length in series.lengths]
    vectors = ["i(vp)"]
    for index in range(len(instances)):
        vectors += [f"v(d{index})", f"@n.x{index}.n{device.name}[vth]"]
    kind = ADDED_KIND if added else KIND
    deck = template.render(
        "series.sp.j2", device=device.name, section=corner.section, temp=f"{corner.temp:g}", lengths=instances,
        width=f"{series.width:g}", probe_length=instances[-1], vd_linear=f"{sign * series.vd_linear:g}",
        added=f"{series.added_ohms:g}" if added else None, vectors=vectors,
        vg_start=f"{sign * series.vg_start:g}", vg_stop=f"{sign * series.vg_stop:g}",
        vg_step=f"{sign * series.vg_step:g}")
    return Job(name=sweep_name(kind, device, corner), deck=deck, vectors=tuple(vectors), points=series.vg_points,
               labels={"kind": kind})


def load_series(plan: Plan, device: Device, corner: Corner, vectors: dict[str, np.ndarray], source: str,
                added: bool = False) -> SeriesSweep:
    series = plan.series
    sign = device.sign
    vg = gate_voltages(plan)
    scale = sign * vectors["scale"]
    if scale.shape != vg.shape or not np.all(np.abs(scale - vg) < 1e-9):
        raise SeriesError(f"{source}: gate sweep is not the plan's {vg[0]:g} to {vg[-1]:g} V")

    # The probe's source delivers the drain current, so its branch current has the opposite sign.
    current = -sign * vectors["i(vp)"]
    if not np.all(current > 0):
        gate = vg[int(np.argmax(~(current > 0)))]
        raise SeriesError(f"{source}: {device.name} forced current is not positive at Vg {gate:g} V")
    drains = np.empty((len(series.lengths), len(vg)))
    vth = np.empty_like(drains)
    for index, length in enumerate(series.lengths):
        drain = sign * vectors[f"v(d{index})"]
        if not np.all(drain > 0):
            gate = vg[int(np.argmax(~(drain > 0)))]
            raise SeriesError(f"{source}: {device.name} L {length:g} um drain voltage is not positive at "
                              f"Vg {gate:g} V")
        drains[index] = drain
        vth[index] = vectors[f"@n.x{index}.n{device.name}[vth]"]

    return SeriesSweep(device=device.name, polarity=device.polarity, corner=corner.name, section=corner.section,
                       temp=corner.temp, added_ohms=series.added_ohms if added else 0.0,
                       vd_linear=series.vd_linear, width=series.width, vg=vg, lengths=np.array(series.lengths),
                       current=current, vd=drains, vth_psp=vth)


def check_slice(sweep: SeriesSweep, plan: Plan, device: Device, corner: Corner, added: bool, path: Path) -> None:
    series = plan.series
    expected = {
        "device": (sweep.device, device.name), "polarity": (sweep.polarity, device.polarity),
        "corner": (sweep.corner, corner.name), "section": (sweep.section, corner.section),
        "temp": (sweep.temp, corner.temp), "added_ohms": (sweep.added_ohms, series.added_ohms if added else 0.0),
        "vd_linear": (sweep.vd_linear, series.vd_linear), "width": (sweep.width, series.width),
    }
    for name, (found, wanted) in expected.items():
        if found != wanted:
            raise SeriesError(f"{path}: sweep has {name} {found}, the plan {wanted}; run `caswing sweep` again")
    for name, wanted in (("vg", gate_voltages(plan)), ("lengths", np.array(series.lengths))):
        found = getattr(sweep, name)
        if found.shape != wanted.shape or not np.allclose(found, wanted, rtol=0, atol=1e-9):
            raise SeriesError(f"{path}: sweep {name} differs from the plan's; run `caswing sweep` again")


def series_path(build: Path, device: Device, corner: Corner, added: bool = False) -> Path:
    return build / "sweeps" / f"{sweep_name(ADDED_KIND if added else KIND, device, corner)}.npz"


# PSP's own series resistance

@dataclass(frozen=True)
class OwnSweep(_Record):
    """Drain currents at one drain bias, as the section has the devices and with its rsw1 multiplier at 0, in
    magnitudes, by (length, gate voltage)."""
    device: str
    polarity: str
    corner: str
    section: str
    temp: float
    vd_linear: float
    width: float
    multiplier: str
    multiplier_value: float
    vg: np.ndarray
    lengths: np.ndarray
    current: np.ndarray
    current_zero: np.ndarray

    @property
    def resistance(self) -> np.ndarray:
        """PSP's own Rs + Rd in ohm: the drop in Vd/Id when the multiplier is set to 0."""
        return self.vd_linear / self.current - self.vd_linear / self.current_zero

    @classmethod
    def _read(cls, path: Path) -> "OwnSweep":
        arrays, values = cls._fields(path, ("device", "polarity", "corner", "section", "multiplier"),
                                     ("temp", "vd_linear", "width", "multiplier_value"))
        points = (len(values["lengths"]), len(values["vg"]))
        for name in ("current", "current_zero"):
            values[name] = checked_array(arrays, name, path, "f", points)

        if values["polarity"] not in ("n", "p"):
            raise SeriesError(f"{path}: polarity {values['polarity']!r} is not n or p")
        if not values["vd_linear"] > 0:
            raise SeriesError(f"{path}: vd_linear is not positive")
        _check_own_currents(values["current"], values["current_zero"], values["vg"], values["lengths"],
                            values["multiplier"], str(path))
        return cls(**values)


def _check_own_currents(current, zero, vg, lengths, multiplier: str, source: str) -> None:
    for name, values in (("current", current), ("current with the multiplier at 0", zero)):
        if not np.all(values > 0):
            length, gate = np.argwhere(~(values > 0))[0]
            raise SeriesError(f"{source}: {name} is not positive at L {lengths[length]:g} um, Vg {vg[gate]:g} V")

    # A multiplier name that the section does not use leaves the currents equal, and ngspice says nothing.
    if not np.all(zero > current):
        length, gate = np.argwhere(~(zero > current))[0]
        raise SeriesError(f"{source}: with {multiplier} at 0 the current is not above the section's at "
                          f"L {lengths[length]:g} um, Vg {vg[gate]:g} V, so the override did not take")


def multiplier_name(device: Device) -> str:
    # The kit names each device's multiplier after its model: sg13_lv_nmos has sg13g2_lv_nmos_rsw1.
    if not device.name.startswith("sg13_"):
        raise SeriesError(f"{device.name}: no rsw1 multiplier name for a device outside the sg13_ family")
    return f"sg13g2_{device.name.removeprefix('sg13_')}_rsw1"


def section_parameter(corner_lib: Path, section: str, name: str) -> float:
    """The section's value of one rsw1 multiplier, which PSP's own series resistance needs."""
    try:
        found = kit.section_parameter(corner_lib, section, name)
    except KitError as error:
        raise SeriesError(str(error)) from None
    if found is None:
        raise SeriesError(f"{corner_lib}: section {section} sets no {name}, so PSP's own series resistance "
                          "cannot be measured")
    return found


def own_lengths(plan: Plan) -> tuple[float, float]:
    return plan.series.lengths[0], plan.series.lengths[-1]


def own_jobs(plan: Plan, device: Device, corner: Corner) -> tuple[Job, Job]:
    """Two decks at the constant-current gate grid: the section as it is, and its rsw1 multiplier at 0."""
    series = plan.series
    sign = device.sign
    lengths = [f"{length:g}" for length in own_lengths(plan)]
    vectors = [f"i(vi{index})" for index in range(len(lengths))]
    made = []
    for kind, multiplier in ((OWN_KIND, None), (OWN_ZERO_KIND, multiplier_name(device))):
        deck = template.render(
            "series_psp.sp.j2", device=device.name, section=corner.section, temp=f"{corner.temp:g}",
            multiplier=multiplier, lengths=lengths, width=f"{series.width:g}",
            vd_linear=f"{sign * series.vd_linear:g}", vectors=vectors, vg_start=f"{sign * series.vg_start:g}",
            vg_stop=f"{sign * series.vg_stop:g}", vg_step=f"{sign * series.vg_step:g}")
        made.append(Job(name=sweep_name(kind, device, corner), deck=deck, vectors=tuple(vectors),
                        points=series.vg_points, labels={"kind": kind}))
    return made[0], made[1]


def load_own(plan: Plan, device: Device, corner: Corner, multiplier_value: float,
             section_vectors: dict[str, np.ndarray], zero_vectors: dict[str, np.ndarray],
             sources: tuple[str, str]) -> OwnSweep:
    series = plan.series
    sign = device.sign
    vg = gate_voltages(plan)
    lengths = np.array(own_lengths(plan))
    currents = []
    for vectors, source in zip((section_vectors, zero_vectors), sources):
        scale = sign * vectors["scale"]
        if scale.shape != vg.shape or not np.all(np.abs(scale - vg) < 1e-9):
            raise SeriesError(f"{source}: gate sweep is not the plan's {vg[0]:g} to {vg[-1]:g} V")

        # Each 0 V source carries the drain current from the drain supply into its device.
        currents.append(np.array([sign * vectors[f"i(vi{index})"] for index in range(len(lengths))]))
    _check_own_currents(currents[0], currents[1], vg, lengths, multiplier_name(device), " and ".join(sources))
    return OwnSweep(device=device.name, polarity=device.polarity, corner=corner.name, section=corner.section,
                    temp=corner.temp, vd_linear=series.vd_linear, width=series.width,
                    multiplier=multiplier_name(device), multiplier_value=multiplier_value, vg=vg, lengths=lengths,
                    current=currents[0], current_zero=currents[1])


def check_own_slice(sweep: OwnSweep, plan: Plan, device: Device, corner: Corner, path: Path) -> None:
    series = plan.series
    expected = {
        "device": (sweep.device, device.name), "polarity": (sweep.polarity, device.polarity),
        "corner": (sweep.corner, corner.name), "section": (sweep.section, corner.section),
        "temp": (sweep.temp, corner.temp), "vd_linear": (sweep.vd_linear, series.vd_linear),
        "width": (sweep.width, series.width),
    }
    for name, (found, wanted) in expected.items():
        if found != wanted:
            raise SeriesError(f"{path}: sweep has {name} {found}, the plan {wanted}; run `caswing sweep` again")
    for name, wanted in (("vg", gate_voltages(plan)), ("lengths", np.array(own_lengths(plan)))):
        found = getattr(sweep, name)
        if found.shape != wanted.shape or not np.allclose(found, wanted, rtol=0, atol=1e-9):
            raise SeriesError(f"{path}: sweep {name} differs from the plan's; run `caswing sweep` again")


def own_path(build: Path, device: Device, corner: Corner) -> Path:
    return build / "sweeps" / f"{sweep_name(OWN_KIND, device, corner)}.npz"


# Results

@dataclass(frozen=True)
class OwnResistance:
    """PSP's own Rs + Rd by (length, gate voltage), and the gate voltages that its figure is taken over."""
    multiplier: str
    multiplier_value: float
    lengths: tuple[float, ...]
    vg: tuple[float, ...]
    resistance_ohm: tuple[tuple[float, ...], ...]
    gates: tuple[float, ...]

    @property
    def taken(self) -> np.ndarray:
        """The values at the chosen gate voltages, at every length."""
        chosen = [k for k, gate in enumerate(self.vg) if np.any(np.isclose(gate, self.gates, rtol=0, atol=1e-9))]
        return np.array(self.resistance_ohm)[:, chosen]

    @property
    def mean_ohm(self) -> float:
        return float(self.taken.mean())

    @property
    def low_ohm(self) -> float:
        return float(self.taken.min())

    @property
    def high_ohm(self) -> float:
        return float(self.taken.max())


@dataclass(frozen=True)
class SeriesResult:
    """Both regressions of one device and corner, with what the deck reached and PSP's own Rs + Rd."""
    device: str
    corner: str
    temp: float
    plain: Regression
    added: Regression
    added_ohms: float
    lengths: tuple[float, ...]
    width: float
    vd_reached: tuple[float, float]
    current_range: tuple[float, float]
    vth_shift: float
    own: OwnResistance

    @property
    def shift_ohm(self) -> float:
        return self.added.resistance_ohm - self.plain.resistance_ohm

    @property
    def own_error(self) -> float:
        """The regression's Rs + Rd less PSP's own, over PSP's own, or nan without a common point."""
        return (self.plain.resistance_ohm - self.own.mean_ohm) / self.own.mean_ohm

    @property
    def meets_own(self) -> bool:
        return self.plain.common and abs(self.own_error) <= OWN_TOLERANCE


def own_resistance(own: OwnSweep, plain: Regression) -> OwnResistance:
    """PSP's own figure at the gate voltages that the regression used, or at every one where it has no
    common point."""
    gates = tuple(line.vg for line in plain.used) if plain.common else tuple(float(gate) for gate in own.vg)
    return OwnResistance(own.multiplier, own.multiplier_value, tuple(float(length) for length in own.lengths),
                         tuple(float(gate) for gate in own.vg),
                         tuple(tuple(float(value) for value in row) for row in own.resistance), gates)


def result(plan: Plan, plain: SeriesSweep, added: SeriesSweep, own: OwnSweep) -> SeriesResult:
    series = plan.series
    if not np.allclose(plain.vg, added.vg) or not np.allclose(plain.lengths, added.lengths):
        raise SeriesError(f"{plain.device} {plain.corner}: the two constant-current runs differ in grid")
    matched = ((own.device, own.corner) == (plain.device, plain.corner) and own.vg.shape == plain.vg.shape
               and own.lengths.shape == (2,) and np.allclose(own.vg, plain.vg)
               and np.allclose(own.lengths, plain.lengths[[0, -1]]))
    if not matched:
        raise SeriesError(f"{plain.device} {plain.corner}: PSP's own run differs from the constant-current run "
                          "in device, corner or grid")
    base = regress(plain.lengths, plain.vg, plain.current, plain.vd, series.min_correlation,
                   series.intersection_spread_um, series.min_lines)
    gates = tuple(line.vg for line in base.used) if base.common else ()
    shifted = regress(added.lengths, added.vg, added.current, added.vd, series.min_correlation,
                      series.intersection_spread_um, series.min_lines, gates=gates)
    # PSP's vth at the shortest length against the longest, at the highest gate voltage
    shift = float(plain.vth_psp[0, -1] - plain.vth_psp[-1, -1])
    return SeriesResult(plain.device, plain.corner, plain.temp, base, shifted, added.added_ohms,
                        tuple(float(length) for length in plain.lengths), plain.width, (float(plain.vd.min()), float(plain.vd.max())),
                        (float(plain.current.min()), float(plain.current.max())), shift,
                        own_resistance(own, base))


LINE_COLUMNS = ["device", "corner", "temp_c", "added_ohms", "vg_v", "current_a", "slope_v_per_um", "intercept_v",
                "correlation", "miss_um", "status", "delta_l_um", "resistance_ohm"]


def write_lines(path: Path, results: list[SeriesResult]) -> None:
    with files.replacing(path, newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(LINE_COLUMNS)
        for found in results:
            for regression, ohms in ((found.plain, 0.0), (found.added, found.added_ohms)):
                for line in regression.lines:
                    writer.writerow([found.device, found.corner, f"{found.temp:g}", f"{ohms:g}", f"{line.vg:g}",
                                     f"{line.current:.6e}", f"{line.slope:.6e}", f"{line.intercept:.6e}",
                                     f"{line.correlation:.8f}", _text(line.miss_um, ".6f"), line.status,
                                     _text(regression.delta_l_um, ".6f"), _text(regression.resistance_ohm, ".3f")])


def _text(value: float, form: str) -> str:
    return "none" if not math.isfinite(value) else format(value, form)


def _number(value: float) -> float | None:
    return value if math.isfinite(value) else None


def _regression_json(regression: Regression) -> dict:
    return {"delta_l_um": _number(regression.delta_l_um), "resistance_ohm": _number(regression.resistance_ohm),
            "spread_um": _number(regression.spread_um),
            "lines": [{**dataclasses.asdict(line), "miss_um": _number(line.miss_um)} for line in regression.lines]}


def write_result(path: Path, found: SeriesResult) -> None:
    data = {"device": found.device, "corner": found.corner, "temp_c": found.temp, "added_ohms": found.added_ohms,
            "lengths_um": list(found.lengths), "width_um": found.width,
            "vd_reached_v": list(found.vd_reached), "current_range_a": list(found.current_range),
            "vth_shift_v": found.vth_shift, "plain": _regression_json(found.plain),
            "added": _regression_json(found.added), "own": _own_json(found.own),
            "error_against_own": _number(found.own_error)}
    files.write_text(path, json.dumps(data, indent=1) + "\n")


def _own_json(own: OwnResistance) -> dict:
    return {"multiplier": own.multiplier, "multiplier_value": own.multiplier_value, "lengths_um": list(own.lengths),
            "vg_v": list(own.vg), "resistance_ohm": [list(row) for row in own.resistance_ohm],
            "gates_v": list(own.gates), "mean_ohm": own.mean_ohm, "low_ohm": own.low_ohm, "high_ohm": own.high_ohm}


def _field(table: dict, name: str, kind, path: Path, optional: bool = False):
    if name not in table:
        raise SeriesError(f"{path}: {name} missing; run `caswing extract` again")
    value = table[name]
    if value is None and optional:
        return math.nan
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SeriesError(f"{path}: {name} {value!r} is not a finite number")
        return float(value)
    if not isinstance(value, kind):
        raise SeriesError(f"{path}: {name} {value!r} is not a {kind.__name__}")
    return value


def _pair(table: dict, name: str, path: Path) -> tuple[float, float]:
    value = _field(table, name, list, path)
    if len(value) != 2:
        raise SeriesError(f"{path}: {name} is not a pair")
    return tuple(_field({name: item}, name, float, path) for item in value)


def _lengths(table: dict, path: Path) -> tuple[float, ...]:
    value = _field(table, "lengths_um", list, path)
    lengths = tuple(_field({"lengths_um": item}, "lengths_um", float, path) for item in value)
    if len(lengths) < 2:
        raise SeriesError(f"{path}: lengths_um holds fewer than two lengths")
    return lengths


def _read_regression(table, path: Path) -> Regression:
    if not isinstance(table, dict):
        raise SeriesError(f"{path}: a regression is not a table")
    lines = []
    for entry in _field(table, "lines", list, path):
        if not isinstance(entry, dict):
            raise SeriesError(f"{path}: a line is not a table")
        status = _field(entry, "status", str, path)
        if status not in STATUSES:
            raise SeriesError(f"{path}: line status {status!r} is not one of {', '.join(STATUSES)}")
        lines.append(Line(*(_field(entry, name, float, path, optional=name == "miss_um")
                            for name in ("vg", "current", "slope", "intercept", "correlation", "miss_um")),
                          status))
    if not lines:
        raise SeriesError(f"{path}: a regression holds no line")
    return Regression(tuple(lines), *(_field(table, name, float, path, optional=True)
                                      for name in ("delta_l_um", "resistance_ohm", "spread_um")))


def _numbers(table: dict, name: str, path: Path) -> tuple[float, ...]:
    return tuple(_field({name: item}, name, float, path) for item in _field(table, name, list, path))


def _read_own(table: dict, path: Path) -> OwnResistance:
    lengths, vg, gates = (_numbers(table, name, path) for name in ("lengths_um", "vg_v", "gates_v"))
    rows = tuple(_numbers({"resistance_ohm": row}, "resistance_ohm", path)
                 for row in _field(table, "resistance_ohm", list, path))
    if len(rows) != len(lengths) or any(len(row) != len(vg) for row in rows):
        raise SeriesError(f"{path}: own resistance_ohm is not {len(lengths)} rows of {len(vg)} values")
    if not all(value > 0 for row in rows for value in row):
        raise SeriesError(f"{path}: own resistance_ohm holds a value that is not positive")
    if not gates or not all(np.any(np.isclose(gate, vg, rtol=0, atol=1e-9)) for gate in gates):
        raise SeriesError(f"{path}: own gates_v {list(gates)} are not gate voltages of its table")
    own = OwnResistance(_field(table, "multiplier", str, path), _field(table, "multiplier_value", float, path),
                        lengths, vg, rows, gates)

    # The figures must be those of the table.
    for name in ("mean_ohm", "low_ohm", "high_ohm"):
        stored = _field(table, name, float, path)
        if not math.isclose(stored, getattr(own, name), rel_tol=1e-9, abs_tol=1e-9):
            raise SeriesError(f"{path}: own {name} {stored:g} is not {getattr(own, name):g} from its table")
    return own


def read_result(path: Path) -> SeriesResult:
    data = files.read_json(path, SeriesError, "series result", "caswing extract")
    if not isinstance(data, dict):
        raise SeriesError(f"{path}: not a table")
    found = SeriesResult(_field(data, "device", str, path), _field(data, "corner", str, path),
                         _field(data, "temp_c", float, path), _read_regression(data.get("plain"), path),
                         _read_regression(data.get("added"), path), _field(data, "added_ohms", float, path),
                         _lengths(data, path), _field(data, "width_um", float, path),
                         _pair(data, "vd_reached_v", path), _pair(data, "current_range_a", path),
                         _field(data, "vth_shift_v", float, path), _read_own(_field(data, "own", dict, path), path))

    # PSP's own table has the regression's gate voltages, its figure is taken at those the regression used,
    # and the error follows from both.
    gates = tuple(line.vg for line in found.plain.lines)
    if len(gates) != len(found.own.vg) or not np.allclose(gates, found.own.vg, rtol=0, atol=1e-9):
        raise SeriesError(f"{path}: own vg_v {list(found.own.vg)} are not the regression's {list(gates)}")
    wanted = tuple(line.vg for line in found.plain.used) if found.plain.common else found.own.vg
    if len(wanted) != len(found.own.gates) or not np.allclose(wanted, found.own.gates, rtol=0, atol=1e-9):
        raise SeriesError(f"{path}: own gates_v {list(found.own.gates)} are not the regression's {list(wanted)}")
    error = _field(data, "error_against_own", float, path, optional=True)
    if math.isnan(error) != math.isnan(found.own_error) or (
            not math.isnan(error) and not math.isclose(error, found.own_error, rel_tol=1e-9, abs_tol=1e-12)):
        raise SeriesError(f"{path}: error_against_own {error:g} is not {found.own_error:g} from the two figures")
    return found
