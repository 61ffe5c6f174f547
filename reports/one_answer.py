"""Fits the same sweeps in four arms and checks that they give one answer.

Usage, from the project's root after `caswing run` (or `caswing sweep` and `caswing leakage`):

    .venv/bin/python reports/one_answer.py [--plan PLAN] [--build BUILD] [--folder FOLDER]

Each arm copies the sweeps, leakage records and their stage records of BUILD into a build folder of its own under
FOLDER, runs `caswing fit`, `caswing emit` and `caswing bench devices` there on the shared ngspice cache, and reads
the devices records back. The arms agree when the four devices figures and the worst error of every range lie
within the agreement tolerance of the shipped arm's, and the pending rows that the ranges and the fit's
parameters near a bound call for are the same. The script prints one table a corner and ends with exit status 1
when an arm disagrees.
"""
import argparse
import hashlib
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

from caswing import devices, fit, judge, plan as plan_module  # noqa: E402
from caswing.pending import BOUND_PREFIX  # noqa: E402

# Code run before the command line in each arm. The start arm holds the kernels first, since caswing.fit loads
# numpy, and then moves every start value of the fit by one part in 10^4; the kernel arm loads numpy and SciPy
# before caswing can hold them to their AVX2 kernels, so that they choose their own.
PRELUDES = {
    "shipped": "",
    "started": ("from caswing.cli import hold_kernels\nhold_kernels()\nimport caswing.fit\n"
                "caswing.fit.START_SCALE = 1 + 1e-4\n"),
    "native kernels": ("import os\nfor name in ('OPENBLAS_CORETYPE', 'NPY_DISABLE_CPU_FEATURES'):\n"
                       "    os.environ.pop(name, None)\nimport numpy, scipy.linalg, scipy.optimize\n"),
    "one worker": "",
}
WORKERS = {"shipped": 2, "started": 2, "native kernels": 2, "one worker": 1}
FIGURES = ("nmos_above_pct", "nmos_below_dec", "pmos_above_pct", "pmos_below_dec")
KEPT = ("sweeps", "leakage", "stages/sweep.json", "stages/leakage.json")


class OneAnswerError(Exception):
    pass


@dataclass(frozen=True)
class Answer:
    """What one arm gave at one corner."""
    figures: dict[str, float]
    worst: dict[str, float]
    rows: frozenset[str]
    record_hash: str


def region_of(name: str) -> str:
    return "above" if name.endswith(("_pct", "/above")) else "below"


# The arms' preludes load numpy before the command line can hold it to one BLAS thread, so each arm sets that
# first, as the command line does.
THREADS = ("import os\nfor name in ('OPENBLAS_NUM_THREADS', 'OMP_NUM_THREADS', 'MKL_NUM_THREADS'):\n"
           "    os.environ.setdefault(name, '1')\n")


def arm_command(arm: str, arguments: list[str]) -> list[str]:
    code = THREADS + PRELUDES[arm] + f"import sys\nfrom caswing.cli import main\nsys.exit(main({arguments!r}))\n"
    return [sys.executable, "-c", code]


