import dataclasses
import zipfile
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from caswing import files, template
from caswing.plan import Corner, Device, Plan
from caswing.pool import Job
from caswing.threshold import RESOLUTION


class SweepError(Exception):
    pass


# The fit takes its points from these kinds. The cells', knots' and insets' sweeps are held out of it.
FIT_KINDS = ("transfer", "width", "body", "output")
KNOT_KINDS = ("knots", "insets")
KINDS = (*FIT_KINDS, "cells", *KNOT_KINDS)

# The gate sweeps that are extracted. The cells', knots' and insets' sweeps run on the gate deck too, but they are
# only judged.
GATE_KINDS = ("transfer", "width", "body")

# The corner-order check compares the sections over these sweeps at the order temperature.
ORDER_KINDS = ("transfer", "width")


# Instance geometry, its unit in the grid against the deck's, and its name in the deck
GEOMETRY = {"drain_area": (1e-12, "ad"), "source_area": (1e-12, "as"), "drain_perimeter": (1e-6, "pd"),
            "source_perimeter": (1e-6, "ps")}


@dataclass(frozen=True)
class Grid:
    """What the plan asks of one sweep: its axes, its devices and what is held out of the fit.

    Each instance has its finger width (um) in widths and its finger count in fingers, one when not given. Its drain
    and source area (um²) and perimeter (um) are totals over its fingers, and zero, the default, where the deck gives
    none and the kit's subcircuit sets them.
    """
    kind: str
    vg: np.ndarray
    vd: np.ndarray
    vsb: np.ndarray
    lengths: np.ndarray
    widths: np.ndarray
    held_out: np.ndarray
    vd_held_out: np.ndarray
    vsb_held_out: np.ndarray
    fingers: np.ndarray = field(default=None, kw_only=True)
    drain_area: np.ndarray = field(default=None, kw_only=True)
    drain_perimeter: np.ndarray = field(default=None, kw_only=True)
    source_area: np.ndarray = field(default=None, kw_only=True)
    source_perimeter: np.ndarray = field(default=None, kw_only=True)

    def __post_init__(self):
        count = len(self.lengths)
        if self.fingers is None:
            object.__setattr__(self, "fingers", np.ones(count, int))
        for name in GEOMETRY:
            if getattr(self, name) is None:
                object.__setattr__(self, name, np.zeros(count))

    @property
    def shape(self) -> tuple[int, int, int, int]:
        return len(self.lengths), len(self.vsb), len(self.vd), len(self.vg)


def instance_sizes(axes: Grid) -> list[str]:
    """The size of each instance as its deck line gives it, with its total width over the fingers."""
    sizes = []
    for index in range(len(axes.lengths)):
        fingers = int(axes.fingers[index])
        size = f"w={axes.widths[index] * fingers:g}u l={axes.lengths[index]:g}u ng={fingers}"
        if axes.drain_area[index] > 0:
            size += "".join(f" {name}={getattr(axes, key)[index] * scale:g}" for key, (scale, name) in GEOMETRY.items())
        sizes.append(size)
    return sizes


def grid(plan: Plan, kind: str) -> Grid:
    transfer = plan.transfer
    gate = np.round(np.arange(transfer.vg_points) * transfer.vg_step, 12)
    zero = np.zeros(1)
    if kind == "transfer":
        lengths = np.array(transfer.lengths)
        widths = np.full(len(lengths), transfer.width)
        held_out = np.isin(lengths, transfer.lengths_held_out)
        vg, vd, vsb, vsb_held_out = gate, np.array(transfer.vd), zero, np.zeros(1, bool)
    elif kind == "width":
        widths = np.array(plan.width.widths)
        lengths = np.full(len(widths), plan.width.length)
        held_out = np.isin(widths, plan.width.widths_held_out)
        vg, vd, vsb, vsb_held_out = gate, np.array(transfer.vd), zero, np.zeros(1, bool)
    elif kind == "body":
        body = plan.body
        widths = np.array(body.widths)
        lengths = np.full(len(widths), body.length)
        # A cell width that the width sweep holds out stays out of the fit here too, at every body bias.
        held_out = np.isin(widths, plan.width.widths_held_out) if body.length == plan.width.length \
            else np.zeros(len(widths), bool)
        vg, vd, vsb = gate, np.array(body.vd), np.array(body.vsb)
        vsb_held_out = np.isin(vsb, body.vsb_held_out)
    elif kind == "output":
        output = plan.output
        lengths = np.array(transfer.lengths)
        widths = np.full(len(lengths), transfer.width)
        held_out = np.isin(lengths, transfer.lengths_held_out)
        vg = np.round(output.vg_start + np.arange(output.vg_points) * output.vg_step, 12)
        vd = np.round(np.arange(output.vd_points) * output.vd_step, 12)
        vsb, vsb_held_out = zero, np.zeros(1, bool)
    elif kind == "cells":
        return _cells_grid(plan, gate)
    elif kind in KNOT_KINDS:
        return _knots_grid(plan, kind, gate)
    else:
        raise SweepError(f"no sweep kind {kind!r} (kinds are {', '.join(KINDS)})")
    vd_held_out = np.array([plan.drain_held_out(float(v)) for v in vd], bool)
    return Grid(kind, vg, vd, vsb, lengths, widths, held_out, vd_held_out, vsb_held_out)


