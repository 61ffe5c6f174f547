import json
import os
from pathlib import Path

from caswing import console, devices, files, fit, judge, model
from caswing.extract import forked_map
from caswing.leakage import Leakage, leakage_path, read_leakage
from caswing.plan import Corner, Device, Plan
from caswing.selection import Selection
from caswing.stages.corners import corner_record
from caswing.sweep import KINDS, Sweep, SweepError, check_slice, sweep_path


def record_path(build: Path, corner: Corner) -> Path:
    return build / "fit" / f"{corner.name}.json"


def points_path(build: Path, corner: Corner, device: Device, part: str) -> Path:
    return build / "fit" / f"{corner.name}-{device.name}-{part}.npz"


def cells_floor(plan: Plan) -> float:
    """The current floor over the most fingers of a cells' instance, down to which the cells' length pass fits."""
    return judge.FLOOR / max(instance.fingers for instance in plan.cells.instances)


def _fit_slice(plan: Plan, build: Path, corner: Corner, device: Device, leakage: Leakage) -> tuple[dict, float]:
    parts = []
    for kind in KINDS:
        source = sweep_path(build, kind, device, corner)
        if not source.exists():
            raise SweepError(f"{source}: sweep missing; run `caswing sweep` first")
        sweep = Sweep.load(source)
        check_slice(sweep, plan, kind, device, corner, source)
        parts.append(fit.gather(sweep))
    where = f"{device.name} at {corner.name}"
    try:
        result = fit.fit_device(fit.combine(parts), corner.temp, plan.transfer.lengths_fit, plan.transfer.width,
                                leakage, plan.fit_vg_step, plan.fit_vd_step, plan.body.vd_stages,
                                cells_floor(plan))
    except fit.FitError as error:
        raise fit.FitError(f"{where}: {error}") from None
    judgement = judge.judge(judge.HeldOut(device.name, corner.name, result.held_out, result.held_out_current),
                            plan.transfer.lengths_fit)
    fit.save_points(points_path(build, corner, device, "held-out"), result.held_out, result.held_out_current)
    fall = model.output_fall(result.card, plan.body.length, plan.body.widths, corner.vdd, devices.CELL_VSB_MAX,
                             judge.FLOOR)
    return fit.entry(device.name, device.polarity, result, judgement.to_dict(), fall), result.seconds


def _kept_fits(path: Path) -> dict:
    try:
        return fit.read_record(path)["devices"]
    except fit.FitError:
        return {}


def run(plan: Plan, build: Path, selection: Selection, workers: int | None = None) -> list[Path]:
    # Each device and corner is fitted in a worker of its own, one BLAS thread each.
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    slices = selection.slices()

    # The drain leakage of each slice, which the channel is fitted without, is read before any fit starts.
    leakages = [read_leakage(leakage_path(build, corner), device.name, corner.name, corner.temp)
                for corner, device in slices]
    done = forked_map(_fit_slice, [(plan, build, corner, device, leakage)
                                   for (corner, device), leakage in zip(slices, leakages)], workers)
    entries = [entry for entry, _ in done]

    # The CPU time of a fit is said, not recorded, so that a refit of the same sweeps writes the same record.
    for (corner, device), (entry, seconds) in zip(slices, done):
        console.say(f"fit: {device.name} at {corner.name}, {entry['fit']['evaluations']} evaluations, "
                    f"{entry['fit']['left_to_leakage']} points left to the leakage, {seconds:.1f} s of CPU")

    written = []
    for corner in selection.corners:
        path = record_path(build, corner)

        # A device left out of the selection keeps its entry from the last fit of this corner, unless that
        # record no longer reads as a fit of the present model, in which case the file is made afresh.
        record = corner_record(path, corner, selection, slices, entries, _kept_fits)
        with files.replacing(path, "w") as stream:
            json.dump(record, stream, indent=1, allow_nan=False)
        written.append(path)
    return written
