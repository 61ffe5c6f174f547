import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caswing import files, template
from caswing.plan import Corner, Device, Plan
from caswing.pool import Job
from caswing.sweep import (SweepError, checked_array, checked_text, checked_vector, level_expression, read_arrays,
                           sweep_name)
from caswing.threshold import RESOLUTION

KIND = "capacitance"
CAPACITANCES = ("cgg", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd")
CURRENTS = ("igs", "igd")
QUANTITIES = CAPACITANCES + CURRENTS

# A capacitance is refused 1 zF below zero, a decade under the smallest one that PSP gives in the shipped
# plan (cgs at zero bias, 16 zF for W 0.42 um). PSP's capacitances are derivatives of its charges at exact
# source voltages and carry no solver noise, so no wider margin is needed.
CAPACITANCE_RESOLUTION = 1e-21


@dataclass(frozen=True)
class CapacitanceGrid:
    """The capacitance sweep's axes and instances as the plan asks for them."""
    vg: np.ndarray
    vd: np.ndarray
    lengths: np.ndarray
    widths: np.ndarray
    held_out: np.ndarray
    vd_held_out: np.ndarray

    @property
    def shape(self) -> tuple[int, int, int]:
        return len(self.lengths), len(self.vd), len(self.vg)


def capacitance_grid(plan: Plan) -> CapacitanceGrid:
    sweep = plan.capacitance
    points = int(round(plan.transfer.vg_stop / sweep.vg_step)) + 1
    vg = np.round(np.arange(points) * sweep.vg_step, 12)
    vd = np.array(sweep.vd)

    # The length series comes first and the cell widths follow, each pair placed once.
    pairs = [(length, sweep.width) for length in sweep.lengths]
    for width in sweep.widths:
        placed = any(abs(length - sweep.length) < 1e-9 and abs(other - width) < 1e-9 for length, other in pairs)
        if not placed:
            pairs.append((sweep.length, width))
    lengths = np.array([length for length, _ in pairs])
    widths = np.array([width for _, width in pairs])

    # An instance is held out by its length or by its width.
    held_out = np.isin(lengths, sweep.lengths_held_out) | np.isin(widths, sweep.widths_held_out)
    vd_held_out = np.array([plan.drain_held_out(float(v)) for v in vd], bool)
    return CapacitanceGrid(vg, vd, lengths, widths, held_out, vd_held_out)


def operating_point_vector(index: int, device: Device, quantity: str) -> str:
    return f"@n.x{index}.n{device.name}[{quantity}]"


def capacitance_job(plan: Plan, device: Device, corner: Corner) -> Job:
    axes = capacitance_grid(plan)
    sign = device.sign
    instances = [{"length": f"{length:g}", "width": f"{width:g}"} for length, width in zip(axes.lengths, axes.widths)]
    vectors = ["v(d)"]
    for index in range(len(instances)):
        vectors += [operating_point_vector(index, device, quantity) for quantity in QUANTITIES]
    deck = template.render(
        "capacitance.sp.j2", device=device.name, section=corner.section, temp=f"{corner.temp:g}",
        instances=instances, vectors=vectors, drain_expression=level_expression([sign * v for v in axes.vd]),
        vg_stop=f"{sign * plan.transfer.vg_stop:g}", vg_step=f"{sign * plan.capacitance.vg_step:g}",
        selector_stop=len(axes.vd) - 1)
    return Job(name=sweep_name(KIND, device, corner), deck=deck, vectors=tuple(vectors),
               points=len(axes.vg) * len(axes.vd), labels={"kind": KIND})


@dataclass(frozen=True)
class Capacitance(CapacitanceGrid):
    """PSP's capacitances and gate currents as ngspice gave them, by (instance, Vd, Vg), in magnitudes."""
    device: str
    polarity: str
    corner: str
    section: str
    temp: float
    cgg: np.ndarray
    cgs: np.ndarray
    cgd: np.ndarray
    cgsol: np.ndarray
    cgdol: np.ndarray
    cjs: np.ndarray
    cjd: np.ndarray
    igs: np.ndarray
    igd: np.ndarray

    def index(self, length: float, width: float) -> int:
        found = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-9)
                               & np.isclose(self.widths, width, rtol=0, atol=1e-9))
        if found.size != 1:
            raise SweepError(f"{KIND} {self.device} {self.corner}: no single device of L {length:g} um, "
                             f"W {width:g} um in the sweep")
        return int(found[0])

    def save(self, path: Path):
        with files.replacing(path, "wb") as stream:
            np.savez(stream, **{field.name: getattr(self, field.name) for field in dataclasses.fields(self)})

    @classmethod
    def load(cls, path: Path) -> "Capacitance":
        arrays = read_arrays(path, [field.name for field in dataclasses.fields(cls)])
        device, polarity, corner, section = (checked_text(arrays, name, path)
                                             for name in ("device", "polarity", "corner", "section"))
        if polarity not in ("n", "p"):
            raise SweepError(f"{path}: polarity {polarity!r} is not n or p")
        temp = float(checked_array(arrays, "temp", path, "f", ()))

        # Axes
        vg = checked_vector(arrays, "vg", path)
        vd = checked_vector(arrays, "vd", path)
        lengths = checked_vector(arrays, "lengths", path)
        if not (vg[0] >= 0 and np.all(np.diff(vg) > 0)):
            raise SweepError(f"{path}: vg is not zero or positive and strictly ascending")
        if not (vd[0] >= 0 and np.all(np.diff(vd) > 0)):
            raise SweepError(f"{path}: vd is not zero or positive and strictly ascending")
        if not np.all(lengths > 0):
            raise SweepError(f"{path}: lengths holds a length that is not positive")

        # Instances
        widths = checked_array(arrays, "widths", path, "f", lengths.shape)
        if not np.all(widths > 0):
            raise SweepError(f"{path}: widths holds a width that is not positive")
        pairs = [(f"{length:g}", f"{width:g}") for length, width in zip(lengths, widths)]
        twice = next((pair for number, pair in enumerate(pairs) if pair in pairs[:number]), None)
        if twice is not None:
            raise SweepError(f"{path}: the device of L {twice[0]} um, W {twice[1]} um is placed twice")
        held_out = checked_array(arrays, "held_out", path, "b", lengths.shape)
        vd_held_out = checked_array(arrays, "vd_held_out", path, "b", vd.shape)

        # Quantities
        shape = (len(lengths), len(vd), len(vg))
        values = {name: checked_array(arrays, name, path, "f", shape) for name in QUANTITIES}
        record = cls(vg=vg, vd=vd, lengths=lengths, widths=widths, held_out=held_out, vd_held_out=vd_held_out,
                     device=device, polarity=polarity, corner=corner, section=section, temp=temp, **values)
        check_signs(record, str(path))
        return record


