from pathlib import Path

from caswing.kit import find_kit
from caswing.plan import Plan
from caswing.pool import run_jobs
from caswing.selection import Selection
from caswing.sweep import load_transfer, sweep_path, transfer_job


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None) -> list[Path]:
    kit = find_kit(name=plan.kit)
    slices = selection.slices()
    job_list = [transfer_job(plan, device, corner) for corner, device in slices]
    results = run_jobs(job_list, kit=kit, build=build, workers=jobs, stage="sweep")

    written = []
    for (corner, device), job in zip(slices, job_list):
        sweep = load_transfer(plan, device, corner, results[job.name], source=f"deck {job.name}")
        path = sweep_path(build, device, corner)
        sweep.save(path)
        written.append(path)
    return written
