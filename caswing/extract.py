import csv
import io
import math
import re
from pathlib import Path

import numpy as np

from caswing import files
from caswing import swing as swing_module
from caswing import threshold
from caswing.plan import Corner, Device, Plan, shown
from caswing.sweep import TransferSweep

FAILED = "failed"


class TableError(Exception):
    pass


def bias_tag(vd: float) -> str:
    return f"{vd:g}".replace(".", "p")


def columns(vd: np.ndarray) -> list[str]:
    names = ["device", "corner", "section", "temp_c", "length_um", "width_um", "held_out", "vd_v"]
    names += [f"{method}_v" for method in threshold.METHODS]
    names += ["spread_mv", "swing_mv_per_dec", "n", "psp_vth_v"]
    for bias in vd[1:]:
        tag = bias_tag(bias)
        names += [f"constant_current_vd{tag}_v", f"psp_vth_vd{tag}_v", f"dibl_vd{tag}_mv_per_v"]
    return names + ["failed"]


def psp_vth_at(vg: np.ndarray, vth: np.ndarray, gate: float) -> float:
    # PSP's own threshold at the gate bias where the constant-current method landed.
    return float(np.interp(gate, vg, vth))


def _scaled(value, scale: float):
    return value if isinstance(value, Exception) else value * scale


def _number(value, digits: int) -> str:
    if isinstance(value, Exception):
        return FAILED
    return f"{value:.{digits}f}"


def extract_curves(sweep: TransferSweep) -> list[dict]:
    rows = []
    for index, length in enumerate(sweep.lengths):
        width = float(sweep.widths[index])
        w_over_l = width / float(length)
        failures = []

        def attempt(label, function, *args):
            try:
                return function(*args)
            except threshold.ExtractionError as error:
                failures.append(f"{label}: {error}")
                return error

        vd0 = float(sweep.vd[0])
        current = sweep.id[index, 0]
        results = threshold.extract_all(sweep.vg, current, vd0, w_over_l)
        for method, value in results.items():
            if isinstance(value, Exception):
                failures.append(f"{method}: {value}")
        numbers = {m: v for m, v in results.items() if not isinstance(v, Exception)}
        spread = attempt("spread", threshold.spread, numbers)

        constant = []
        for k, bias in enumerate(sweep.vd):
            if k == 0:
                constant.append(results["constant_current"])
            else:
                constant.append(attempt(f"constant_current at {bias:g} V", threshold.constant_current,
                                        sweep.vg, sweep.id[index, k], float(bias), w_over_l))

        if isinstance(constant[0], Exception):
            swing_value = constant[0]
        else:
            swing_value = attempt("swing", swing_module.swing, sweep.vg, current, constant[0], sweep.temp)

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
            return psp_vth_at(sweep.vg, sweep.vth_psp[index, k], constant[k])

        # Numbers in the report's units, each written with the digits of its column
        failed_swing = isinstance(swing_value, Exception)
        values = {f"{method}_v": results[method] for method in threshold.METHODS}
        values["spread_mv"] = _scaled(spread, 1e3)
        values["swing_mv_per_dec"] = swing_value if failed_swing else swing_value[0] * 1e3
        values["n"] = swing_value if failed_swing else swing_value[1]
        values["psp_vth_v"] = psp(0)
        for k, bias in enumerate(sweep.vd[1:], start=1):
            tag = bias_tag(bias)
            values[f"constant_current_vd{tag}_v"] = constant[k]
            values[f"psp_vth_vd{tag}_v"] = psp(k)
            values[f"dibl_vd{tag}_mv_per_v"] = _scaled(dibl[k - 1], 1e3)

        row = {
            "device": sweep.device, "corner": sweep.corner, "section": sweep.section,
            "temp_c": f"{sweep.temp:g}", "length_um": f"{length:g}", "width_um": f"{width:g}",
            "held_out": "yes" if sweep.held_out[index] else "no", "vd_v": f"{vd0:g}",
        }
        row.update({name: _number(values[name], digits) for name, digits in number_digits(sweep.vd).items()})
        row["failed"] = "; ".join(failures)
        rows.append(row)
    return rows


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
        digits.update({f"constant_current_vd{tag}_v": 4, f"psp_vth_vd{tag}_v": 4, f"dibl_vd{tag}_mv_per_v": 1})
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
    for name in ("device", "corner", "section"):
        if not row[name]:
            raise TableError(f"{path}: line {line}, column {name}: empty")
    for name in ("temp_c", "length_um", "width_um", "vd_v"):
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


def read_csv(path: Path, plan: Plan, device: Device, corner: Corner) -> list[dict]:
    transfer = plan.transfer
    expected = {"device": device.name, "corner": corner.name, "section": corner.section, "temp_c": f"{corner.temp:g}",
                "width_um": f"{transfer.width:g}", "vd_v": f"{transfer.vd[0]:g}"}
    lengths = {f"{length:g}": length in transfer.lengths_held_out for length in transfer.lengths}

    seen = {}
    records = _records(path, transfer.vd)
    for line, row in records:
        for name, value in expected.items():
            if row[name] != value:
                raise TableError(f"{path}: line {line}, column {name}: {shown(row[name])}, "
                                 f"expected {shown(value)} for {device.name} at {corner.name}")
        length = row["length_um"]
        if length not in lengths:
            raise TableError(f"{path}: line {line}, column length_um: {length} um is not a length of the plan")
        if length in seen:
            raise TableError(f"{path}: line {line}: length {length} um repeats line {seen[length]}")
        seen[length] = line
        if (row["held_out"] == "yes") != lengths[length]:
            kind = "held out" if lengths[length] else "a fit length"
            raise TableError(f"{path}: line {line}, column held_out: {shown(row['held_out'])}, "
                             f"but length {length} um is {kind} in the plan")

    missing = [length for length in lengths if length not in seen]
    if missing:
        raise TableError(f"{path}: {len(records)} rows for {len(lengths)} lengths, "
                         f"no row for length {', '.join(missing)} um")
    return [row for _, row in records]
