import argparse
import os
import sys
from pathlib import Path

from caswing import extract, level3, plan as plan_module, report
from caswing.kit import KitError, find_kit
from caswing.level3 import DeckError
from caswing.plan import PlanError
from caswing.pool import RunError, run_counts, run_jobs
from caswing.selection import select
from caswing.sweep import SweepError, TransferSweep, load_transfer, sweep_path, transfer_job, transfer_name
from caswing.threshold import ExtractionError

DEFAULT_LEVEL3_DECK = Path("tests/cases/level3_integral.sp")


def extract_path(build: Path, device, corner) -> Path:
    return build / "extract" / f"thresholds-{transfer_name(device, corner)}.csv"


def stage_sweep(plan, build, jobs, corners=None, devices=None):
    kit = find_kit(name=plan.kit)
    slices = select(plan, kit, corners, devices).slices()
    job_list = [transfer_job(plan, device, corner) for corner, device in slices]
    results = run_jobs(job_list, kit=kit, build=build, workers=jobs)
    for (corner, device), job in zip(slices, job_list):
        sweep = load_transfer(plan, device, corner, results[job.name], source=f"deck {job.name}")
        sweep.save(sweep_path(build, device, corner))


def stage_extract(plan, build, corners=None, devices=None):
    for corner, device in select(plan, find_kit(name=plan.kit), corners, devices).slices():
        path = sweep_path(build, device, corner)
        if not path.exists():
            raise SweepError(f"{path}: sweep missing; run `caswing sweep` first")
        sweep = TransferSweep.load(path)
        rows = extract.extract_curves(sweep)
        extract.write_csv(extract_path(build, device, corner), rows, extract.columns(sweep.vd))


def stage_report(plan, build):
    rows = []
    for corner, device in select(plan, find_kit(name=plan.kit)).slices():
        rows += extract.read_csv(extract_path(build, device, corner))
    combined = build / "extract" / "thresholds.csv"
    extract.write_csv(combined, rows, extract.columns(list(plan.transfer.vd)))
    return report.write(plan, build)


def bench_level3(build, jobs, deck: Path):
    kit = find_kit()
    job_list = level3.jobs(deck)
    results = run_jobs(job_list, kit=kit, build=build, workers=jobs)
    result = level3.analyse_results(job_list, results)
    out = build / "bench"
    out.mkdir(parents=True, exist_ok=True)
    (out / "level3.md").write_text(level3.table_markdown(result))
    level3.print_figures(result)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="caswing", description="Device-model QA for the IHP SG13G2 LV MOS models")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub, slices=True):
        sub.add_argument("--plan", help="plan file (default: the plan shipped in the package)")
        sub.add_argument("--build", default="build", help="build folder (default: build)")
        sub.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the core count)")
        if slices:
            sub.add_argument("--corner", action="append", help="only this corner (repeatable)")
            sub.add_argument("--device", action="append", help="only this device (repeatable)")

    common(commands.add_parser("run", help="sweep, extract, level-3 bench and report"), slices=False)
    common(commands.add_parser("sweep", help="run the sweeps"))
    common(commands.add_parser("extract", help="extract thresholds, swing and DIBL"))
    common(commands.add_parser("report", help="write build/report"), slices=False)
    bench = commands.add_parser("bench", help="run a bench and print its figures")
    bench.add_argument("name", choices=["level3"])
    bench.add_argument("--deck", default=str(DEFAULT_LEVEL3_DECK), help="level-3 deck")
    bench.add_argument("--build", default="build")
    bench.add_argument("--jobs", type=int, default=None)

    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    if arguments.jobs is not None and arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        if arguments.command == "bench":
            bench_level3(build, arguments.jobs, Path(arguments.deck))
            return 0
        plan = plan_module.load(arguments.plan)
        if arguments.command in ("run", "sweep"):
            stage_sweep(plan, build, arguments.jobs, getattr(arguments, "corner", None),
                        getattr(arguments, "device", None))
        if arguments.command in ("run", "extract"):
            stage_extract(plan, build, getattr(arguments, "corner", None), getattr(arguments, "device", None))
        if arguments.command == "run":
            bench_level3(build, arguments.jobs, DEFAULT_LEVEL3_DECK)
        if arguments.command in ("run", "report"):
            index = stage_report(plan, build)
            print(f"report: {index}")
        if arguments.command in ("run", "sweep"):
            counts = run_counts()
            print(f"ngspice runs: {counts['runs']}, cache hits: {counts['hits']}")
    except (PlanError, KitError, RunError, SweepError, ExtractionError, DeckError, FileNotFoundError) as error:
        print(f"caswing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
