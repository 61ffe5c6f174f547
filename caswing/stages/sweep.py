from pathlib import Path

from caswing.capacitance import capacitance_job, capacitance_path, load_capacitance
from caswing.kit import find_kit
from caswing.plan import Plan
from caswing.pool import run_jobs
from caswing.selection import Selection
from caswing.sweep import KINDS, load_sweep, sweep_job, sweep_path


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None, cache: Path | None = None,
        kinds: tuple[str, ...] = KINDS, capacitance: bool = True) -> list[Path]:
    kit = find_kit(name=plan.kit)
    chosen = selection.sweeps(kinds)
    job_list = [sweep_job(plan, kind, device, corner) for kind, corner, device in chosen]

    # Capacitance decks at the sign-off corners, in the same pool and cache
    capacitance_slices = selection.slices() if capacitance else []
    capacitance_jobs = [capacitance_job(plan, device, corner) for corner, device in capacitance_slices]

    results = run_jobs(job_list + capacitance_jobs, kit=kit, build=build, workers=jobs, stage="sweep", cache=cache)

    written = []
    for (kind, corner, device), job in zip(chosen, job_list):
        sweep = load_sweep(plan, kind, device, corner, results[job.name], source=f"deck {job.name}")
        path = sweep_path(build, kind, device, corner)
        sweep.save(path)
        written.append(path)

    # Capacitance records
    for (corner, device), job in zip(capacitance_slices, capacitance_jobs):
        record = load_capacitance(plan, device, corner, results[job.name], source=f"deck {job.name}")
        path = capacitance_path(build, device, corner)
        record.save(path)
        written.append(path)
    return written