def _cells_grid(plan: Plan, gate: np.ndarray) -> Grid:
    cells = plan.cells
    instances = cells.instances
    count = len(instances)

    def each(name: str) -> np.ndarray:
        return np.array([getattr(instance, name) / GEOMETRY[name][0] for instance in instances])

    # The whole sweep is held out by its own class, so no drain or body bias is marked on its own.
    return Grid("cells", gate, np.array(cells.vd), np.array(cells.vsb), np.full(count, cells.length),
                np.round([instance.finger_width for instance in instances], 12), np.ones(count, bool),
                np.zeros(len(cells.vd), bool), np.zeros(len(cells.vsb), bool),
                fingers=np.array([instance.fingers for instance in instances], int),
                **{name: each(name) for name in GEOMETRY})


def _knots_grid(plan: Plan, kind: str, gate: np.ndarray) -> Grid:
    # The knots and the inset lengths run in decks of their own. In one deck of 22 PMOS at mos_ss and -40 C,
    # ngspice found no DC operating point at Vg 0 V, where 16 of them took one.
    knots = plan.knots
    if kind == "knots":
        lengths, vd = np.array(knots.transfer_lengths), np.array(knots.vd_at_knots)
    else:
        lengths, vd = np.array(knots.lengths_held_out), np.array(knots.vd)
    count = len(lengths)

    # The whole sweep is held out by its own class, so no drain or body bias is marked on its own.
    return Grid(kind, gate, vd, np.zeros(1), lengths, np.full(count, plan.transfer.width), np.ones(count, bool),
                np.zeros(len(vd), bool), np.zeros(1, bool))


