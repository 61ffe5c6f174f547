from pathlib import Path

from caswing import level3
from caswing.kit import find_kit
from caswing.plan import Plan
from caswing.pool import run_jobs
from caswing.selection import Selection


def results_path(build: Path) -> Path:
    return build / "bench" / "level3.json"


def planned_runs() -> int:
    # One deck a resistance
    return len(level3.RESISTANCES)


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None,
        cache: Path | None = None) -> level3.Level3Result:
    # The level-3 device has its own model card, so no corner of the selection bears on it.
    kit = find_kit(name=plan.kit)
    job_list = level3.jobs()
    results = run_jobs(job_list, kit=kit, build=build, workers=jobs, stage="level3", planned=planned_runs(),
                       cache=cache)
    result = level3.analyse_results(job_list, results)
    level3.write_results(results_path(build), result)
    level3.print_figures(result)
    return result
