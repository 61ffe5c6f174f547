import datetime
import hashlib
import subprocess
from pathlib import Path

from caswing import files, threshold
from caswing.extract import FAILED, bias_tag
from caswing.level3 import FIGURES, PAPER_INTEGRAL_V, RESISTANCES, Level3Result, ohms
from caswing.plan import Plan
from caswing.selection import Selection

METHOD_LABELS = {
    "constant_current": "constant current",
    "linear_extrapolation": "linear extrapolation",
    "second_derivative": "second derivative",
    "ratio": "ratio",
    "integral_function": "integral function",
}


def commit() -> str:
    root = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short=12", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return head + (" with uncommitted changes" if dirty else "")


def run_line(plan: Plan) -> str:
    digest = hashlib.sha256(plan.text.encode()).hexdigest()[:12]
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"plan `{plan.name}` ({plan.path.name}, sha256 {digest}), commit {commit()}, {date}"


def _cell(value: str) -> str:
    return "failed" if value == FAILED else value


def _mv(value: str) -> str:
    return "failed" if value == FAILED else f"{float(value) * 1e3:.1f}"


def threshold_tables(rows: list[dict], vd: list[float]) -> list[str]:
    lines = []
    groups = {}
    for row in rows:
        groups.setdefault((row["device"], row["corner"], row["temp_c"]), []).append(row)
    for (device, corner, temp), group in groups.items():
        section = group[0]["section"]
        lines += [f"### {device}, {corner} ({section}), {temp} C", ""]
        lines += [f"Threshold by each method at Vd = {group[0]['vd_v']} V, in mV. "
                  "Held-out lengths are marked with an asterisk.", ""]
        header = ["L (um)"] + [METHOD_LABELS[m] for m in threshold.METHODS]
        header += ["spread (mV)", "S (mV/dec)", "n", "PSP vth at CC (mV)"]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for row in group:
            length = row["length_um"] + ("*" if row["held_out"] == "yes" else "")
            cells = [length] + [_mv(row[f"{m}_v"]) for m in threshold.METHODS]
            cells += [_cell(row["spread_mv"]), _cell(row["swing_mv_per_dec"]), _cell(row["n"]), _mv(row["psp_vth_v"])]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

        lines += ["Constant-current threshold against drain bias, with PSP's `vth` at the same bias "
                  "(a different definition, shown to catch a factor or sign error), in mV, and DIBL in mV/V.", ""]
        header = ["L (um)", f"CC at {vd[0]:g} V", f"PSP at {vd[0]:g} V"]
        for bias in vd[1:]:
            header += [f"CC at {bias:g} V", f"PSP at {bias:g} V", f"DIBL at {bias:g} V"]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for row in group:
            length = row["length_um"] + ("*" if row["held_out"] == "yes" else "")
            cells = [length, _mv(row["constant_current_v"]), _mv(row["psp_vth_v"])]
            for bias in vd[1:]:
                tag = bias_tag(bias)
                cells += [_mv(row[f"constant_current_vd{tag}_v"]), _mv(row[f"psp_vth_vd{tag}_v"]),
                          _cell(row[f"dibl_vd{tag}_mv_per_v"])]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

        failed = [(row["length_um"], row["failed"]) for row in group if row["failed"]]
        if failed:
            lines += ["Failed extractions (shown as failed in the tables, never given a value):", ""]
            lines += [f"- L {length} um: {reason}" for length, reason in failed]
            lines.append("")
    return lines


def level3_table(result: Level3Result) -> list[str]:
    lines = [
        "The table gives the threshold in volts by each method against the series resistance, which is the same "
        "at source and drain. The last column is the paper's value for its own method. It is printed for "
        "comparison, and nothing is gated on it. The paper takes no Vd/2 off, so its value compares with ours "
        "plus 25 mV at the bench's 50 mV drain bias.",
        "",
        "| method | " + " | ".join(ohms(resistance) for resistance in RESISTANCES) + " | paper |",
        "|---|" + "---|" * (len(RESISTANCES) + 1),
    ]
    for method in threshold.METHODS:
        cells = []
        for resistance in RESISTANCES:
            value = result.thresholds[resistance][method]
            cells.append("failed" if isinstance(value, Exception) else f"{value:.4f}")
        paper = f"{PAPER_INTEGRAL_V:.2f}" if method == "integral_function" else ""
        lines.append(f"| {METHOD_LABELS[method]} | " + " | ".join(cells) + f" | {paper} |")
    lines.append("")

    failed = [(resistance, method, value) for resistance in RESISTANCES for method, value
              in result.thresholds[resistance].items() if isinstance(value, Exception)]
    if failed:
        lines += ["Failed extractions (shown as failed in the table, never given a value):", ""]
        lines += [f"- {METHOD_LABELS[method]} at {ohms(resistance)}: {reason}"
                  for resistance, method, reason in failed]
        lines.append("")

    for figure in FIGURES:
        value = result.figure(figure)
        if isinstance(value, Exception):
            lines.append(f"`{figure}` failed: {value}")
        else:
            lines.append(f"`{figure}` = {value:.2f}")
        lines.append("")
    return lines


def write(plan: Plan, selection: Selection, rows: list[dict], bench: Level3Result, folder: Path) -> Path:
    lines = ["# caswing report", "", f"Run: {run_line(plan)}.", ""]
    lines += ["## Devices and sweeps", ""]
    lines += ["| device | corner | section | temperature (C) | supply (V) |", "|---|---|---|---|---|"]
    for corner, device in selection.slices():
        lines.append(f"| {device.name} | {corner.name} | {corner.section} | {corner.temp:g} | {corner.vdd:g} |")
    transfer = plan.transfer
    lines += ["", f"Transfer sweeps run the gate from 0 to {transfer.vg_stop:g} V in {transfer.vg_step * 1e3:g} mV "
              f"steps at drain biases of {', '.join(f'{v:g}' for v in transfer.vd)} V, W = {transfer.width:g} um, "
              "source and bulk at 0 V. PMOS values are magnitudes.", ""]
    lines += ["## Threshold methods", ""]
    lines += ["The constant-current threshold is the gate voltage at 100 nA x W/L. The second derivative is the "
              f"peak of d2Id/dVg2 within {threshold.WINDOW * 1e3:g} mV of the constant-current threshold, and a "
              "second peak within 10% of it is a failed extraction. Linear extrapolation takes the tangent at "
              "peak gm, the ratio method extrapolates Id/sqrt(gm), and the integral function fits D(Vgg) of the "
              "overview paper's section 3.2.", "",
              "These three extrapolate the linear-region model Id = K (Vg - VT - Vd/2) Vd, and each takes Vd/2 "
              "off its intercept, so all three give the threshold of linear extrapolation less Vd/2. The ratio "
              "and integral-function methods fit a strong-inversion window that runs from "
              f"{threshold.OVERDRIVE * 1e3:g} mV above the method's own threshold to the end of the sweep, solved "
              "as a fixed point. Series resistance moves the gm peak but not that threshold, so the window "
              "stays put. The overdrive is our convention, and on the kit's strong mobility reduction both "
              "thresholds rise with it.", "",
              "Swing S is the least dVg/dlog10(Id) below threshold over currents above 10 pA, and "
              "n = S / (ln 10 kT/q). DIBL at each drain bias is the constant-current threshold shift from the "
              "first bias over the bias step, and reads failed where either threshold failed.", ""]
    lines += threshold_tables(rows, list(transfer.vd))

    lines += ["## The level-3 check", ""]
    lines += level3_table(bench)

    index = folder / "index.md"
    files.write_text(index, "\n".join(lines))
    return index