@dataclass(frozen=True)
class Sweep(Grid):
    """A grid as ngspice ran it, with the drain currents and PSP's vth by (instance, Vsb, Vd, Vg)."""
    device: str
    polarity: str
    corner: str
    section: str
    temp: float
    id: np.ndarray
    vth_psp: np.ndarray

    def index(self, length: float, width: float | None = None) -> int:
        found = np.isclose(self.lengths, length, rtol=0, atol=1e-9)
        if width is not None:
            found &= np.isclose(self.widths, width, rtol=0, atol=1e-9)
        found = np.flatnonzero(found)
        if found.size != 1:
            where = f"L {length:g} um" + ("" if width is None else f", W {width:g} um")
            raise SweepError(f"{self.kind} {self.device} {self.corner}: no single device of {where} in the sweep")
        return int(found[0])

    def curve(self, length: float, vd_index: int = 0, width: float | None = None,
              vsb_index: int = 0) -> tuple[np.ndarray, np.ndarray]:
        return self.vg, self.id[self.index(length, width), vsb_index, vd_index]

    def save(self, path: Path):
        with files.replacing(path, "wb") as stream:
            np.savez(stream, **{field.name: getattr(self, field.name) for field in dataclasses.fields(self)})

    @classmethod
    def load(cls, path: Path) -> "Sweep":
        arrays = read_arrays(path, [field.name for field in dataclasses.fields(cls)])
        kind, device, polarity, corner, section = (checked_text(arrays, name, path)
                                                   for name in ("kind", "device", "polarity", "corner", "section"))
        if kind not in KINDS:
            raise SweepError(f"{path}: kind {kind!r} is not a sweep kind")
        if polarity not in ("n", "p"):
            raise SweepError(f"{path}: polarity {polarity!r} is not n or p")
        temp = float(checked_array(arrays, "temp", path, "f", ()))

        # Axes
        vg = checked_vector(arrays, "vg", path)
        vd = checked_vector(arrays, "vd", path)
        vsb = checked_vector(arrays, "vsb", path)
        lengths = checked_vector(arrays, "lengths", path)
        if not np.all(np.diff(vg) > 0):
            raise SweepError(f"{path}: vg is not strictly ascending")
        # Only the output sweep starts its drain at 0 V.
        lowest = 0 if kind == "output" else np.nextafter(0, 1)
        if not (vd[0] >= lowest and np.all(np.diff(vd) > 0)):
            raise SweepError(f"{path}: vd is not {'zero or ' if kind == 'output' else ''}positive and strictly "
                             "ascending")
        if not (vsb[0] >= 0 and np.all(np.diff(vsb) > 0)):
            raise SweepError(f"{path}: vsb is not zero or positive and strictly ascending")
        if not (np.all(lengths > 0)):
            raise SweepError(f"{path}: lengths holds a length that is not positive")

        # Arrays against the axes
        widths = checked_array(arrays, "widths", path, "f", lengths.shape)
        if not np.all(widths > 0):
            raise SweepError(f"{path}: widths holds a width that is not positive")
        fingers = checked_array(arrays, "fingers", path, "i", lengths.shape)
        if not np.all(fingers >= 1):
            raise SweepError(f"{path}: fingers holds a count under 1")
        geometry = {name: checked_array(arrays, name, path, "f", lengths.shape) for name in GEOMETRY}
        for name, values in geometry.items():
            if not np.all(values >= 0):
                raise SweepError(f"{path}: {name} holds a negative value")
        given = np.array([values > 0 for values in geometry.values()])
        if not np.all(given.all(axis=0) | ~given.any(axis=0)):
            raise SweepError(f"{path}: an instance gives some of its drain and source geometry and not the rest")
        held_out = checked_array(arrays, "held_out", path, "b", lengths.shape)
        vd_held_out = checked_array(arrays, "vd_held_out", path, "b", vd.shape)
        vsb_held_out = checked_array(arrays, "vsb_held_out", path, "b", vsb.shape)
        shape = (len(lengths), len(vsb), len(vd), len(vg))
        current = checked_array(arrays, "id", path, "f", shape)
        if not np.all(current[:, :, vd > 0] >= -RESOLUTION):
            raise SweepError(f"{path}: id holds a current of the wrong sign")
        vth_psp = checked_array(arrays, "vth_psp", path, "f", shape)

        return cls(kind=kind, device=device, polarity=polarity, corner=corner, section=section, temp=temp, vg=vg,
                   vd=vd, vsb=vsb, lengths=lengths, widths=widths, fingers=fingers, **geometry, held_out=held_out,
                   vd_held_out=vd_held_out, vsb_held_out=vsb_held_out, id=current, vth_psp=vth_psp)


def read_arrays(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    # Check the zip signature first, since np.load takes any other file for a single array or a pickle.
    try:
        with open(path, "rb") as handle:
            signature = handle.read(4)
    except OSError as error:
        raise SweepError(f"{path}: cannot read sweep ({error.strerror})") from None
    if signature != b"PK\x03\x04":
        raise SweepError(f"{path}: cannot read sweep (not a zip archive of arrays)")

    # np.load lets zipfile, zlib and EOF errors of a damaged archive through, so each is caught here.
    try:
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, KeyError, NotImplementedError, zipfile.BadZipFile, zlib.error) as error:
        raise SweepError(f"{path}: cannot read sweep ({error})") from None

    missing = [name for name in names if name not in arrays]
    if missing:
        raise SweepError(f"{path}: sweep lacks the array {', '.join(missing)}")
    unknown = sorted(set(arrays) - set(names))
    if unknown:
        raise SweepError(f"{path}: sweep holds the unknown array {', '.join(unknown)}")
    return arrays


