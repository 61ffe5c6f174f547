from pathlib import Path

from caswing import sections
from caswing.kit import find_kit
from caswing.plan import Plan, order_corners
from caswing.pool import run_jobs
from caswing.sweep import load_sweep, sweep_job


def results_path(build: Path) -> Path:
    return build / "bench" / "sections.json"


def planned_runs(plan: Plan) -> int:
    # One transfer deck a device and section
    return len(plan.devices) * len(sections.ORDER)


def run(plan: Plan, build: Path, jobs: int | None = None, cache: Path | None = None) -> sections.SectionsResult:
    # The bench compares all three sections at one temperature, so no corner of the selection bears on it.
    kit = find_kit(name=plan.kit)
    corners = sections.check_corners(order_corners(plan, kit), plan.order_temp)
    chosen = [(device, corners[name]) for device in plan.devices for name in sections.ORDER]
    job_list = [sweep_job(plan, "transfer", device, corner) for device, corner in chosen]
    results = run_jobs(job_list, kit=kit, build=build, workers=jobs, stage="sections",
                       planned=planned_runs(plan), cache=cache)

    points = []
    for device in plan.devices:
        sweeps = {corner.name: load_sweep(plan, "transfer", device, corner, results[job.name], f"deck {job.name}")
                  for (owner, corner), job in zip(chosen, job_list) if owner == device}
        points += sections.reference_points(device, sweeps)
    result = sections.SectionsResult(plan.order_temp, tuple(points))
    sections.write_results(results_path(build), result)
    sections.print_figures(result)
    return result