def check_signs(record: Capacitance, source: str) -> None:
    def refuse(what: str, bad: np.ndarray, values: np.ndarray):
        index, drain, gate = np.argwhere(bad)[0]
        raise SweepError(
            f"{source}: {record.device} L {record.lengths[index]:g} um W {record.widths[index]:g} um {what} has "
            f"the wrong sign at Vd {record.vd[drain]:g} V, Vg {record.vg[gate]:g} V "
            f"({values[index, drain, gate]:.3g})")

    for name in ("cgg", "cgs", "cgsol", "cgdol", "cjs", "cjd"):
        values = getattr(record, name)
        bad = ~(values >= -CAPACITANCE_RESOLUTION)
        if bad.any():
            refuse(name, bad, values)

    # PSP's intrinsic cgd goes slightly negative with the drain biased, below threshold and in saturation,
    # most at the shortest lengths (down to -15 aF, 3 % of cgdol, for the PMOS at 0.13 um), as DIBL raises
    # the gate charge with the drain. So cgd is held to its sign together with its overlap, as a circuit
    # sees it.
    total = record.cgd + record.cgdol
    bad = ~(total >= -CAPACITANCE_RESOLUTION)
    if bad.any():
        refuse("cgd + cgdol", bad, total)

    # Where the gate lies below the drain, the channel part of the gate current reverses, and PSP gives a share
    # of it to each terminal: igd reads down to -2.3 pA at ff, and igs -21 fA for the NMOS at 2 um with the
    # ff section at 125 C, Vg 0, Vd 0.3 V. So both are held to their sign only where Vg >= Vd.
    above = np.broadcast_to(record.vg[None, None, :] >= record.vd[None, :, None] - 1e-9, record.igd.shape)
    for name in CURRENTS:
        values = getattr(record, name)
        bad = above & ~(values >= -RESOLUTION)
        if bad.any():
            refuse(name, bad, values)


