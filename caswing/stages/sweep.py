from pathlib import Path

from caswing import capacitance, series
from caswing.kit import find_kit
from caswing.plan import Plan
from caswing.pool import run_jobs
from caswing.selection import Selection
from caswing.sweep import KINDS, load_sweep, sweep_job, sweep_path

STAGE_KINDS = (*KINDS, series.KIND, capacitance.KIND)


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None, cache: Path | None = None,
        kinds: tuple[str, ...] = STAGE_KINDS) -> list[Path]:
    kit = find_kit(name=plan.kit)
    chosen = selection.sweeps(tuple(kind for kind in kinds if kind in KINDS))
    job_list = [sweep_job(plan, kind, device, corner) for kind, corner, device in chosen]

    # Constant-current runs, plain and with the added resistance
    constant = [(corner, device, added) for corner, device in selection.slices() for added in (False, True)
                if series.KIND in kinds]
    constant_jobs = [series.series_job(plan, device, corner, added) for corner, device, added in constant]

    # Capacitance decks at the sign-off corners
    capacitance_slices = selection.slices() if capacitance.KIND in kinds else []
    capacitance_jobs = [capacitance.capacitance_job(plan, device, corner) for corner, device in capacitance_slices]

    results = run_jobs(job_list + constant_jobs + capacitance_jobs, kit=kit, build=build, workers=jobs,
                       stage="sweep", cache=cache)

    written = []
    for (kind, corner, device), job in zip(chosen, job_list):
        sweep = load_sweep(plan, kind, device, corner, results[job.name], source=f"deck {job.name}")
        path = sweep_path(build, kind, device, corner)
        sweep.save(path)
        written.append(path)
    for (corner, device, added), job in zip(constant, constant_jobs):
        record = series.load_series(plan, device, corner, results[job.name], f"deck {job.name}", added)
        path = series.series_path(build, device, corner, added)
        record.save(path)
        written.append(path)
    for (corner, device), job in zip(capacitance_slices, capacitance_jobs):
        record = capacitance.load_capacitance(plan, device, corner, results[job.name], source=f"deck {job.name}")
        path = capacitance.capacitance_path(build, device, corner)
        record.save(path)
        written.append(path)
    return written
