import csv
import dataclasses
import io
import math
import multiprocessing
import os
import re
import signal
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from caswing import files
from caswing import swing as swing_module
from caswing import threshold
from caswing.plan import Corner, Device, Plan, shown
from caswing.sweep import Grid, Sweep

FAILED = "failed"


class TableError(Exception):
    pass


def bias_tag(vd: float) -> str:
    return f"{vd:g}".replace(".", "p")


SLICE_COLUMNS = ["device", "corner", "section", "temp_c", "sweep", "length_um", "width_um", "vsb_v", "held_out", "vd_v"]


def columns(vd) -> list[str]:
    return SLICE_COLUMNS + list(number_digits(vd)) + ["failed"]


def psp_vth_at(vg: np.ndarray, vth: np.ndarray, gate: float) -> float:
    # PSP's own threshold at the gate bias where the constant-current method landed.
    return float(np.interp(gate, vg, vth))


def _scaled(value, scale: float):
    return value if isinstance(value, Exception) else value * scale


def _number(value, digits: int) -> str:
    if isinstance(value, Exception):
        return FAILED
    return f"{value:.{digits}f}"


def extract_curves(sweep: Sweep) -> list[dict]:
    rows = []
    for index, length in enumerate(sweep.lengths):
        for body, vsb in enumerate(sweep.vsb):
            held_out = bool(sweep.held_out[index] or sweep.vsb_held_out[body])
            rows.append(_extract_curve(sweep, index, body, held_out))
    return rows


def _instance(sweep: Sweep, index: int) -> Sweep:
    # The sweep cut down to one device, with all its body biases
    part = slice(index, index + 1)
    return dataclasses.replace(sweep, lengths=sweep.lengths[part], widths=sweep.widths[part],
                               held_out=sweep.held_out[part], id=sweep.id[part], vth_psp=sweep.vth_psp[part])


def _quiet_worker():
    # Ctrl-C reaches the whole process group, and the parent stops the pool, so a worker ignores it. SIGTERM
    # ends a worker at once, not through the handler that it inherits from the command.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def forked_map(function, jobs: list[tuple], workers: int) -> list:
    # The results come back in the order of the jobs, whatever the schedule. Forked workers start at once with
    # caswing and its libraries loaded. On an error or an interrupt the jobs not yet started are dropped and
    # the running ones finish, each a fraction of a second's work.
    workers = min(workers, len(jobs))
    if workers <= 1:
        return [function(*job) for job in jobs]
    pool = ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("fork"), initializer=_quiet_worker)
    try:
        return list(pool.map(function, *zip(*jobs)))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def extract_sweeps(sweeps: list[Sweep], workers: int | None = None) -> list[list[dict]]:
    # One job a device of a sweep, with all its body biases
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    if workers < 1:
        raise ValueError(f"workers must be at least 1, got {workers}")
    jobs = [(_instance(sweep, index),) for sweep in sweeps for index in range(len(sweep.lengths))]
    results = forked_map(extract_curves, jobs, workers)

    tables, start = [], 0
    for sweep in sweeps:
        end = start + len(sweep.lengths)
        tables.append([row for rows in results[start:end] for row in rows])
        start = end
    return tables


