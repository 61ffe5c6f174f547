from pathlib import Path

from caswing.kit import find_kit
from caswing.plan import Plan
from caswing.pool import run_jobs
from caswing.selection import Selection
from caswing.sweep import KINDS, load_sweep, sweep_job, sweep_path


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None, cache: Path | None = None,
        kinds: tuple[str, ...] = KINDS) -> list[Path]:
    kit = find_kit(name=plan.kit)
    chosen = selection.sweeps(kinds)
    job_list = [sweep_job(plan, kind, device, corner) for kind, corner, device in chosen]
    results = run_jobs(job_list, kit=kit, build=build, workers=jobs, stage="sweep", cache=cache)

    written = []
    for (kind, corner, device), job in zip(chosen, job_list):
        sweep = load_sweep(plan, kind, device, corner, results[job.name], source=f"deck {job.name}")
        path = sweep_path(build, kind, device, corner)
        sweep.save(path)
        written.append(path)
    return written
