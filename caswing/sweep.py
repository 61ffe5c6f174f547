import dataclasses
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caswing import files, template
from caswing.plan import Corner, Device, Plan
from caswing.pool import Job


class SweepError(Exception):
    pass


@dataclass
class TransferSweep:
    device: str
    polarity: str
    corner: str
    section: str
    temp: float
    vg: np.ndarray
    vd: np.ndarray
    lengths: np.ndarray
    widths: np.ndarray
    held_out: np.ndarray
    id: np.ndarray
    vth_psp: np.ndarray

    def index(self, length: float) -> int:
        found = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-9))
        if found.size != 1:
            raise SweepError(f"{self.device} {self.corner}: no length {length} um in the sweep")
        return int(found[0])

    def curve(self, length: float, vd_index: int = 0) -> tuple[np.ndarray, np.ndarray]:
        return self.vg, self.id[self.index(length), vd_index]

    def save(self, path: Path):
        with files.replacing(path, "wb") as stream:
            np.savez(
                stream,
                device=self.device, polarity=self.polarity, corner=self.corner, section=self.section,
                temp=self.temp, vg=self.vg, vd=self.vd, lengths=self.lengths, widths=self.widths,
                held_out=self.held_out, id=self.id, vth_psp=self.vth_psp,
            )

    @classmethod
    def load(cls, path: Path) -> "TransferSweep":
        arrays = read_arrays(path, [field.name for field in dataclasses.fields(cls)])
        device, polarity, corner, section = (_text(arrays, name, path)
                                             for name in ("device", "polarity", "corner", "section"))
        if polarity not in ("n", "p"):
            raise SweepError(f"{path}: polarity {polarity!r} is not n or p")
        temp = float(_array(arrays, "temp", path, "f", ()))

        # Axes
        vg = _vector(arrays, "vg", path)
        vd = _vector(arrays, "vd", path)
        lengths = _vector(arrays, "lengths", path)
        if not np.all(np.diff(vg) > 0):
            raise SweepError(f"{path}: vg is not strictly ascending")
        for name, values in (("vd", vd), ("lengths", lengths)):
            if not (np.all(values > 0) and np.all(np.diff(values) > 0)):
                raise SweepError(f"{path}: {name} is not positive and strictly ascending")

        # Arrays against the axes
        widths = _array(arrays, "widths", path, "f", lengths.shape)
        if not np.all(widths > 0):
            raise SweepError(f"{path}: widths holds a width that is not positive")
        held_out = _array(arrays, "held_out", path, "b", lengths.shape)
        grid = (len(lengths), len(vd), len(vg))
        current = _array(arrays, "id", path, "f", grid)
        if not np.all(current > 0):
            raise SweepError(f"{path}: id holds a current that is not positive")
        vth_psp = _array(arrays, "vth_psp", path, "f", grid)

        return cls(device=device, polarity=polarity, corner=corner, section=section, temp=temp, vg=vg, vd=vd,
                   lengths=lengths, widths=widths, held_out=held_out, id=current, vth_psp=vth_psp)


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


def _array(arrays: dict, name: str, path: Path, kind: str, shape: tuple) -> np.ndarray:
    value = arrays[name]
    kinds = {"f": "float", "b": "bool", "U": "text"}
    if value.dtype.kind != kind:
        raise SweepError(f"{path}: {name} has dtype {value.dtype}, expected {kinds[kind]}")
    if value.shape != shape:
        raise SweepError(f"{path}: {name} has shape {value.shape}, expected {shape}")
    if kind == "f" and not np.all(np.isfinite(value)):
        raise SweepError(f"{path}: {name} holds a value that is not finite")
    return value


def _vector(arrays: dict, name: str, path: Path) -> np.ndarray:
    value = arrays[name]
    if value.ndim != 1 or value.size == 0:
        raise SweepError(f"{path}: {name} has shape {value.shape}, expected a non-empty list of values")
    return _array(arrays, name, path, "f", value.shape)


def _text(arrays: dict, name: str, path: Path) -> str:
    text = str(_array(arrays, name, path, "U", ()))
    if not text:
        raise SweepError(f"{path}: {name} is empty")
    return text


def drain_expression(levels: list[float]) -> str:
    # Selector steps 0, 1, 2 ... pick the drain biases in order; exact values, no interpolation.
    expression = f"{levels[-1]:g}"
    for step in reversed(range(len(levels) - 1)):
        expression = f"V(sel) < {step + 0.5:g} ? {levels[step]:g} : {expression}"
    return expression


def transfer_name(device: Device, corner: Corner) -> str:
    return f"transfer-{device.name}-{corner.name}-{corner.temp:g}"


