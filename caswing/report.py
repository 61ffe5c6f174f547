import datetime
import hashlib
import subprocess
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from caswing import devices as devices_module, files, findings, fit, judge, model, plots, threshold
from caswing.extract import FAILED, bias_tag
from caswing.level3 import FIGURES, PAPER_INTEGRAL_V, RESISTANCES, Level3Result, ohms
from caswing.plan import Corner, Plan
from caswing.sections import FIGURE, ORDER, REFERENCE_LENGTH, REFERENCE_WIDTH, SectionsResult
from caswing.selection import Selection
from caswing.series import OWN_TOLERANCE, SHIFT_TOLERANCE, SeriesResult
from caswing.sweep import GATE_KINDS, grid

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


AXES = {"transfer": ("L (um)",), "width": ("W (um)",), "body": ("W (um)", "Vsb (V)")}
AGAINST = {"transfer": "length", "width": "width", "body": "body bias"}


def _place(row: dict, kind: str) -> list[str]:
    mark = "*" if row["held_out"] == "yes" else ""
    if kind == "transfer":
        return [row["length_um"] + mark]
    if kind == "width":
        return [row["width_um"] + mark]
    return [row["width_um"], row["vsb_v"] + mark]


def _bias(vd: float, plan: Plan) -> str:
    return f"{vd:g} V" + ("*" if plan.drain_held_out(vd) else "")


def heading(device: str, corner: Corner) -> str:
    text = f"{device}, {corner.name} ({corner.section}), {corner.temp:g} C"
    return text + (", extrapolated" if findings.extrapolated(corner.temp) else "")