def load_capacitance(plan: Plan, device: Device, corner: Corner, vectors: dict[str, np.ndarray],
                     source: str) -> Capacitance:
    axes = capacitance_grid(plan)
    sign = device.sign
    instances, drains, gates = axes.shape

    # Vectors as the pool gave them
    names = ["scale", "v(d)"] + [operating_point_vector(index, device, name) for index in range(instances)
                                 for name in QUANTITIES]
    for name in names:
        if name not in vectors:
            raise SweepError(f"{source}: the run lacks the vector {name}")
        if np.shape(vectors[name]) != (drains * gates,):
            raise SweepError(f"{source}: {name} has shape {np.shape(vectors[name])}, expected ({drains * gates},)")
        if not np.all(np.isfinite(vectors[name])):
            raise SweepError(f"{source}: {name} holds a value that is not finite")

    # Axes as ngspice ran them
    gate = sign * vectors["scale"].reshape(drains, gates)
    if not np.all(np.abs(gate - axes.vg) < 1e-9):
        raise SweepError(f"{source}: gate sweep is not 0 to {axes.vg[-1]:g} V in {axes.vg[1] - axes.vg[0]:g} V "
                         "steps")
    drain = sign * vectors["v(d)"].reshape(drains, gates)
    if not np.all(np.abs(drain - axes.vd[:, None]) < 1e-9):
        raise SweepError(f"{source}: drain steps are not the plan's {', '.join(f'{v:g}' for v in axes.vd)} V")

    # Capacitances are the same for both types, since they are ratios of a charge to a voltage that both
    # change sign. PSP gives igs and igd of the PMOS positive in normal operation too (+0.92 nA each at Vg
    # -1.5 V, L 10 um, tt, while 1.84 nA flows out of the gate), as it gives vth, so nothing takes a sign.
    values = {name: np.empty(axes.shape) for name in QUANTITIES}
    for index in range(instances):
        for name in QUANTITIES:
            values[name][index] = vectors[operating_point_vector(index, device, name)].reshape(drains, gates)

    record = Capacitance(**{field.name: getattr(axes, field.name) for field in dataclasses.fields(CapacitanceGrid)},
                         device=device.name, polarity=device.polarity, corner=corner.name, section=corner.section,
                         temp=corner.temp, **values)
    check_signs(record, source)
    return record


def check_capacitance(record: Capacitance, plan: Plan, device: Device, corner: Corner, path: Path) -> None:
    # A record left by another plan or kit reads well on its own, so it is held against the plan here.
    expected = {
        "device": (record.device, device.name), "polarity": (record.polarity, device.polarity),
        "corner": (record.corner, corner.name), "section": (record.section, corner.section),
        "temp": (record.temp, corner.temp),
    }
    for name, (found, wanted) in expected.items():
        if found != wanted:
            raise SweepError(f"{path}: capacitance sweep has {name} {found}, the plan {wanted}; "
                             "run `caswing sweep` again")
    axes = capacitance_grid(plan)
    for name in ("vg", "vd", "lengths", "widths"):
        found, wanted = getattr(record, name), getattr(axes, name)
        if np.shape(found) != np.shape(wanted) or not np.allclose(found, wanted, rtol=0, atol=1e-9):
            raise SweepError(f"{path}: capacitance sweep {name} differs from the plan's; run `caswing sweep` again")
    for name in ("held_out", "vd_held_out"):
        if not np.array_equal(getattr(record, name), getattr(axes, name)):
            raise SweepError(f"{path}: capacitance sweep {name} differs from the plan's; run `caswing sweep` again")


def capacitance_path(build: Path, device: Device, corner: Corner) -> Path:
    return build / "sweeps" / f"{sweep_name(KIND, device, corner)}.npz"
