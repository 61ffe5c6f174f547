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
        try:
            with np.load(path) as data:
                fields = {name: data[name] for name in data.files}
        except (OSError, ValueError, KeyError) as error:
            raise SweepError(f"{path}: cannot read sweep ({error})") from None
        try:
            return cls(
                device=str(fields["device"]), polarity=str(fields["polarity"]), corner=str(fields["corner"]),
                section=str(fields["section"]), temp=float(fields["temp"]), vg=fields["vg"], vd=fields["vd"],
                lengths=fields["lengths"], widths=fields["widths"], held_out=fields["held_out"],
                id=fields["id"], vth_psp=fields["vth_psp"],
            )
        except KeyError as error:
            raise SweepError(f"{path}: sweep lacks {error}") from None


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


def sweep_path(build: Path, device: Device, corner: Corner) -> Path:
    return build / "sweeps" / f"{transfer_name(device, corner)}.npz"
