import argparse
import dataclasses
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from caswing import devices, plan as plans, pool, sweep, veriloga
from caswing.kit import Kit, KitError, find_kit

HERE = Path(__file__).resolve().parent

CORNER = "tt"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
MODELS = ("psp", "compiled")

# The inverter chain
CELL = "sg13g2_inv_1"
STAGES = 5
VDD = 1.2
NODE_CAPACITANCE = "5f"
LOAD_CAPACITANCE = "20f"
PULSE = dict(delay="0.2n", edge="20p", width="1.5n", period="3.2n")
TRANSIENT = dict(step="1p", stop="4n", max_step="1p")

# A swept device that never draws this much did not run as a transistor.
DC_CURRENT_MIN = 1e-6

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?")

RUSAGE = {"analysis": r"Total analysis time \(seconds\) = (\S+)", "iterations": r"Total iterations = (\d+)",
          "timepoints": r"Accepted timepoints = (\d+)"}


class BenchmarkError(Exception):
    pass


# The cell's transistors

def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise BenchmarkError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def cell_devices(netlist: Path, cell: str, nmos: str = NMOS, pmos: str = PMOS) -> dict[str, tuple[float, float]]:
    """Width and length in um of the one NMOS and the one PMOS of a cell in the kit's SPICE netlist."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise BenchmarkError(f"{netlist}: cannot read ({error.strerror})") from None

    body = None
    for line in _logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if body is not None:
                raise BenchmarkError(f"{netlist}: subcircuit {cell} is defined twice")
            body = []
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    else:
        raise BenchmarkError(f"{netlist}: subcircuit {cell} " + ("has no .ends" if body is not None else "not found"))

    found: dict[str, tuple[float, float]] = {}
    for words in body:
        model = next((word for word in words[1:] if word.lower() in (nmos.lower(), pmos.lower())), None)
        if model is None:
            continue
        model = nmos if model.lower() == nmos.lower() else pmos
        if model in found:
            raise BenchmarkError(f"{netlist}: {cell} holds more than one {model}")
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            size = tuple(spice_number(values[key]) * 1e6 for key in ("w", "l"))
        except KeyError as error:
            raise BenchmarkError(f"{netlist}: {cell} {words[0]} gives no {error.args[0]}") from None
        except BenchmarkError as error:
            raise BenchmarkError(f"{netlist}: {cell} {words[0]}: {error}") from None
        if values.get("ng", "1") != "1":
            raise BenchmarkError(f"{netlist}: {cell} {words[0]} has ng={values['ng']}, not one finger")
        found[model] = size
    missing = [model for model in (nmos, pmos) if model not in found]
    if missing:
        raise BenchmarkError(f"{netlist}: {cell} holds no {' and no '.join(missing)}")
    return found


# Decks

def _one(pattern: str, replacement, text: str, what: str) -> str:
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchmarkError(f"{count} {what} in the deck, expected 1")
    return result


def with_rusage(deck: str) -> str:
    return _one(r"^\.endc$", "rusage all\n.endc", deck, ".endc lines")


def tt_corner(plan, kit: Kit):
    corner = next((entry for entry in plans.corners(plan, kit) if entry.name == CORNER), None)
    if corner is None:
        raise BenchmarkError(f"{plan.path}: the plan has no corner {CORNER}")
    return corner


def transfer_decks(plan, kit: Kit, card: Path, osdi: Path) -> tuple[dict[str, str], tuple[str, ...], int]:
    """caswing's NMOS transfer deck at tt on PSP and on the compiled model, both saving the drain currents only."""
    corner = tt_corner(plan, kit)
    device = next((entry for entry in plan.devices if entry.name == NMOS), None)
    if device is None:
        raise BenchmarkError(f"{plan.path}: the plan has no device {NMOS}")
    job = sweep.sweep_job(plan, "transfer", device, corner)

    # PSP's operating-point vectors are dropped, since the compiled deck cannot save them.
    currents = tuple(vector for vector in job.vectors if vector.startswith("i("))
    listed = " ".join(currents) + " "
    deck = _one(r"^save .*$", lambda match: "save " + listed, job.deck, "save lines")
    deck = _one(r"^wrdata out\.txt .*$", lambda match: "wrdata out.txt " + listed, deck, "wrdata lines")
    psp = dataclasses.replace(job, deck=deck, vectors=currents)
    sizes = sweep.instance_sizes(sweep.grid(plan, "transfer"))
    compiled = devices.compiled_job(psp, device, corner, card, osdi, sizes)
    return {"psp": with_rusage(psp.deck), "compiled": with_rusage(compiled.deck)}, currents, job.points