def _extract_curve(sweep: Sweep, index: int, body: int, held_out: bool) -> dict:
    length = float(sweep.lengths[index])
    width = float(sweep.widths[index])
    w_over_l = width / length
    currents = sweep.id[index, body]
    failures = []

    def attempt(label, function, *args):
        try:
            return function(*args)
        except threshold.ExtractionError as error:
            failures.append(f"{label}: {error}")
            return error

    vd0 = float(sweep.vd[0])
    results = threshold.extract_all(sweep.vg, currents[0], vd0, w_over_l)
    for method, value in results.items():
        if isinstance(value, Exception):
            failures.append(f"{method}: {value}")
    numbers = {m: v for m, v in results.items() if not isinstance(v, Exception)}
    spread = attempt("spread", threshold.spread, numbers)

    constant = [results["constant_current"]]
    for k, bias in enumerate(sweep.vd[1:], start=1):
        constant.append(attempt(f"constant_current at {bias:g} V", threshold.constant_current,
                                sweep.vg, currents[k], float(bias), w_over_l))

    # Swing at each bias below that bias's own threshold
    swings = []
    for k, bias in enumerate(sweep.vd):
        if isinstance(constant[k], Exception):
            reason = f"swing at {bias:g} V: no constant-current threshold"
            failures.append(reason)
            swings.append(threshold.ExtractionError(reason))
        else:
            swings.append(attempt(f"swing at {bias:g} V", swing_module.swing, sweep.vg, currents[k], constant[k],
                                  sweep.temp))

    # DIBL at each bias from that bias's own threshold
    dibl = []
    for k, bias in enumerate(sweep.vd[1:], start=1):
        missing = [f"{sweep.vd[j]:g} V" for j in (0, k) if isinstance(constant[j], Exception)]
        if missing:
            reason = f"dibl at {bias:g} V: no constant-current threshold at {' and '.join(missing)}"
            failures.append(reason)
            dibl.append(threshold.ExtractionError(reason))
        else:
            value = attempt(f"dibl at {bias:g} V", swing_module.dibl, sweep.vd[[0, k]],
                            np.array([constant[0], constant[k]]))
            dibl.append(value if isinstance(value, Exception) else float(value[0]))

    def psp(k):
        if isinstance(constant[k], Exception):
            return constant[k]
        return psp_vth_at(sweep.vg, sweep.vth_psp[index, body, k], constant[k])

    def part(value, item):
        return value if isinstance(value, Exception) else value[item]

    # Numbers in the report's units, each written with the digits of its column
    values = {f"{method}_v": results[method] for method in threshold.METHODS}
    values["spread_mv"] = _scaled(spread, 1e3)
    values["swing_mv_per_dec"] = _scaled(part(swings[0], 0), 1e3)
    values["n"] = part(swings[0], 1)
    values["psp_vth_v"] = psp(0)
    for k, bias in enumerate(sweep.vd[1:], start=1):
        tag = bias_tag(bias)
        values[f"constant_current_vd{tag}_v"] = constant[k]
        values[f"psp_vth_vd{tag}_v"] = psp(k)
        values[f"dibl_vd{tag}_mv_per_v"] = _scaled(dibl[k - 1], 1e3)
        values[f"n_vd{tag}"] = part(swings[k], 1)

    row = {
        "device": sweep.device, "corner": sweep.corner, "section": sweep.section, "temp_c": f"{sweep.temp:g}",
        "sweep": sweep.kind, "length_um": f"{length:g}", "width_um": f"{width:g}",
        "vsb_v": f"{float(sweep.vsb[body]):g}", "held_out": "yes" if held_out else "no", "vd_v": f"{vd0:g}",
    }
    row.update({name: _number(values[name], digits) for name, digits in number_digits(sweep.vd).items()})
    row["failed"] = "; ".join(failures)
    return row


