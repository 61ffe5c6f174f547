import csv
from pathlib import Path

import numpy as np

from caswing import files
from caswing import swing as swing_module
from caswing import threshold
from caswing.sweep import TransferSweep

FAILED = "failed"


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


def _number(value, scale: float = 1.0, digits: int = 4) -> str:
    if isinstance(value, Exception):
        return FAILED
    return f"{value * scale:.{digits}f}"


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

        if any(isinstance(v, Exception) for v in constant):
            dibl = [constant[0]] * (len(sweep.vd) - 1)
        else:
            dibl = list(swing_module.dibl(sweep.vd, np.array(constant)))

        row = {
            "device": sweep.device, "corner": sweep.corner, "section": sweep.section,
            "temp_c": f"{sweep.temp:g}", "length_um": f"{length:g}", "width_um": f"{width:g}",
            "held_out": "yes" if sweep.held_out[index] else "no", "vd_v": f"{vd0:g}",
        }
        for method in threshold.METHODS:
            row[f"{method}_v"] = _number(results[method])
        row["spread_mv"] = _number(spread, 1e3, 1)
        if isinstance(swing_value, Exception):
            row["swing_mv_per_dec"] = row["n"] = FAILED
        else:
            row["swing_mv_per_dec"] = f"{swing_value[0] * 1e3:.2f}"
            row["n"] = f"{swing_value[1]:.4f}"
        row["psp_vth_v"] = (FAILED if isinstance(constant[0], Exception)
                            else f"{psp_vth_at(sweep.vg, sweep.vth_psp[index, 0], constant[0]):.4f}")
        for k, bias in enumerate(sweep.vd[1:], start=1):
            tag = bias_tag(bias)
            row[f"constant_current_vd{tag}_v"] = _number(constant[k])
            row[f"psp_vth_vd{tag}_v"] = (FAILED if isinstance(constant[k], Exception)
                                         else f"{psp_vth_at(sweep.vg, sweep.vth_psp[index, k], constant[k]):.4f}")
            row[f"dibl_vd{tag}_mv_per_v"] = _number(dibl[k - 1], 1e3, 1)
        row["failed"] = "; ".join(failures)
        rows.append(row)
    return rows


def write_csv(path: Path, rows: list[dict], names: list[str]):
    with files.replacing(path, newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path: Path) -> list[dict]:
    try:
        with path.open(newline="") as handle:
            return list(csv.DictReader(handle))
    except OSError as error:
        raise FileNotFoundError(f"{path}: cannot read ({error.strerror})") from None