def checked_array(arrays: dict, name: str, path: Path, kind: str, shape: tuple) -> np.ndarray:
    value = arrays[name]
    kinds = {"f": "float", "b": "bool", "U": "text", "i": "integer"}
    if value.dtype.kind != kind:
        raise SweepError(f"{path}: {name} has dtype {value.dtype}, expected {kinds[kind]}")
    if value.shape != shape:
        raise SweepError(f"{path}: {name} has shape {value.shape}, expected {shape}")
    if kind == "f" and not np.all(np.isfinite(value)):
        raise SweepError(f"{path}: {name} holds a value that is not finite")
    return value


def checked_vector(arrays: dict, name: str, path: Path) -> np.ndarray:
    value = arrays[name]
    if value.ndim != 1 or value.size == 0:
        raise SweepError(f"{path}: {name} has shape {value.shape}, expected a non-empty list of values")
    return checked_array(arrays, name, path, "f", value.shape)


def checked_text(arrays: dict, name: str, path: Path) -> str:
    text = str(checked_array(arrays, name, path, "U", ()))
    if not text:
        raise SweepError(f"{path}: {name} is empty")
    return text


def level_expression(levels: list[float]) -> str:
    # Selector steps 0, 1, 2 ... pick the levels in order; exact values, no interpolation.
    expression = f"{levels[-1]:g}"
    for step in reversed(range(len(levels) - 1)):
        expression = f"V(sel) < {step + 0.5:g} ? {levels[step]:g} : {expression}"
    return expression


def sweep_name(kind: str, device: Device, corner: Corner) -> str:
    return f"{kind}-{device.name}-{corner.name}-{corner.temp:g}"


def _vth_vector(index: int, device: Device) -> str:
    return f"@n.x{index}.n{device.name}[vth]"


def sweep_job(plan: Plan, kind: str, device: Device, corner: Corner) -> Job:
    axes = grid(plan, kind)
    sign = device.sign
    instances = instance_sizes(axes)
    name = sweep_name(kind, device, corner)
    settings = dict(kind=kind, device=device.name, section=corner.section, temp=f"{corner.temp:g}",
                    instances=instances)

    if kind == "output":
        vectors = ["v(g)"]
        for index in range(len(instances)):
            vectors += [f"i(vm{index})", _vth_vector(index, device)]
        output = plan.output
        deck = template.render(
            "output.sp.j2", **settings, vectors=vectors,
            vd_stop=f"{sign * output.vd_stop:g}", vd_step=f"{sign * output.vd_step:g}",
            vg_start=f"{sign * output.vg_start:g}", vg_stop=f"{sign * output.vg_stop:g}",
            vg_step=f"{sign * output.vg_step:g}")
        return Job(name=name, deck=deck, vectors=tuple(vectors), points=len(axes.vg) * len(axes.vd),
                   labels={"kind": kind})

    # The selector steps through every body bias, and within each through every drain bias.
    vectors = []
    for index in range(len(instances)):
        vectors += [f"i(bd{index})", _vth_vector(index, device)]
    drains = [sign * v for v in axes.vd] * len(axes.vsb)
    bulks = [-sign * v for v in axes.vsb for _ in axes.vd]
    transfer = plan.transfer
    deck = template.render(
        "gate.sp.j2", **settings, vectors=vectors,
        drain_expression=level_expression(drains), bulk_expression=level_expression(bulks),
        vg_stop=f"{sign * transfer.vg_stop:g}", vg_step=f"{sign * transfer.vg_step:g}",
        selector_stop=len(drains) - 1)
    return Job(name=name, deck=deck, vectors=tuple(vectors), points=len(axes.vg) * len(drains), labels={"kind": kind})