def threshold_tables(plan: Plan, kind: str, device: str, corner: Corner, rows: list[dict]) -> list[str]:
    vd = list(grid(plan, kind).vd)
    where = {"transfer": f"W {plan.transfer.width:g} um", "width": f"L {plan.width.length:g} um",
             "body": f"L {plan.body.length:g} um"}[kind]
    lines = [f"#### {heading(device, corner)}, against {AGAINST[kind]} ({where})", ""]
    lines += [f"Threshold by each method at Vd = {vd[0]:g} V, in mV. Held-out points are marked with an "
              "asterisk.", ""]
    header = [*AXES[kind]] + [METHOD_LABELS[m] for m in threshold.METHODS]
    header += ["spread (mV)", "S (mV/dec)", "n", "PSP vth at CC (mV)"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = _place(row, kind) + [_mv(row[f"{m}_v"]) for m in threshold.METHODS]
        cells += [_cell(row["spread_mv"]), _cell(row["swing_mv_per_dec"]), _cell(row["n"]), _mv(row["psp_vth_v"])]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["Constant-current threshold against drain bias, with PSP's `vth` at the same bias "
              "(a different definition, shown to catch a factor or sign error), in mV, DIBL in mV/V and n. "
              "Drain biases held out of the fit are marked with an asterisk.", ""]
    header = [*AXES[kind], f"CC at {_bias(vd[0], plan)}", f"PSP at {_bias(vd[0], plan)}"]
    for bias in vd[1:]:
        header += [f"CC at {_bias(bias, plan)}", f"PSP at {_bias(bias, plan)}", f"DIBL at {_bias(bias, plan)}",
                   f"n at {_bias(bias, plan)}"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        cells = _place(row, kind) + [_mv(row["constant_current_v"]), _mv(row["psp_vth_v"])]
        for bias in vd[1:]:
            tag = bias_tag(bias)
            cells += [_mv(row[f"constant_current_vd{tag}_v"]), _mv(row[f"psp_vth_vd{tag}_v"]),
                      _cell(row[f"dibl_vd{tag}_mv_per_v"]), _cell(row[f"n_vd{tag}"])]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    failed = [(" ".join(_place(row, kind)), row["failed"]) for row in rows if row["failed"]]
    if failed:
        lines += ["Failed extractions (shown as failed in the tables, never given a value):", ""]
        lines += [f"- {place}: {reason}" for place, reason in failed]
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


def sweep_table(plan: Plan) -> list[str]:
    transfer, width, body, output = plan.transfer, plan.width, plan.body, plan.output

    def listed(values, unit):
        return ", ".join(f"{value:g}" for value in values) + f" {unit}"

    gate = f"0 to {transfer.vg_stop:g} V in {transfer.vg_step * 1e3:g} mV steps"
    lines = ["| sweep | gate | drain | lengths | widths | body bias | held out |", "|---|---|---|---|---|---|---|"]
    lines.append(f"| transfer | {gate} | {listed(transfer.vd, 'V')} | {listed(transfer.lengths_fit, 'um')} | "
                 f"{transfer.width:g} um | 0 V | lengths {listed(transfer.lengths_held_out, 'um')} |")
    lines.append(f"| width | {gate} | {listed(transfer.vd, 'V')} | {width.length:g} um | "
                 f"{listed(width.widths_fit, 'um')} | 0 V | widths {listed(width.widths_held_out, 'um')} |")
    lines.append(f"| body | {gate} | {listed(body.vd, 'V')} | {body.length:g} um | {listed(body.widths, 'um')} | "
                 f"{listed(body.vsb_fit, 'V')} | body bias {listed(body.vsb_held_out, 'V')}, and the held-out "
                 "widths at every body bias |")
    cells = plan.cells
    fingers = sorted({f"{instance.finger_width:g}" for instance in cells.instances}, key=float)
    lines.append(f"| cells | {gate} | {listed(cells.vd, 'V')} | {cells.length:g} um | "
                 f"{len(cells.instances)} transistor lines of the cells, fingers of {', '.join(fingers)} um | "
                 f"{listed(cells.vsb, 'V')} | the whole sweep |")
    knots = plan.knots
    lines.append(f"| knots | {gate} | {listed(knots.vd_at_knots, 'V')} | lengths as transfer | {transfer.width:g} um | "
                 "0 V | the whole sweep |")
    lines.append(f"| insets | {gate} | {listed(knots.vd, 'V')} | {listed(knots.lengths_held_out, 'um')}, each "
                 f"inset by a factor of {1 + knots.inset:g} from a knot | {transfer.width:g} um | 0 V | "
                 "the whole sweep |")
    lines.append(f"| output | {output.vg_start:g} to {output.vg_stop:g} V in {output.vg_step:g} V steps | "
                 f"0 to {output.vd_stop:g} V in {output.vd_step * 1e3:g} mV steps | as transfer | "
                 f"{transfer.width:g} um | 0 V | lengths as transfer |")
    series, capacitance = plan.series, plan.capacitance
    lines.append(f"| constant current | {series.vg_start:g} to {series.vg_stop:g} V in {series.vg_step:g} V steps | "
                 f"a forced current, at most {series.vd_linear * 1e3:g} mV | {listed(series.lengths, 'um')} | "
                 f"{series.width:g} um | 0 V | none |")
    lines.append(f"| capacitance | 0 to {transfer.vg_stop:g} V in {capacitance.vg_step * 1e3:g} mV steps | "
                 f"{listed(capacitance.vd, 'V')} | {listed(capacitance.lengths_fit, 'um')} at W "
                 f"{capacitance.width:g} um, and the widths at L {capacitance.length:g} um | "
                 f"{listed(capacitance.widths, 'um')} | 0 V | lengths {listed(capacitance.lengths_held_out, 'um')}, "
                 f"widths {listed(capacitance.widths_held_out, 'um')} |")
    bands = " and ".join(f"{low:g} to {high:g} V" for low, high in plan.vd_held_out)
    lines += ["", f"Drain biases from {bands}, ends included, are held out of every fit, and each sweep file marks "
              "them with its held-out lengths, widths and body biases. The sign-off corners run every sweep. "
              f"The transfer and width sweeps run again at {plan.order_temp:g} C at every corner for the "
              "corner-order check. PMOS values are magnitudes, and the body bias is the source-bulk bias.", ""]
    return lines


def _count(number: int, word: str) -> str:
    return f"{number} {word}" + ("" if number == 1 else "s")


def findings_section(found: list[findings.Finding], notes: list[str], plan: Plan) -> list[str]:
    totals = findings.counts(found)
    groups = findings.group(found)
    lines = ["The findings are in `findings.csv`, one a row with device, corner, temperature, length, width, bias, "
             "the rule, the values that broke it and the finding's value in the measure of its kind. Corner-order "
             "findings on currents give one row to each run of gate voltages that is out of order, with the worst "
             "point. The summary below groups them by device, corner with its temperature, and rule. Each group "
             "gives the lengths, widths and biases that its findings span, their count, and the largest value "
             "with its place.", ""]
    lines += ["| finding | rule | count | groups |", "|---|---|---|---|"]
    for kind in findings.KINDS:
        rule = findings.RULES[kind].format(plan.method_spread_mv) if kind == "method_spread" else findings.RULES[kind]
        chosen = sum(group.kind == kind for group in groups)
        lines.append(f"| {kind.replace('_', ' ')} | {rule} | {totals[kind]} | {chosen} |")
    lines.append("")
    lines += notes + ([""] if notes else [])
    for kind in findings.KINDS:
        chosen = [group for group in groups if group.kind == kind]
        if not chosen:
            continue
        title = kind.replace('_', ' ').capitalize()
        measure = findings.MEASURES[kind]

        # A kind without a measure is one finding a group
        if measure is None:
            lines += [f"#### {title}, {_count(totals[kind], 'finding')}", ""]
            lines += ["| device | corner | temperature (C) | L (um) | W (um) | bias | measured |",
                      "|---|---|---|---|---|---|---|"]
            for group in chosen:
                lines.append(f"| {group.device} | {group.corner} | {group.temp_c:g} | {group.lengths} | "
                             f"{group.widths} | {group.bias} | {group.worst.measured} |")
            lines.append("")
            continue

        # Model misses group by region, whose rule and unit differ, so their table gives the region.
        regions = kind == "model_misses"
        lines += [f"#### {title}, {_count(totals[kind], 'finding')} in {_count(len(chosen), 'group')}", ""]
        header = ["device", "corner", "temperature (C)"] + (["region"] if regions else [])
        header += ["L (um)", "W (um)", "bias", "count", measure.label, "at"]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for group in chosen:
            region = findings.miss_region(group.rule) if regions else ""
            largest = f"{group.largest:.{measure.digits}f}" + (judge.UNITS[region] if regions else "")
            lines.append(f"| {group.device} | {group.corner} | {group.temp_c:g} | {region + ' | ' if regions else ''}"
                         f"{group.lengths} | {group.widths} | {group.bias} | {group.count} | {largest} | "
                         f"{group.worst.place} |")
        lines.append("")
    return lines


def _fixed(value: float, digits: int, scale: float = 1.0) -> str:
    return "none" if value != value else f"{value * scale:.{digits}f}"


def series_section(plan: Plan, results: list[SeriesResult]) -> list[str]:
    series = plan.series
    lengths = ", ".join(f"{length:g}" for length in series.lengths)
    own_lengths = f"{series.lengths[0]:g} and {series.lengths[-1]:g}"
    lines = [f"Each device of L {lengths} um and W {series.width:g} um carries a forced drain current, the same for "
             f"every length at one gate voltage. The current at each gate voltage is what the longest device draws "
             f"at Vd = {series.vd_linear * 1e3:g} mV, so every drain stays at or below that bias in the linear "
             "region. At each gate voltage a least-squares line of drain voltage against mask length is drawn, and "
             "the lines, each divided by its current, meet at L = dL with Rs + Rd as their common value (the "
             "constant-current paper, sections 2 and 4). The common point is the least-squares solution over the "
             f"lines in use. A line whose correlation coefficient is under {series.min_correlation:g} is not used. "
             f"The lines in use are the longest run of neighbouring gate voltages, {series.min_lines} or more, whose "
             f"lines all pass within {series.intersection_spread_um * 1e3:g} nm of their common point, and the "
             "closer run where two are equally long. Without such a run there is no common point. A second run with "
             f"{series.added_ohms:g} ohm added in series at source and at drain is regressed on the same gate "
             f"voltages, and it must move the common value by {2 * series.added_ohms:g} ohm within "
             f"{SHIFT_TOLERANCE:.0%}.", ""]
    header = ["device", "corner", "temperature (C)", "dL (um)", "common value (ohm)", "gate voltages used (V)",
              "spread (nm)", f"with {series.added_ohms:g} ohm added (ohm)", "shift (ohm)", "forced Id (uA)",
              "Vd reached (mV)", "PSP vth shift (mV)"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for result in results:
        used = ", ".join(f"{line.vg:g}" for line in result.plain.used) if result.plain.common else "none"
        low, high = result.current_range
        cells = [result.device, result.corner, _series_temp(result), _fixed(result.plain.delta_l_um, 4),
                 _fixed(result.plain.resistance_ohm, 1), used, _fixed(result.plain.spread_um, 1, 1e3),
                 _fixed(result.added.resistance_ohm, 1), _fixed(result.shift_ohm, 1),
                 f"{low * 1e6:.3f} to {high * 1e6:.3f}",
                 f"{result.vd_reached[0] * 1e3:.2f} to {result.vd_reached[1] * 1e3:.2f}",
                 f"{result.vth_shift * 1e3:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", f"The PSP vth shift is PSP's `vth` at {series.lengths[0]:g} um less that at {series.lengths[-1]:g} "
              f"um, at Vg {series.vg_stop:g} V. The method takes the threshold as the same at every length, so a "
              "shift of tens of millivolts bends the lines apart and can put the common point at a negative "
              "resistance. The lines of each run are in `series.csv`.", ""]

    # Against PSP's own
    lines += [f"PSP's own Rs + Rd comes from a second simulation. The devices of L {own_lengths} um and W "
              f"{series.width:g} um are held at Vd = {series.vd_linear * 1e3:g} mV over the same gate voltages, once "
              "as the section has them and once with the section's `rsw1` multiplier set to 0 on a `.param` line "
              "after the `.lib` line. The drop in Vd/Id from the first to the second is PSP's own Rs + Rd. Its "
              "figure is the mean over the gate voltages that the regression used, at both lengths, or over every "
              "gate voltage where the regression has no common point, and the table gives the lowest and highest "
              "of the values it is taken over. The error is the common value less PSP's own, over PSP's own. A regression more "
              f"than {OWN_TOLERANCE:.0%} from PSP's own misses it, and then gives no series resistance.", ""]
    header = ["device", "corner", "temperature (C)", "common value (ohm)", "dL (um)", "multiplier",
              "PSP's own Rs + Rd (ohm)", "lowest to highest (ohm)", "error", "series resistance"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for result in results:
        own = result.own
        if not result.plain.common:
            verdict = "none, no common point"
        elif result.meets_own:
            verdict = f"Rs + Rd {result.plain.resistance_ohm:.1f} ohm, dL {result.plain.delta_l_um:.4f} um"
        else:
            verdict = f"none, misses PSP's own by more than {OWN_TOLERANCE:.0%}"
        error = "none" if not result.plain.common else f"{result.own_error:+.1%}"
        cells = [result.device, result.corner, _series_temp(result), _fixed(result.plain.resistance_ohm, 1),
                 _fixed(result.plain.delta_l_um, 4), f"`{own.multiplier}` = {own.multiplier_value:g}",
                 f"{own.mean_ohm:.1f}", f"{own.low_ohm:.1f} to {own.high_ohm:.1f}", error, verdict]
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    for result in results:
        own = result.own
        lines += [f"#### Lines of {result.device}, {result.corner}, {result.temp:g} C", ""]
        lines += ["| Vg (V) | forced Id (uA) | slope (mV/um) | intercept (mV) | correlation | miss (nm) | line | "
                  f"PSP's own Rs + Rd at {own_lengths} um (ohm) |",
                  "|---|---|---|---|---|---|---|---|"]
        for line in result.plain.lines:
            index = int(np.argmin(np.abs(np.array(own.vg) - line.vg)))
            psp = " and ".join(f"{row[index]:.1f}" for row in own.resistance_ohm)
            lines.append(f"| {line.vg:g} | {line.current * 1e6:.4f} | {line.slope * 1e3:.4f} | "
                         f"{line.intercept * 1e3:.4f} | {line.correlation:.6f} | {_fixed(line.miss_um, 1, 1e3)} | "
                         f"{line.status} | {psp} |")
        lines.append("")
    return lines


def _series_temp(result: SeriesResult) -> str:
    return f"{result.temp:g}" + (" (extrapolated)" if findings.extrapolated(result.temp) else "")


CAPACITANCE_GATE = 1.2


def capacitance_table(records: list) -> list[str]:
    lines = [f"PSP's operating-point capacitances of the reference device (L {REFERENCE_LENGTH:g} um, "
             f"W {REFERENCE_WIDTH:g} um) at |Vg| = {CAPACITANCE_GATE:g} V, in fF. `cgg` leaves the overlaps out, "
             "and `cgsol` and `cgdol` are the gate-source and gate-drain overlaps. PSP gives no value for the "
             "gate-bulk overlap, which an AC run of the PMOS shows as 0.2% of its gate capacitance. Drain biases "
             "held out of the fit are marked with an asterisk. The charge fit will use these sweeps.", ""]
    header = ["device", "corner", "temperature (C)", "Vd (V)", "cgg", "cgs", "cgd", "cgsol", "cgdol"]
    lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for record in records:
        index = record.index(REFERENCE_LENGTH, REFERENCE_WIDTH)
        gate = int(np.argmin(np.abs(record.vg - CAPACITANCE_GATE)))
        if abs(record.vg[gate] - CAPACITANCE_GATE) > 1e-9:
            continue
        for drain, vd in enumerate(record.vd):
            values = [getattr(record, name)[index, drain, gate] * 1e15
                      for name in ("cgg", "cgs", "cgd", "cgsol", "cgdol")]
            mark = "*" if record.vd_held_out[drain] else ""
            lines.append(f"| {record.device} | {record.corner} | {record.temp:g} | {vd:g}{mark} | " +
                         " | ".join(f"{value:.4f}" for value in values) + " |")
    lines.append("")
    return lines


def sections_table(result: SectionsResult) -> list[str]:
    lines = [f"The `sections` bench compares the fast, typical and slow sections at {result.temp:g} C on the "
             f"reference device (L {REFERENCE_LENGTH:g} um, W {REFERENCE_WIDTH:g} um). Thresholds must rise from "
             "ff to ss and the on-current must fall. Equal values are in order.", ""]
    lines += ["| device | quantity | " + " | ".join(ORDER) + " | in order |", "|---|---|" + "---|" * (len(ORDER) + 1)]
    for point in result.points:
        if point.quantity == "threshold":
            values = [f"{point.values[name] * 1e3:.1f} mV" for name in ORDER]
        else:
            values = [f"{point.values[name] * 1e6:.2f} uA" for name in ORDER]
        lines.append(f"| {point.device} | {point.label} | " + " | ".join(values) +
                     f" | {'yes' if point.in_order else 'no'} |")
    lines += ["", f"`{FIGURE}` = {result.order_faults}", ""]
    return lines


# Fit of the single-equation model

SOURCES = {"paper": "subthreshold-swing paper", "own": "our own"}

# The knotted terms, with their column and their name in a sentence. Their sources are the model's.
KNOTS = {"vth0": ("Vth0 (V)", "Vth0"), "kp": ("current factor (A/V^2)", "the current factor"),
         "ndrain": ("drain slope of ln n", "the drain slope of ln n"),
         "dibl": ("ln of the drain term's factor", "the logarithm of the drain term's factor")}
OWNERS = {"paper": "the paper's", "own": "our own"}

NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")


@dataclass(frozen=True)
class FitEntry:
    """One device at one corner as its fit record gives it, with the judgement of its held-out points."""
    device: str
    corner: Corner
    points: int
    evaluations: int
    message: str
    parameters: dict[str, tuple[float, float | None]]
    lengths: tuple[float, ...]
    knots: dict[str, tuple[tuple[float, float | None], ...]]
    judgement: judge.Judgement
    fall: model.Fall
    passes: tuple = ()
    bounds: tuple = ()


def _fall_sentence(fall: model.Fall, corner: Corner) -> str:
    reach = (f"over the biases that a cell reaches at {corner.vdd:g} V (Vsb up to "
             f"{devices_module.CELL_VSB_MAX:g} V, Vgs and Vds up to the supply less Vsb, currents from "
             f"{judge.FLOOR * 1e12:g} pA)")
    if fall.fall == 0:
        return f"At the cells' length the channel current rises with Vds {reach}."
    return (f"At the cells' length the channel current falls as Vds rises {reach}, by up to {100 * fall.fall:.3g}% "
            f"at W {fall.width:g} um, Vsb {fall.vsb:g} V, Vgs {fall.vgs:g} V and Vds {fall.vds:g} V.")


def read_fit(path: Path, corner: Corner, devices: Sequence[str]) -> list[FitEntry]:
    """The entries of the named devices in the fit record of one corner; a missing or garbled key raises."""
    data = fit.read_record(path)
    if data.get("corner") != corner.name:
        raise fit.FitError(f"{path}: key corner: {data.get('corner')!r} is not the corner {corner.name}")
    entries = []
    for device in devices:
        entry = fit.read_entry(path, data, device, corner.name)
        card = entry.card
        parameters = {name: (card.values[name], entry.stderr[name]) for name in model.SCALARS}
        knots = {name: tuple((value, entry.stderr[f"{name}_{k}"]) for k, value in enumerate(getattr(card, name)))
                 for name in model.KNOTTED}
        entries.append(FitEntry(device, corner, entry.points, entry.evaluations, entry.message, parameters,
                                card.lengths, knots, entry.judgement, entry.fall, entry.passes, entry.bounds))
    return entries


def _sentence(text: str) -> str:
    return text[:1].upper() + text[1:]


def _number_word(count: int) -> str:
    return NUMBER_WORDS[count] if count < len(NUMBER_WORDS) else str(count)


def _listed(items: Sequence[str]) -> str:
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def own_terms() -> list[tuple[str, list[str]]]:
    """The terms beyond the paper, each with its parameters, from the labels of model.OWN."""
    terms: dict[str, list[str]] = {}
    for name, about in model.OWN.items():
        term = about.split(":", 1)[0] if ":" in about else about
        terms.setdefault(term, []).append(name)
    return list(terms.items())


def _error(value: float | None, region: str) -> str:
    if value is None:
        return "none"
    return f"{value:.{judge.DIGITS[region]}f}{judge.UNITS[region]}"


def _bound(region: str) -> str:
    return f"{judge.BOUNDS[region]:g}{judge.UNITS[region]}"


def _where(point: judge.Point | None) -> str:
    return "no judged point" if point is None else f"{point.text()} ({point.kind} sweep)"


def _stderr(value: float | None) -> str:
    return "not given" if value is None else f"{value:.3g}"


def held_out_classes(plan: Plan) -> dict[str, str]:
    def listed(values, unit):
        return ", ".join(f"{value:g}" for value in values) + f" {unit}"

    bands = " and ".join(f"{low:g} to {high:g} V" for low, high in plan.vd_held_out)
    cells = plan.cells
    return {"length": f"held-out lengths ({listed(plan.transfer.lengths_held_out, 'um')})",
            "width": f"held-out width ({listed(plan.width.widths_held_out, 'um')})",
            "body": f"held-out body bias ({listed(plan.body.vsb_held_out, 'V')})",
            "drain": f"held-out drain biases ({bands})",
            "cells": f"the cells' transistors ({len(cells.instances)} lines at L {cells.length:g} um)",
            "knots": f"the transfer lengths and those inset from the knots ({len(plan.knots.lengths)} lengths at W "
                     f"{plan.transfer.width:g} um)"}


def fit_section(plan: Plan, entries: Sequence[FitEntry]) -> list[str]:
    unknown = [name for name in model.KNOTTED if name not in KNOTS]
    if unknown:
        raise model.ModelError(f"the report has no column for the knotted term {unknown[0]}")
    lines = ["Each device is fitted at each corner with lmfit on its transfer, width, body and output sweeps, in the "
             "two stages of the subthreshold-swing paper, a last pass over the fit curves beyond the first fit length "
             "and a pass of the cells' length terms over the fit curves at that length. The fit never sees the "
             "held-out lengths, width, body bias, drain-bias bands, cells' sweep or knots' sweeps, and the model is "
             "judged on those points alone. Each point is judged on drain current at the drain terminal. At or above "
             "the constant-current threshold of its curve the error is |Id,fit / Id,PSP - 1|, with a bound of "
             f"{_bound('above')}, and below it the error is |log10(Id,fit / Id,PSP)|, with a bound of "
             f"{judge.BOUND_BELOW_DEC:g} decades. "
             f"Points under the {threshold.FLOOR * 1e12:g} pA floor are counted and not judged. The fit record "
             "leaves out the CPU time of each fit, so that a refit of the same sweeps writes the same record, and "
             "`caswing fit` prints it instead.", ""]

    # Our own terms, from the model
    terms = own_terms()
    named = [f"the {term} ({', '.join(f'`{name}`' for name in names)})" for term, names in terms]
    knotted = [KNOTS[name][1] for name in model.KNOTTED if model.KNOTS[name][0] == "own"]
    if len(terms) == 1:
        own = f"One term is not in the subthreshold-swing paper, and it is our own: {named[0]}. "
    elif terms:
        own = (f"{_sentence(_number_word(len(terms)))} terms are not in the subthreshold-swing paper, and each is our "
               f"own: {_listed(named)}. ")
    else:
        own = "Every scalar parameter is the subthreshold-swing paper's. "
    if knotted:
        verb = "is" if len(knotted) == 1 else "are"
        own += f"{_sentence(_listed(knotted))} at each fit length {verb} our own{' as well' if terms else ''}. "
    own += ("The knotted drain terms act on the scalars' set alone, and the fit holds their first knot at the value "
            "of the second. ")
    own += ("At the cells' length the model takes our own cells' length terms, a second-order polynomial in 1/W, "
            "the body depletion and Vds on the threshold and on the logarithms of n, the current factor, the Coulomb "
            "strength, the critical field and the smoothing exponent, the last four first order in Vds, and values of "
            f"its own for {_number_word(len(model.TWINS))} scalars, "
            + _listed([f"`{name}`" for name in model.TWINS]) + ". They are fitted on the points at the first fit "
            "length alone. Between the first two fit lengths the model blends the logarithms of the currents of that "
            "set and of the scalars alone. ")
    lines += [own + "Each parameter table gives the source of every parameter.", ""]

    # Summary over devices and corners
    lines += ["| device | corner | points fitted | worst error above threshold | worst error below threshold "
              "| ranges that miss |", "|---|---|---|---|---|---|"]
    for entry in entries:
        cells = [entry.device, entry.corner.name, str(entry.points)]
        for region in judge.REGIONS:
            point = entry.judgement.worst(region)
            cells.append("no judged point" if point is None else f"{_error(point.error, region)} at {point.text()}")
        cells.append(f"{len(entry.judgement.misses())} of {len(entry.judgement.ranges)}")
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")

    classes = held_out_classes(plan)
    for entry in entries:
        lines += [f"#### {heading(entry.device, entry.corner)}", ""]
        lines += [f"The fit took {entry.points} points on its grid, and every pass ended on its tolerance after "
                  f"{entry.evaluations} model evaluations in all.", "",
                  "| pass | evaluations | iterations | how it ended |", "|---|---|---|---|"]
        lines += [f"| {one.name} | {one.evaluations} | {one.iterations} | {one.ended} |" for one in entry.passes]
        lines.append("")
        if entry.bounds:
            lines += [f"These parameters ended within {100 * fit.BOUND_SHARE:g}% of their bounds' span from a bound, "
                      "taken on the logarithm where both bounds are positive, and each stands on `signoff/pending` "
                      "as a `miss:bound/` row.", "",
                      "| parameter near a bound | value | bounds | distance |", "|---|---|---|---|"]
            lines += [f"| `{one.name}` | {one.value:.6g} | {one.low:g} to {one.high:g} | {one.distance:.3g} |"
                      for one in entry.bounds]
        else:
            lines.append(f"No parameter ended within {100 * fit.BOUND_SHARE:g}% of its bounds' span from a bound.")
        lines.append("")

        lines += ["| parameter | value | standard error | source | meaning |", "|---|---|---|---|---|"]
        for name in tuple(model.PAPER) + tuple(model.OWN):
            value, stderr = entry.parameters[name]
            source, meaning = model.describe(name)
            lines.append(f"| `{name}` | {value:.6g} | {_stderr(stderr)} | {SOURCES[source]} | {meaning} |")
        lines.append("")

        bases = model.CELL_BASES
        lines += ["The cells' length terms (our own), `cells_<quantity>_<basis>`, by quantity and basis.", "",
                  "| quantity | " + " | ".join(bases) + " |", "|---|" + "---|" * len(bases)]
        for target in model.CELL_TARGETS:
            values = [f"{entry.parameters[f'cells_{target}_{basis}'][0]:.4g}" if basis in model.CELL_TERMS[target]
                      else "" for basis in bases]
            lines.append(f"| {target} | " + " | ".join(values) + " |")
        lines += ["", "The cells' length values (our own), which the model takes at the first knot and blends "
                  "into the scalars by the next.", "", "| scalar | value | cells' length value |", "|---|---|---|"]
        for name in model.TWINNED:
            lines.append(f"| `{name}` | {entry.parameters[name][0]:.6g} | "
                         f"{entry.parameters[f'{name}_cells'][0]:.6g} |")
        lines += ["", _fall_sentence(entry.fall, entry.corner), ""]

        sources = [f"{KNOTS[name][1]} is {OWNERS[model.KNOTS[name][0]]}" for name in model.KNOTTED]
        lines += [f"The knots by length, between which the model takes a monotone cubic in log L. "
                  f"{_sentence(_listed(sources))}.", ""]
        header = ["L (um)"]
        for name in model.KNOTTED:
            header += [KNOTS[name][0], "standard error"]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for index, length in enumerate(entry.lengths):
            cells = [f"{length:g}"]
            for name in model.KNOTTED:
                value, stderr = entry.knots[name][index]
                cells += [f"{value:.6g}", _stderr(stderr)]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

        lines += ["Errors on the held-out points by class. A point held out for more than one reason counts in each "
                  "of its classes.", ""]
        lines += ["| class | region | points judged | under the floor | worst error | bound | status | worst point |",
                  "|---|---|---|---|---|---|---|---|"]
        for tally in entry.judgement.tallies:
            lines.append(f"| {classes[tally.held]} | {tally.region} | {tally.judged} | {tally.under_floor} | "
                         f"{_error(tally.worst_error, tally.region)} | {_bound(tally.region)} | {tally.status} | "
                         f"{_where(tally.worst)} |")
        lines.append("")
    return lines


def devices_section(benches: Sequence) -> list[str]:
    lines = ["Each fitted card is written as a `.model` card of the Verilog-A module `veriloga/caswing_mos.va`, which "
             "OpenVAF compiles and ngspice loads. The devices bench runs the transfer, width, body, cells, knots, "
             "insets and output decks of the sweeps twice, on PSP and on the compiled module, with identical netlists, "
             "and judges the held-out points as the fit is judged. Each figure is the worst error over the kept "
             "points: those of every range that `signoff/pending` does not name, and those of the range that the "
             "rebuilt cells use, which is never left out.", ""]
    lines += ["| corner | nmos above (%) | nmos below (dec) | pmos above (%) | pmos below (dec) | ranges kept | "
              "ranges left out | decks run | decks cached |", "|---|---|---|---|---|---|---|---|---|"]
    for result in benches:
        values = [devices_module.shown(name, result.figures[name]) for name in
                  ("nmos_above_pct", "nmos_below_dec", "pmos_above_pct", "pmos_below_dec")]
        lines.append(f"| {result.corner} | " + " | ".join(values) + f" | {len(result.kept_ranges())} | "
                     f"{len(result.left_out_ranges())} | {result.runs['ran']} | {result.runs['cached']} |")
    lines.append("")

    lines += ["The range of the rebuilt cells at each corner is L {length}, the cell widths, |Vds| up to the corner's "
              "supply and |Vsb| up to {vsb:g} V. A miss there fails the bench.".format(
                  length=f"{benches[0].cells.length:g} um" if benches else "of the cells",
                  vsb=devices_module.CELL_VSB_MAX), ""]
    lines += ["| device | corner | region | points judged | under the floor | worst error | bound | status | "
              "worst point |", "|---|---|---|---|---|---|---|---|---|"]
    for result in benches:
        for name, device in result.devices.items():
            for region in judge.REGIONS:
                found = [one for one in device.cells.ranges if one.region == region]
                judged = sum(one.judged for one in found)
                under = sum(one.under_floor for one in found)
                point = device.cells.worst(region)
                error = None if point is None else point.error
                status = judge.NOT_JUDGED if point is None else \
                    (judge.MEETS if error <= judge.BOUNDS[region] else judge.MISSES)
                lines.append(f"| {name} | {result.corner} | {region} | {judged} | {under} | "
                             f"{_error(error, region)} | {_bound(region)} | {status} | {_where(point)} |")
    lines.append("")
    return lines


def validity_section(plan: Plan, judgements: Sequence[judge.Judgement]) -> list[str]:
    ranges = [one for judgement in judgements for one in judgement.ranges]
    lines = ["A device range is a device, corner, length interval between neighbouring fit lengths, and region. "
             "Each interval holds its lower end, and the last one holds both ends. The table gives each range with "
             "the worst error of the compiled model on held-out points against its bound, from the devices "
             "bench.", ""]
    lines += ["| device | corner | L (um) | region | points judged | under the floor | worst error | bound | status | "
              "pending row |", "|---|---|---|---|---|---|---|---|---|---|"]
    for one in ranges:
        row = f"`{one.key()}`" if judge.guard_band(one)[0] else ""
        lines.append(f"| {one.device} | {one.corner} | {one.low:g} to {one.high:g} | {one.region} | {one.judged} | "
                     f"{one.under_floor} | {_error(one.worst_error, one.region)} | {_bound(one.region)} | "
                     f"{one.status} | {row} |")
    lines.append("")

    # A range that meets its bound by less than the agreement tolerance is listed and not claimed, since another
    # host's fit may take it past the bound.
    meets = [one for one in ranges if one.status == judge.MEETS and not judge.guard_band(one)[0]]
    near = [one for one in ranges if one.status == judge.MEETS and judge.guard_band(one)[0]]
    misses = [one for one in ranges if one.status == judge.MISSES]
    unjudged = [one for one in ranges if one.status == judge.NOT_JUDGED]
    tolerance = " and ".join(f"{judge.AGREEMENT[region]:g}{judge.UNITS[region]} {region} threshold"
                             for region in judge.REGIONS)
    if meets:
        claimed = [f"{one.device} at {one.corner}, L {one.low:g} to {one.high:g} um, {one.region} threshold"
                   for one in meets]
        widths = plan.width.widths
        claim = (f"The model is claimed valid, at W {plan.transfer.width:g} um and Vsb 0 away from the cells' length "
                 f"and at per-finger widths of {widths[0]:g} to {widths[-1]:g} um, only in the ranges that meet "
                 f"their bound by more than the agreement tolerance ({tolerance}), {len(meets)} of {len(ranges)}: "
                 f"{'; '.join(claimed)}.")
    else:
        claim = f"The model is claimed valid in none of the {len(ranges)} ranges, because none meets its bound."
    if len(misses) == 1:
        missed = ("The one range that misses is not claimed, and it is named on `signoff/pending` as a `range:` row "
                  "with its worst measured error (the last column gives the row).")
    elif misses:
        missed = (f"The {len(misses)} ranges that miss are not claimed, and each is named on `signoff/pending` as a "
                  "`range:` row with its worst measured error (the last column gives the row).")
    else:
        missed = "No range misses its bound."
    if len(near) == 1:
        missed += (" The one range that meets its bound within the agreement tolerance is not claimed either, and it "
                   "is named there too.")
    elif near:
        missed += (f" The {len(near)} ranges that meet their bound within the agreement tolerance are not claimed "
                   "either, and each is named there too.")
    if len(unjudged) == 1:
        empty = "The one range with no judged point is not claimed either."
    elif unjudged:
        empty = f"The {len(unjudged)} ranges with no judged point are not claimed either."
    else:
        empty = "Every range has judged points."
    lines += [f"{claim} {missed} {empty}", ""]
    return lines


def histograms_section(samples, folder: Path, run: str) -> list[str]:
    pictures = plots.error_histograms(samples, folder, run)
    lines = ["The histograms pool the errors of the compiled model on held-out points of every device and corner, "
             "from the devices bench, one for each region, with the bound drawn in. Each is made by the run named "
             "above.", ""]
    lines += [f"![drain-current error {path.stem.removeprefix('error_')} threshold]({path.name})" for path in pictures]
    lines.append("")
    return lines


def write(plan: Plan, selection: Selection, tables: dict, found: list[findings.Finding], notes: list[str],
          sections_result: SectionsResult, bench: Level3Result, folder: Path,
          series_results: list[SeriesResult], capacitances: list, fits: Sequence[FitEntry], benches: Sequence,
          error_samples: list, workers: int | None = None) -> Path:
    run = run_line(plan)
    lines = ["# caswing report", "", f"Run: {run}.", ""]
    lines += ["## Devices and sweeps", ""]
    lines += ["| device | corner | section | temperature (C) | supply (V) |", "|---|---|---|---|---|"]
    for corner, device in selection.slices():
        temp = f"{corner.temp:g}" + (" (extrapolated)" if findings.extrapolated(corner.temp) else "")
        lines.append(f"| {device.name} | {corner.name} | {corner.section} | {temp} | {corner.vdd:g} |")
    lines.append("")
    lines += sweep_table(plan)

    lines += ["## Findings", ""]
    lines += findings_section(found, notes, plan)
    lines += ["## Section order", ""]
    lines += sections_table(sections_result)

    lines += ["## Series resistance", ""]
    lines += series_section(plan, series_results)
    if series_results:
        picture = plots.plot_series(series_results, folder / "series_lines.png", run)
        lines += [f"The plot draws every line of the plain run as resistance against mask length, made by the run "
                  f"named above.", "", f"![series lines]({picture.name})", ""]

    lines += ["## Capacitance", ""]
    lines += capacitance_table(capacitances)

    lines += ["## Fit of the single-equation model", ""]
    lines += fit_section(plan, fits)
    lines += ["## Emitted model against PSP", ""]
    lines += devices_section(benches)
    lines += ["### Error histograms", ""]
    lines += histograms_section(error_samples, folder, run)
    lines += ["## Validity of the single-equation model", ""]
    lines += validity_section(plan, [device.judgement for result in benches for device in result.devices.values()])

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
              "n = S / (ln 10 kT/q), at each drain bias below that bias's own constant-current threshold. DIBL "
              "at each drain bias is the constant-current threshold shift from the first bias over the bias "
              "step, and reads failed where either threshold failed.", ""]

    # Plots
    rows = [row for table in tables.values() for row in table]
    pictures = plots.plot_all(rows, folder, run, findings.extrapolated, workers) if rows else []
    if pictures:
        lines += ["The plots show each quantity against length, width and body bias, one panel a device, corner "
                  f"and temperature, each made by the run named above ({run}).", ""]
        lines += [f"![{path.stem.replace('_', ' ')}]({path.name})" for path in pictures]
        lines.append("")

    for kind in GATE_KINDS:
        chosen = [(corner, device, table) for (owner, corner, device), table in tables.items() if owner == kind]
        if not chosen:
            continue
        lines += [f"### Against {AGAINST[kind]}", ""]
        for corner, device, table in chosen:
            lines += threshold_tables(plan, kind, device.name, corner, table)

    lines += ["## The level-3 check", ""]
    lines += level3_table(bench)

    index = folder / "index.md"
    files.write_text(index, "\n".join(lines))
    return index