def chain_vectors() -> tuple[str, ...]:
    return tuple(f"v(n{stage})" for stage in range(STAGES + 1))


def chain_decks(sizes: dict[str, tuple[float, float]], card: Path, osdi: Path, section: str) -> dict[str, str]:
    (nmos_width, nmos_length), (pmos_width, pmos_length) = sizes[NMOS], sizes[PMOS]
    if not np.isclose(nmos_length, pmos_length, rtol=0, atol=1e-9):
        raise BenchmarkError(f"{CELL}: NMOS L {nmos_length:g} um and PMOS L {pmos_length:g} um differ")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    template = environment.get_template("inverter_chain.sp.j2")
    shared = dict(stages=STAGES, cell=CELL, temp="25", vdd=f"{VDD:g}", nmos_width=f"{nmos_width:g}",
                  pmos_width=f"{pmos_width:g}", length=f"{nmos_length:g}", node_capacitance=NODE_CAPACITANCE,
                  load_capacitance=LOAD_CAPACITANCE, vectors=chain_vectors(), **PULSE, **TRANSIENT)
    return {
        "psp": template.render(**shared, model="PSP", models_line=f".lib cornerMOSlv.lib {section}", osdi=None,
                               letter="x", nmos=NMOS, pmos=PMOS),
        "compiled": template.render(**shared, model="the compiled model", models_line=f".include {card}", osdi=osdi,
                                    letter="n", nmos=veriloga.model_name(NMOS, CORNER),
                                    pmos=veriloga.model_name(PMOS, CORNER)),
    }


# Runs

@dataclass(frozen=True)
class Measured:
    cpu: float
    analysis: float
    iterations: int
    timepoints: int


def read_rusage(log: Path) -> dict[str, float]:
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise BenchmarkError(f"{log}: cannot read ({error.strerror})") from None
    found = {}
    for name, pattern in RUSAGE.items():
        values = re.findall(pattern, text)
        if len(values) != 1:
            raise BenchmarkError(f"{log}: {len(values)} lines of {pattern!r}, expected 1")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchmarkError(f"{log}: {name} {values[0]!r} is not a number") from None
    return found


