import json
import os
from pathlib import Path

from caswing import console, files, leakage_fit
from caswing.extract import forked_map
from caswing.kit import find_kit
from caswing.leakage import LeakageError, leakage_path, read_record
from caswing.plan import Plan
from caswing.pool import run_jobs
from caswing.selection import Selection
from caswing.stages.corners import corner_record


def planned_runs(selection: Selection) -> int:
    # One deck a device and corner
    return len(selection.corners) * len(selection.devices)


def _fit_slice(sweep: leakage_fit.PartSweep) -> dict:
    return leakage_fit.entry(sweep, *leakage_fit.fit_parts(sweep))


def _kept_parts(path: Path) -> dict:
    try:
        return read_record(path)["devices"]
    except LeakageError:
        return {}


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None,
        cache: Path | None = None) -> list[Path]:
    kit = find_kit(name=plan.kit)
    slices = selection.slices()
    job_list = [leakage_fit.leakage_job(plan, device, corner) for corner, device in slices]
    results = run_jobs(job_list, kit=kit, build=build, workers=jobs, stage="leakage",
                       planned=planned_runs(selection), cache=cache)

    # Every run is read and checked before the fits, and each device and corner is fitted in a worker of its own.
    sweeps = [leakage_fit.load_parts(plan, device, corner, results[job.name], source=f"deck {job.name}")
              for (corner, device), job in zip(slices, job_list)]
    workers = len(os.sched_getaffinity(0)) if jobs is None else jobs
    entries = forked_map(_fit_slice, [(sweep,) for sweep in sweeps], workers)
    for (corner, device), entry in zip(slices, entries):
        worst = entry["errors"]["total"]["worst_dec"]
        within = "no part reaches 1 pA" if worst is None else f"total within {worst:.4f} decade of PSP's parts"
        console.say(f"leakage: {device.name} at {corner.name}, {within}")

    written = []
    for corner in selection.corners:
        path = leakage_path(build, corner)

        # A device left out of the selection keeps its entry from the last run of this corner, unless that
        # record no longer reads, in which case the file is made afresh.
        record = corner_record(path, corner, selection, slices, entries, _kept_parts)
        files.write_text(path, json.dumps(record, indent=1, allow_nan=False) + "\n")
        written.append(path)
    return written