def write_csv(path: Path, rows: list[dict], names: list[str]):
    with files.replacing(path, newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def number_digits(vd) -> dict[str, int]:
    # Digits after the point of each number column, for the writer and the reader. Every one of them may fail.
    digits = {f"{method}_v": 4 for method in threshold.METHODS}
    digits.update(spread_mv=1, swing_mv_per_dec=2, n=4, psp_vth_v=4)
    for bias in vd[1:]:
        tag = bias_tag(bias)
        digits.update({f"constant_current_vd{tag}_v": 4, f"psp_vth_vd{tag}_v": 4, f"dibl_vd{tag}_mv_per_v": 1,
                       f"n_vd{tag}": 4})
    return digits


def _short_number(text: str) -> bool:
    # The slice columns hold numbers in Python's g format, so only that exact text is taken.
    try:
        value = float(text)
    except ValueError:
        return False
    return math.isfinite(value) and f"{value:g}" == text


def _check_header(path: Path, header: list[str], names: list[str]):
    for index, (found, expected) in enumerate(zip(header, names), 1):
        if found != expected:
            raise TableError(f"{path}: line 1: column {index} is {shown(found)}, expected {shown(expected)}")
    if len(header) < len(names):
        raise TableError(f"{path}: line 1: the header lacks the columns from {names[len(header)]} on")
    if len(header) > len(names):
        unknown = ", ".join(shown(name) for name in header[len(names):])
        raise TableError(f"{path}: line 1: the header has the unknown columns {unknown}")


def _check_fields(path: Path, line: int, row: dict, digits: dict[str, int]):
    for name in ("device", "corner", "section", "sweep"):
        if not row[name]:
            raise TableError(f"{path}: line {line}, column {name}: empty")
    for name in ("temp_c", "length_um", "width_um", "vsb_v", "vd_v"):
        if not _short_number(row[name]):
            raise TableError(f"{path}: line {line}, column {name}: {shown(row[name])} is not a number "
                             "in g format")
    if row["held_out"] not in ("yes", "no"):
        raise TableError(f"{path}: line {line}, column held_out: {shown(row['held_out'])} is not yes or no")

    for name, count in digits.items():
        value = row[name]
        if value == FAILED:
            if not row["failed"]:
                raise TableError(f"{path}: line {line}, column {name}: failed with no reason in column failed")
        elif not re.fullmatch(rf"-?[0-9]+\.[0-9]{{{count}}}", value):
            raise TableError(f"{path}: line {line}, column {name}: {shown(value)} is not a number "
                             f"with {count} digit{'s' if count > 1 else ''} after the point")


def _records(path: Path, vd) -> list[tuple[int, dict]]:
    names = columns(vd)
    digits = number_digits(vd)
    text = files.read_utf8(path, TableError)
    if not text:
        raise TableError(f"{path}: empty file")

    # Refuse a last line without its line end first, since a file cut short shows nothing else for sure.
    if not text.endswith("\n"):
        last = text.count("\n") + 1
        raise TableError(f"{path}: line {last}: no line end, the file is cut short")

    records = []
    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    try:
        header = next(reader)
        _check_header(path, header, names)
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(names):
                raise TableError(f"{path}: line {line}: {len(fields)} fields, expected {len(names)}")
            row = dict(zip(names, fields))
            _check_fields(path, line, row, digits)
            records.append((line, row))
    except csv.Error as error:
        raise TableError(f"{path}: line {reader.line_num}: {error}") from None
    return records


def read_csv(path: Path, axes: Grid, device: Device, corner: Corner) -> list[dict]:
    expected = {"device": device.name, "corner": corner.name, "section": corner.section, "temp_c": f"{corner.temp:g}",
                "sweep": axes.kind, "vd_v": f"{axes.vd[0]:g}"}
    curves = {}
    for index, (length, width) in enumerate(zip(axes.lengths, axes.widths)):
        for body, vsb in enumerate(axes.vsb):
            key = (f"{length:g}", f"{width:g}", f"{vsb:g}")
            curves[key] = bool(axes.held_out[index] or axes.vsb_held_out[body])

    order = {key: index for index, key in enumerate(curves)}
    seen = {}
    last = None
    records = _records(path, axes.vd)
    for line, row in records:
        for name, value in expected.items():
            if row[name] != value:
                raise TableError(f"{path}: line {line}, column {name}: {shown(row[name])}, "
                                 f"expected {shown(value)} for the {axes.kind} sweep of {device.name} at {corner.name}")
        key = (row["length_um"], row["width_um"], row["vsb_v"])
        where = f"L {key[0]} um, W {key[1]} um, Vsb {key[2]} V"
        if key not in curves:
            raise TableError(f"{path}: line {line}: {where} is not a curve of the plan's {axes.kind} sweep")
        if key in seen:
            raise TableError(f"{path}: line {line}: {where} repeats line {seen[key]}")

        # A row whose curve comes before the last row's in the plan is out of order. A gap is a missing row.
        if seen and order[key] < order[last]:
            raise TableError(f"{path}: line {line}: {where} comes after L {last[0]} um, W {last[1]} um, "
                             f"Vsb {last[2]} V on line {seen[last]}, against the plan's order")
        seen[key] = line
        last = key
        if (row["held_out"] == "yes") != curves[key]:
            kind = "held out" if curves[key] else "a fit curve"
            raise TableError(f"{path}: line {line}, column held_out: {shown(row['held_out'])}, "
                             f"but {where} is {kind} in the plan")

    missing = [key for key in curves if key not in seen]
    if missing:
        length, width, vsb = missing[0]
        raise TableError(f"{path}: {len(records)} rows for {len(curves)} curves, "
                         f"no row for L {length} um, W {width} um, Vsb {vsb} V")
    return [row for _, row in records]