def run_arm(arm: str, plan: Path | None, source: Path, folder: Path) -> tuple[Path, list[str]]:
    """Runs one arm in a build folder of its own and gives that folder and the fit's console lines."""
    build = folder / arm.replace(" ", "_") / "build"
    if build.exists():
        shutil.rmtree(build)
    for part in KEPT:
        if not (source / part).exists():
            raise OneAnswerError(f"{source / part}: missing; run `caswing sweep` and `caswing leakage` first")
        target = build / part
        target.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if (source / part).is_dir() else shutil.copyfile)(source / part, target)
    common = ["--build", str(build)] + (["--plan", str(plan)] if plan else [])
    steps = [["fit", *common, "--jobs", str(WORKERS[arm])], ["emit", *common],
             ["bench", "devices", *common, "--cache", str(source / "cache"), "--pending",
              str(ROOT / "signoff" / "pending"), "--jobs", str(WORKERS[arm])]]
    lines = []
    for step in steps:
        done = subprocess.run(arm_command(arm, step), cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise OneAnswerError(f"{arm}: caswing {' '.join(step[:2])} ended with status {done.returncode}: "
                                 f"{(done.stderr.strip().splitlines() or ['no message'])[-1]}")
        if step[0] == "fit":
            lines = [line for line in done.stdout.splitlines() if line.startswith("fit: ")]
    return build, lines


def read_answers(build: Path) -> dict[str, Answer]:
    """The answer of each corner of a build folder, from its devices and fit records."""
    answers = {}
    records = sorted((build / "bench" / "devices").glob("*.json"))
    if not records:
        raise OneAnswerError(f"{build / 'bench' / 'devices'}: no devices record")
    for path in records:
        try:
            result = devices.read_record(path)
        except devices.DevicesError as error:
            raise OneAnswerError(str(error)) from None
        fit_path = build / "fit" / f"{result.corner}.json"
        try:
            data = fit.read_record(fit_path)
            bounds = {f"{BOUND_PREFIX}{name}/{result.corner}/{one.name}"
                      for name in data["devices"]
                      for one in fit.read_entry(fit_path, data, name, result.corner).bounds}
        except (fit.FitError, judge.JudgeError) as error:
            raise OneAnswerError(str(error)) from None
        ranges = [one for device in result.devices.values() for one in device.judgement.ranges]
        worst = {one.key(): one.worst_error for one in ranges if one.worst_error is not None}
        listed = {one.key() for one in ranges if judge.guard_band(one)[0]}
        answers[result.corner] = Answer(dict(result.figures), worst, frozenset(listed | bounds),
                                        hashlib.sha256(fit_path.read_bytes()).hexdigest())
    return answers


@dataclass(frozen=True)
class Difference:
    """How far one arm lies from the shipped arm at one corner."""
    figures: dict[str, float]
    worst_range: dict[str, tuple[float, str]]
    rows_added: tuple[str, ...]
    rows_dropped: tuple[str, ...]

    def agrees(self) -> bool:
        within = all(abs(value) <= judge.AGREEMENT[region_of(name)] for name, value in self.figures.items())
        ranges = all(value <= judge.AGREEMENT[region] for region, (value, _) in self.worst_range.items())
        return within and ranges and not self.rows_added and not self.rows_dropped


def compare(shipped: Answer, other: Answer) -> Difference:
    """The differences of an arm's answer from the shipped arm's; a figure or range that one of them lacks
    raises."""
    if set(shipped.figures) != set(other.figures):
        raise OneAnswerError(f"figures {sorted(set(shipped.figures) ^ set(other.figures))} are given by one arm "
                             "only")
    if set(shipped.worst) != set(other.worst):
        raise OneAnswerError(f"ranges {sorted(set(shipped.worst) ^ set(other.worst))} are judged by one arm only")
    figures = {name: other.figures[name] - shipped.figures[name] for name in sorted(shipped.figures)}
    worst_range = {}
    for region in judge.REGIONS:
        keys = sorted(key for key in shipped.worst if region_of(key) == region)
        found = max(((abs(other.worst[key] - shipped.worst[key]), key) for key in keys), default=(0.0, ""))
        worst_range[region] = found
    return Difference(figures, worst_range, tuple(sorted(other.rows - shipped.rows)),
                      tuple(sorted(shipped.rows - other.rows)))


def table(corner: str, answers: dict[str, dict[str, Answer]], seconds: dict[str, float]) -> list[str]:
    shipped = answers["shipped"][corner]
    lines = [f"### {corner}", "",
             "| arm | " + " | ".join(f"`{name}`" for name in FIGURES)
             + " | largest range difference above (%) | below (dec) | pending rows | fit CPU (s) |",
             "|---|" + "---|" * (len(FIGURES) + 4)]
    for arm, by_corner in answers.items():
        answer = by_corner[corner]
        cells = [devices.shown(name, answer.figures[name]) for name in FIGURES]
        if arm == "shipped":
            cells += ["", "", f"{len(answer.rows)}"]
        else:
            difference = compare(shipped, answer)
            cells += [f"{difference.worst_range[region][0]:.2g}" for region in judge.REGIONS]
            changed = len(difference.rows_added) + len(difference.rows_dropped)
            cells.append("same" if not changed else f"{changed} differ")
        cells.append(f"{seconds[arm]:.1f}")
        lines.append(f"| {arm} | " + " | ".join(cells) + " |")
    return lines + [""]


def fit_seconds(lines: list[str]) -> float:
    found = [float(match.group(1)) for line in lines for match in [re.search(r", ([0-9.]+) s of CPU$", line)]
             if match]
    if not found:
        raise OneAnswerError("the fit printed no CPU time")
    return sum(found)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="reports/one_answer.py")
    parser.add_argument("--plan", type=Path, default=None)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--folder", type=Path, default=None, help="where the arms' build folders go")
    parser.add_argument("--arm", action="append", choices=list(PRELUDES), help="only these arms besides shipped")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or Path(tempfile.mkdtemp(prefix="one-answer-"))
    arms = ["shipped"] + [arm for arm in PRELUDES if arm != "shipped" and (not arguments.arm or arm in arguments.arm)]
    answers, seconds = {}, {}
    try:
        for arm in arms:
            build, lines = run_arm(arm, arguments.plan, arguments.build.resolve(), folder.resolve())
            answers[arm] = read_answers(build)
            seconds[arm] = fit_seconds(lines)
        order = [corner.name for corner in plan_module.load(arguments.plan).corners]
        corners = sorted(answers["shipped"], key=lambda name: (order.index(name) if name in order else len(order),
                                                               name))
        for arm in arms:
            if sorted(answers[arm]) != sorted(corners):
                raise OneAnswerError(f"{arm}: corners {list(answers[arm])} against the shipped arm's {corners}")
        agree = all(compare(answers["shipped"][corner], answers[arm][corner]).agrees()
                    for arm in arms[1:] for corner in corners)
    except OneAnswerError as error:
        print(f"one_answer: error: {error}", file=sys.stderr)
        return 2

    for corner in corners:
        print("\n".join(table(corner, answers, seconds)))
    for arm in arms:
        print(f"fit records of {arm}: " + ", ".join(f"{corner} {answers[arm][corner].record_hash}"
                                                     for corner in corners))
    tolerance = ", ".join(f"{judge.AGREEMENT[region]:g}{judge.UNITS[region]}" for region in judge.REGIONS)
    print(f"one_answer: the arms {'agree' if agree else 'do not agree'} within {tolerance}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