def run_deck(program: str, kit: Kit, folder: Path) -> Measured:
    """One ngspice run of FOLDER/deck.sp, with the user and system time of its process."""
    for name in ("out.txt", "ngspice.log", "ngspice.out"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "ngspice.out", "wb") as console:
        process = subprocess.Popen([program, "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder, env=kit.env(),
                                   stdin=subprocess.DEVNULL, stdout=console, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    reports = pool.error_lines(folder)
    if process.returncode != 0 or reports:
        raise BenchmarkError(f"{folder / 'deck.sp'}: " + ", ".join(
            ([f"ngspice exit status {process.returncode}"] if process.returncode else []) + reports[:1]))
    found = read_rusage(folder / "ngspice.log")
    return Measured(cpu=usage.ru_utime + usage.ru_stime, analysis=found["analysis"],
                    iterations=int(found["iterations"]), timepoints=int(found["timepoints"]))


# Checks of the outputs

def check_transfer(path: Path, vectors: tuple[str, ...], points: int, gate: np.ndarray) -> None:
    try:
        table = pool.parse_wrdata(path, vectors, points)
    except pool.RunError as error:
        raise BenchmarkError(str(error)) from None
    if not np.allclose(table["scale"].reshape(-1, len(gate)), gate, rtol=0, atol=1e-9):
        raise BenchmarkError(f"{path}: gate sweep is not 0 to {gate[-1]:g} V in {gate[1] - gate[0]:g} V steps")
    for vector in vectors:
        # The drain source delivers the NMOS drain current, so its branch current is negative.
        largest = float(np.max(-table[vector]))
        if not largest > DC_CURRENT_MIN:
            raise BenchmarkError(f"{path}: {vector} reaches {largest:.3g} A, not above {DC_CURRENT_MIN:g} A")


def crossings(time: np.ndarray, voltage: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times at which VOLTAGE crosses LEVEL, by linear interpolation, and the direction of each (+1 rising)."""
    above = voltage > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    at = time[index] + fraction * (time[index + 1] - time[index])
    return at, np.where(above[index + 1], 1, -1)


def check_chain(path: Path, vdd: float = VDD, stages: int = STAGES) -> float:
    """Each stage switches fully, inverting, after the one before. The delay in s of the first input edge to
    the last stage."""
    vectors = chain_vectors()[:stages + 1]
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchmarkError(f"{path}: cannot read ({error.strerror})") from None
    rows = sum(1 for line in text.splitlines() if line.strip()) - 1
    try:
        table = pool.parse_wrdata(path, vectors, max(rows, 0))
    except pool.RunError as error:
        raise BenchmarkError(str(error)) from None
    time = table["scale"]
    if rows < 2 or not np.all(np.diff(time) > 0):
        raise BenchmarkError(f"{path}: time is not strictly ascending over two rows or more")

    edges, directions = crossings(time, table[vectors[0]], vdd / 2)
    if edges.size == 0:
        raise BenchmarkError(f"{path}: the input never crosses {vdd / 2:g} V")
    previous = edges
    for stage, vector in enumerate(vectors[1:], 1):
        voltage = table[vector]
        if not (voltage.min() < 0.1 * vdd and voltage.max() > 0.9 * vdd):
            raise BenchmarkError(f"{path}: {vector} swings only from {voltage.min():.3g} to {voltage.max():.3g} V")
        at, sense = crossings(time, voltage, vdd / 2)
        if at.size != edges.size or not np.all(sense == directions * (-1) ** stage):
            raise BenchmarkError(f"{path}: {vector} crosses {vdd / 2:g} V {at.size} times, not inverting each of the "
                                 f"{edges.size} input edges")
        if not np.all(at > previous):
            raise BenchmarkError(f"{path}: {vector} switches before the stage that drives it")
        previous = at
    return float(previous[0] - edges[0])


# Table

def spread(values: list[float]) -> str:
    return f"{statistics.mean(values):.3f} ± {statistics.stdev(values):.3f}"


def table_row(what: str, psp: list[float], compiled: list[float]) -> str:
    # Each compiled run is taken over the PSP run just before it, so that a drift of the machine's speed
    # over the benchmark cancels.
    if len(psp) != len(compiled) or not all(value > 0 for value in psp):
        raise BenchmarkError(f"{what}: {len(psp)} PSP and {len(compiled)} compiled times, or a PSP time of zero")
    ratios = [late / early for early, late in zip(psp, compiled)]
    return f"| {what} | {spread(psp)} | {spread(compiled)} | {spread(ratios)} | {len(psp)} |"


def only(values: list[int], what: str) -> int:
    # The same deck does the same work on every run, so a count that changes means the runs differ.
    if len(set(values)) != 1:
        raise BenchmarkError(f"{what} differs between runs: {sorted(set(values))}")
    return values[0]


def measure(cases: dict, program: str, kit: Kit, folder: Path, runs: int) -> dict:
    """Each case's decks run once unmeasured and then RUNS times, the two models taking turns."""
    results = {}
    for case, (decks, check) in cases.items():
        folders = {}
        for model in MODELS:
            folders[model] = folder / f"{case}-{model}"
            kit.prepare_run_folder(folders[model])
            (folders[model] / "deck.sp").write_text(decks[model])

        # The first run of each deck fills the file cache and is not counted.
        for model in MODELS:
            run_deck(program, kit, folders[model])
            check(folders[model] / "out.txt")

        measured = {model: [] for model in MODELS}
        checked = {model: [] for model in MODELS}
        for _ in range(runs):
            for model in MODELS:
                measured[model].append(run_deck(program, kit, folders[model]))
                checked[model].append(check(folders[model] / "out.txt"))
        results[case] = measured, checked
    return results


def report(results: dict, runs: int) -> list[str]:
    names = {"transfer": "DC transfer sweep", "chain": "inverter chain transient"}
    lines = ["| what | PSP CPU s | compiled CPU s | ratio | runs |", "|---|---|---|---|---|"]
    notes = []
    for case, (measured, checked) in results.items():
        for label, field in (("whole run", "cpu"), ("analysis", "analysis")):
            lines.append(table_row(f"{names[case]}, {label}", *(
                [getattr(run, field) for run in measured[model]] for model in MODELS)))
        work = {model: (only([run.iterations for run in measured[model]], f"{case} {model} iterations"),
                        only([run.timepoints for run in measured[model]], f"{case} {model} timepoints"))
                for model in MODELS}
        notes.append(f"{names[case]}: " + ", ".join(
            f"{model} {iterations} iterations" + (f" over {timepoints} timepoints" if timepoints else "")
            for model, (iterations, timepoints) in work.items()))
        if case == "chain":
            notes.append(f"{names[case]}: first edge through {STAGES} stages in " + ", ".join(
                f"{model} {statistics.mean(checked[model]) * 1e12:.1f} ps" for model in MODELS))
    return lines + [""] + notes + [f"{runs} measured runs of each deck after one unmeasured run, one core"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="CPU time of the compiled model against PSP in ngspice")
    parser.add_argument("--va", default="build/va", help="folder of the compiled module and cards (default: build/va)")
    parser.add_argument("--plan", default=None, help="plan file (default: the plan shipped in the package)")
    parser.add_argument("--runs", type=int, default=5, help="measured runs of each deck (default: 5)")
    parser.add_argument("--keep", default=None, help="keep the run folders here (default: a temporary folder)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.runs < 2:
            raise BenchmarkError(f"--runs {arguments.runs}: the spread needs two runs or more")
        # The ratio is only meaningful with both models on the same single core.
        cores = os.sched_getaffinity(0)
        if len(cores) != 1:
            raise BenchmarkError(f"runs on {len(cores)} cores; start it under taskset with one core")
        program = shutil.which("ngspice")
        if program is None:
            raise BenchmarkError("ngspice: not found on PATH")

        plan = plans.load(arguments.plan)
        kit = find_kit(name=plan.kit)
        corner = tt_corner(plan, kit)
        card, osdi = devices.model_files(Path(arguments.va), corner)
        sizes = cell_devices(kit.root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice", CELL)
        transfer, vectors, points = transfer_decks(plan, kit, card, osdi)
        gate = sweep.grid(plan, "transfer").vg
        cases = {
            "transfer": (transfer, lambda path: check_transfer(path, vectors, points, gate)),
            "chain": (chain_decks(sizes, card, osdi, corner.section), check_chain),
        }

        if arguments.keep is None:
            with tempfile.TemporaryDirectory(prefix="model_speed.") as folder:
                results = measure(cases, program, kit, Path(folder), arguments.runs)
        else:
            results = measure(cases, program, kit, Path(arguments.keep), arguments.runs)
        lines = report(results, arguments.runs)
    except (BenchmarkError, KitError, plans.PlanError, devices.DevicesError, sweep.SweepError) as error:
        print(f"model_speed: {error}", file=sys.stderr)
        return 1

    print(f"{CELL}: NMOS W {sizes[NMOS][0]:g} um, PMOS W {sizes[PMOS][0]:g} um, L {sizes[NMOS][1]:g} um, "
          f"core {min(cores)}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
