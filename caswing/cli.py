import argparse
import shlex
import signal
import sys
from pathlib import Path

from caswing import console, plan as plan_module
from caswing.extract import TableError
from caswing.findings import FindingError
from caswing.kit import KitError, find_kit
from caswing.level3 import BenchError
from caswing.lock import LockError, hold
from caswing.plan import PlanError
from caswing.pool import RunError, run_counts
from caswing.sections import SectionsError
from caswing.series import SeriesError
from caswing.selection import select
from caswing.stages import extract, level3, report, sections, sweep
from caswing.sweep import SweepError
from caswing.threshold import ExtractionError

class Terminated(BaseException):
    pass


def _terminate(signum, frame):
    raise Terminated


STOPS = {KeyboardInterrupt: ("interrupted", 130), Terminated: ("terminated", 143)}


def _stopped(stop: BaseException) -> int:
    word, status = STOPS[type(stop)]
    console.say(f"caswing: {word}", error=True)
    return status


FAILURES = (PlanError, KitError, RunError, SweepError, ExtractionError, BenchError, SectionsError, TableError,
            FindingError, SeriesError, FileNotFoundError)


def parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="caswing", description="Device-model QA for the IHP SG13G2 LV MOS models")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub, slices=True):
        sub.add_argument("--plan", help="plan file (default: the plan shipped in the package)")
        sub.add_argument("--build", default="build", help="build folder (default: build)")
        sub.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: the core count)")
        sub.add_argument("--cache", default=None, help="ngspice result cache (default: BUILD/cache)")
        if slices:
            sub.add_argument("--corner", action="append", help="only this corner (repeatable)")
            sub.add_argument("--device", action="append", help="only this device (repeatable)")

    common(commands.add_parser("run", help="sweep, extract, both benches and report"))
    common(commands.add_parser("sweep", help="run the sweeps"))
    common(commands.add_parser("extract", help="extract thresholds, swing and DIBL"))
    common(commands.add_parser("report", help="write build/report with the findings"))
    bench = commands.add_parser("bench", help="run a bench and print its figures")
    bench.add_argument("name", choices=["level3", "sections"])
    common(bench, slices=False)
    return parser


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser()
    arguments = options.parse_args(argv)
    if arguments.jobs is not None and arguments.jobs < 1:
        options.error("--jobs must be at least 1")
    build = Path(arguments.build)

    # A SIGTERM ends the runs as an interrupt does, since ngspice runs in process groups of its own.
    previous = signal.signal(signal.SIGTERM, _terminate)
    try:
        with hold(build, shlex.join(["caswing", *argv])):
            console.reset_progress(build)
            with console.run_log(build / "run.log" if arguments.command == "run" else None):
                try:
                    dispatch(arguments, build)
                except FAILURES as error:
                    console.say(f"caswing: error: {error}", error=True)
                    return 1
                except (KeyboardInterrupt, Terminated) as stop:
                    return _stopped(stop)
    except LockError as error:
        console.say(f"caswing: error: {error}", error=True)
        return 1
    except (KeyboardInterrupt, Terminated) as stop:
        return _stopped(stop)
    finally:
        signal.signal(signal.SIGTERM, previous)
    return 0


def dispatch(arguments, build: Path) -> None:
    command = arguments.command
    plan = plan_module.load(arguments.plan)
    selection = select(plan, find_kit(name=plan.kit), getattr(arguments, "corner", None),
                       getattr(arguments, "device", None))
    cache = Path(arguments.cache) if arguments.cache else None
    bench = getattr(arguments, "name", None)
    if command in ("run", "sweep"):
        sweep.run(plan, build, selection, jobs=arguments.jobs, cache=cache)
    if command in ("run", "extract"):
        extract.run(plan, build, selection)
    if command == "run" or bench == "level3":
        level3.run(plan, build, selection, jobs=arguments.jobs, cache=cache)
    if command == "run" or bench == "sections":
        sections.run(plan, build, jobs=arguments.jobs, cache=cache)
    if command in ("run", "report"):
        console.say(f"report: {report.run(plan, build, selection)}")
    if command in ("run", "sweep", "bench"):
        counts = run_counts()
        console.say(f"ngspice runs: {counts['runs']}, cache hits: {counts['hits']}")


if __name__ == "__main__":
    sys.exit(main())
