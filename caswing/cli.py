import argparse
import os
import platform
import shlex
import signal
import sys
from pathlib import Path

from caswing import console, plan as plan_module
from caswing.kit import find_kit, once_a_run
from caswing.lock import LockError, hold
from caswing.pipeline import COMMANDS
from caswing.pending import PROJECT_PENDING
from caswing.records import Run, content_hash
from caswing.selection import select

# numpy's names of the AVX-512 kernels that it may dispatch to on x86-64
AVX512_FEATURES = ("AVX512F", "AVX512CD", "AVX512_KNL", "AVX512_KNM", "AVX512_SKX", "AVX512_CLX", "AVX512_CNL",
                   "AVX512_ICL", "AVX512_SPR")


class Terminated(BaseException):
    pass


def _terminate(signum, frame):
    raise Terminated


STOPS = {KeyboardInterrupt: ("interrupted", 130), Terminated: ("terminated", 143)}


def _stopped(stop: BaseException) -> int:
    word, status = STOPS[type(stop)]
    console.say(f"caswing: {word}", error=True)
    return status


# The errors that stop a command with one line, by the module that defines each. The stage modules and the
# libraries they use load only when a stage runs, and a module's error cannot be raised before it loads.
FAILURES = {
    "caswing.plan": "PlanError", "caswing.kit": "KitError", "caswing.pool": "RunError",
    "caswing.sweep": "SweepError", "caswing.threshold": "ExtractionError", "caswing.level3": "BenchError",
    "caswing.sections": "SectionsError", "caswing.extract": "TableError", "caswing.findings": "FindingError",
    "caswing.series": "SeriesError", "caswing.fit": "FitError", "caswing.judge": "JudgeError",
    "caswing.model": "ModelError", "caswing.devices": "DevicesError",
    "caswing.veriloga": "VerilogAError", "caswing.leakage": "LeakageError", "caswing.leakage_fit": "LeakageFitError",
}


def _failure(error: Exception) -> bool:
    if isinstance(error, FileNotFoundError):
        return True
    return any(isinstance(error, getattr(sys.modules[module], name)) for module, name in FAILURES.items()
               if module in sys.modules)


def parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="caswing", description="Device-model QA for the IHP SG13G2 LV MOS models")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub, slices=True):
        sub.add_argument("--plan", help="plan file (default: the plan shipped in the package)")
        sub.add_argument("--build", default="build", help="build folder (default: build)")
        sub.add_argument("--jobs", type=int, default=None,
                         help="workers of ngspice, extraction, fits and figures (default: the core count)")
        sub.add_argument("--cache", default=None, help="ngspice result cache (default: BUILD/cache)")
        if slices:
            sub.add_argument("--corner", action="append", help="only this corner (repeatable)")
            sub.add_argument("--device", action="append", help="only this device (repeatable)")

    common(commands.add_parser("run", help="sweep, extract, fit, both benches and report"))
    common(commands.add_parser("sweep", help="run the sweeps"))
    common(commands.add_parser("leakage", help="fit the drain leakage forms to PSP's part currents"))
    common(commands.add_parser("extract", help="extract thresholds, swing and DIBL"))
    common(commands.add_parser("fit", help="fit the single-equation model and judge it on held-out points"))
    common(commands.add_parser("emit", help="write the model cards and compile the Verilog-A module"))
    common(commands.add_parser("report", help="write build/report with the findings"))
    bench = commands.add_parser("bench", help="run a bench and print its figures")
    bench.add_argument("name", choices=["level3", "sections", "devices"])
    bench.add_argument("--va", default=None,
                       help="devices: folder of the compiled module and its cards (default: BUILD/va)")
    common(bench, slices=False)
    bench.add_argument("--corner", action="append", help="devices: only this corner (repeatable)")
    bench.add_argument("--pending", default=None,
                       help="devices: the pending list whose range rows are left out (default: signoff/pending)")
    return parser


def hold_kernels(environ=os.environ) -> None:
    """One BLAS thread a process, and numpy and OpenBLAS on their AVX2 kernels on x86-64, unless the environment
    says otherwise. This must run before numpy loads."""
    # Work runs in parallel workers, so each keeps numpy's linear algebra to one thread.
    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        environ.setdefault(name, "1")

    # The fits ended on different parameters on two x86-64 hosts (a PMOS range at ss missed by 5.061% on one and
    # by 4.469% on the other). numpy and OpenBLAS choose their kernels by CPU, so both are held to the AVX2
    # kernels, which every such host has.
    if platform.machine() in ("x86_64", "AMD64"):
        environ.setdefault("OPENBLAS_CORETYPE", "Haswell")
        environ.setdefault("NPY_DISABLE_CPU_FEATURES", " ".join(AVX512_FEATURES))


def main(argv=None) -> int:
    hold_kernels()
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
                except (KeyboardInterrupt, Terminated) as stop:
                    return _stopped(stop)
                except Exception as error:
                    if not _failure(error):
                        raise
                    console.say(f"caswing: error: {error}", error=True)
                    return 1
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
    corners = getattr(arguments, "corner", None)
    named = bool(corners)

    # signoff runs the devices bench once a corner and names it in SIGNOFF_CORNER. A corner that the plan lacks is
    # left to the bench, which refuses it.
    devices_bench = command == "bench" and arguments.name == "devices"
    signoff_corner = os.environ.get("SIGNOFF_CORNER")
    if devices_bench and not corners and signoff_corner in {corner.name for corner in plan.corners}:
        corners, named = [signoff_corner], True

    with once_a_run():
        kit = find_kit(name=plan.kit)
        selection = select(plan, kit, corners, getattr(arguments, "device", None))
        cache = Path(arguments.cache) if arguments.cache else None
        va = Path(arguments.va) if getattr(arguments, "va", None) else build / "va"
        pending = Path(arguments.pending) if getattr(arguments, "pending", None) else None

        # The devices bench reads the module, its cards and the pending list, which may lie outside the build
        # folder, so their hashes go into its key.
        extras = {"devices": lambda: {"va": {path.name: content_hash(path) for path in sorted(va.glob("*"))
                                             if path.is_file()},
                                      "pending": content_hash(pending or PROJECT_PENDING)}}

        # Each stage is called with its module, once its key shows that it has work to do.
        calls = {
            "sweep": lambda module: module.run(plan, build, selection, jobs=arguments.jobs, cache=cache),
            "leakage": lambda module: module.run(plan, build, selection, jobs=arguments.jobs, cache=cache),
            "extract": lambda module: module.run(plan, build, selection, workers=arguments.jobs),
            "fit": lambda module: module.run(plan, build, selection, workers=arguments.jobs),
            "emit": lambda module: module.run(plan, build, selection),
            "devices": lambda module: module.run(plan, build, selection, jobs=arguments.jobs, cache=cache, va=va,
                                                 pending=pending, corner_named=named),
            "level3": lambda module: module.run(plan, build, selection, jobs=arguments.jobs, cache=cache),
            "sections": lambda module: module.run(plan, build, jobs=arguments.jobs, cache=cache),
            "report": lambda module: console.say(
                f"report: {module.run(plan, build, selection, workers=arguments.jobs)}"),
        }
        stages = Run(plan, kit, build, selection, replay=command == "bench")
        for name in COMMANDS.get(command, (getattr(arguments, "name", None),)):
            stages.stage(name, calls[name], extras.get(name))

    if command in ("run", "sweep", "leakage", "bench"):
        from caswing.pool import run_counts

        counts = run_counts()
        console.say(f"ngspice runs: {counts['runs']}, cache hits: {counts['hits']}")


if __name__ == "__main__":
    sys.exit(main())