def transfer_job(plan: Plan, device: Device, corner: Corner) -> Job:
    sweep = plan.transfer
    sign = device.sign
    instances = [{"length": f"{length:g}", "width": f"{sweep.width:g}"} for length in sweep.lengths]
    vectors = []
    for index in range(len(instances)):
        vectors += [f"i(bd{index})", f"@n.x{index}.n{device.name}[vth]"]
    deck = template.render(
        "transfer.sp.j2",
        device=device.name,
        section=corner.section,
        temp=f"{corner.temp:g}",
        instances=instances,
        drain_expression=drain_expression([sign * v for v in sweep.vd]),
        vg_stop=f"{sign * sweep.vg_stop:g}",
        vg_step=f"{sign * sweep.vg_step:g}",
        selector_stop=len(sweep.vd) - 1,
        vectors=vectors,
    )
    return Job(
        name=transfer_name(device, corner),
        deck=deck,
        vectors=tuple(vectors),
        points=sweep.vg_points * len(sweep.vd),
    )


def load_transfer(plan: Plan, device: Device, corner: Corner, vectors: dict[str, np.ndarray],
                  source: str) -> TransferSweep:
    # Turn the run into magnitudes once, here; nothing downstream sees a sign.
    sweep = plan.transfer
    sign = device.sign
    lengths = np.array(sweep.lengths)
    shape = (len(sweep.vd), sweep.vg_points)

    scale = sign * vectors["scale"].reshape(shape)
    vg = scale[0]
    expected = np.arange(sweep.vg_points) * sweep.vg_step
    if not np.all(np.abs(scale - expected) < 1e-9):
        raise SweepError(f"{source}: gate sweep is not 0 to {sweep.vg_stop} V in {sweep.vg_step} V steps")

    currents = np.empty((len(lengths),) + shape)
    vth = np.empty_like(currents)
    for index, length in enumerate(lengths):
        # The drain source delivers the drain current, so its branch current has the opposite sign.
        current = sign * -vectors[f"i(bd{index})"].reshape(shape)
        if not np.all(current > 0):
            bad = np.argwhere(~(current > 0))[0]
            raise SweepError(
                f"{source}: {device.name} L {length:g} um drain current has the wrong sign or is zero "
                f"at Vd {sweep.vd[bad[0]]:g} V, Vg {vg[bad[1]]:g} V"
            )
        currents[index] = current
        # PSP gives its vth operating-point value in magnitude for both types (+0.435 V for the
        # PMOS at 0.13 um), so it takes no sign here.
        vth[index] = vectors[f"@n.x{index}.n{device.name}[vth]"].reshape(shape)

    return TransferSweep(
        device=device.name, polarity=device.polarity, corner=corner.name, section=corner.section,
        temp=corner.temp, vg=vg, vd=np.array(sweep.vd), lengths=lengths, widths=np.full(len(lengths), sweep.width),
        held_out=np.isin(lengths, sweep.lengths_held_out), id=currents, vth_psp=vth,
    )


def check_slice(sweep: TransferSweep, plan: Plan, device: Device, corner: Corner, path: Path) -> None:
    # A sweep left by another plan or kit reads well on its own, so it is held against the plan here.
    transfer = plan.transfer
    expected = {
        "device": (sweep.device, device.name), "polarity": (sweep.polarity, device.polarity),
        "corner": (sweep.corner, corner.name), "section": (sweep.section, corner.section),
        "temp": (sweep.temp, corner.temp),
    }
    for name, (found, wanted) in expected.items():
        if found != wanted:
            raise SweepError(f"{path}: sweep has {name} {found}, the plan {wanted}; run `caswing sweep` again")
    grids = {
        "vg": (sweep.vg, np.arange(transfer.vg_points) * transfer.vg_step), "vd": (sweep.vd, transfer.vd),
        "lengths": (sweep.lengths, transfer.lengths), "widths": (sweep.widths, [transfer.width] * len(transfer.lengths)),
    }
    for name, (found, wanted) in grids.items():
        if np.shape(found) != np.shape(wanted) or not np.allclose(found, wanted, rtol=0, atol=1e-9):
            raise SweepError(f"{path}: sweep {name} differs from the plan's; run `caswing sweep` again")
    if list(sweep.held_out) != [length in transfer.lengths_held_out for length in transfer.lengths]:
        raise SweepError(f"{path}: sweep held-out lengths differ from the plan's; run `caswing sweep` again")


def sweep_path(build: Path, device: Device, corner: Corner) -> Path:
    return build / "sweeps" / f"{transfer_name(device, corner)}.npz"