def load_sweep(plan: Plan, kind: str, device: Device, corner: Corner, vectors: dict[str, np.ndarray],
               source: str, check_sign: bool = True) -> Sweep:
    # Turn the run into magnitudes once, here; nothing downstream sees a sign.
    axes = grid(plan, kind)
    sign = device.sign
    lengths, vsb, vd, vg = axes.shape

    if kind == "output":
        # The drain is the inner sweep here, so each vector runs gate by gate and is turned round.
        scale = sign * vectors["scale"].reshape(vg, vd)
        gate = sign * vectors["v(g)"].reshape(vg, vd)
        if not np.all(np.abs(scale - axes.vd) < 1e-9):
            raise SweepError(f"{source}: drain sweep is not the plan's {axes.vd[0]:g} to {axes.vd[-1]:g} V")
        if not np.all(np.abs(gate - axes.vg[:, None]) < 1e-9):
            raise SweepError(f"{source}: gate steps are not the plan's {axes.vg[0]:g} to {axes.vg[-1]:g} V")

        def arranged(name: str) -> np.ndarray:
            return vectors[name].reshape(1, vg, vd).transpose(0, 2, 1)

        current_name = "i(vm{})"
        current_sign = sign
    else:
        scale = sign * vectors["scale"].reshape(vsb * vd, vg)
        if not np.all(np.abs(scale - axes.vg) < 1e-9):
            raise SweepError(f"{source}: gate sweep is not 0 to {axes.vg[-1]:g} V in "
                             f"{axes.vg[1] - axes.vg[0]:g} V steps")

        def arranged(name: str) -> np.ndarray:
            return vectors[name].reshape(vsb, vd, vg)

        # The drain source delivers the drain current, so its branch current has the opposite sign.
        current_name = "i(bd{})"
        current_sign = -sign

    currents = np.empty(axes.shape)
    vth = np.empty(axes.shape)
    for index in range(lengths):
        current = current_sign * arranged(current_name.format(index))
        bad = ~(current[:, axes.vd > 0] >= -RESOLUTION)
        if check_sign and bad.any():
            body, drain, gate_index = np.argwhere(bad)[0]
            drain = np.flatnonzero(axes.vd > 0)[drain]
            fingers = "" if axes.fingers[index] == 1 else f" ng {axes.fingers[index]}"
            raise SweepError(
                f"{source}: {device.name} L {axes.lengths[index]:g} um W {axes.widths[index]:g} um{fingers} drain "
                f"current has the wrong sign at Vsb {axes.vsb[body]:g} V, Vd {axes.vd[drain]:g} V, "
                f"Vg {axes.vg[gate_index]:g} V"
            )
        currents[index] = current
        # PSP gives its vth operating-point value in magnitude for both types (+0.435 V for the
        # PMOS at 0.13 um), so it takes no sign here.
        vth[index] = arranged(_vth_vector(index, device))

    return Sweep(**{field.name: getattr(axes, field.name) for field in dataclasses.fields(Grid)},
                 device=device.name, polarity=device.polarity, corner=corner.name, section=corner.section,
                 temp=corner.temp, id=currents, vth_psp=vth)


def check_slice(sweep: Sweep, plan: Plan, kind: str, device: Device, corner: Corner, path: Path) -> None:
    # A sweep left by another plan or kit reads well on its own, so it is held against the plan here.
    expected = {
        "kind": (sweep.kind, kind), "device": (sweep.device, device.name),
        "polarity": (sweep.polarity, device.polarity), "corner": (sweep.corner, corner.name),
        "section": (sweep.section, corner.section), "temp": (sweep.temp, corner.temp),
    }
    for name, (found, wanted) in expected.items():
        if found != wanted:
            raise SweepError(f"{path}: sweep has {name} {found}, the plan {wanted}; run `caswing sweep` again")
    axes = grid(plan, kind)
    for name in ("vg", "vd", "vsb", "lengths", "widths", *GEOMETRY):
        found, wanted = getattr(sweep, name), getattr(axes, name)
        if np.shape(found) != np.shape(wanted) or not np.allclose(found, wanted, rtol=0, atol=1e-9):
            raise SweepError(f"{path}: sweep {name} differs from the plan's; run `caswing sweep` again")
    for name in ("fingers", "held_out", "vd_held_out", "vsb_held_out"):
        if not np.array_equal(getattr(sweep, name), getattr(axes, name)):
            raise SweepError(f"{path}: sweep {name} differs from the plan's; run `caswing sweep` again")


def sweep_path(build: Path, kind: str, device: Device, corner: Corner) -> Path:
    return build / "sweeps" / f"{sweep_name(kind, device, corner)}.npz"
