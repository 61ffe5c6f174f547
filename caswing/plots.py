import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
import numpy as np
from PIL import Image

from caswing import files, judge, threshold
from caswing.extract import FAILED, forked_map

SWEEPS = ("transfer", "width", "body")
QUANTITIES = ("threshold", "swing", "dibl", "n")

AXES = {"transfer": ("length_um", "L (um)"), "width": ("width_um", "W (um)"), "body": ("vsb_v", "Vsb (V)")}
NAMES = {
    "threshold": ("Threshold", "threshold (mV)"),
    "swing": ("Subthreshold swing", "S (mV/dec)"),
    "dibl": ("DIBL", "DIBL (mV/V)"),
    "n": ("Slope factor n", "n"),
}
AGAINST = {"transfer": "length", "width": "width", "body": "source-bulk bias"}

# The size and resolution hold a figure of a dozen panels under about 150 kB, with the palette of plot().
SIZE = (11.0, 8.5)
DPI = 100
COLUMNS = 3

# Margins and gaps in inches, fixed for the panel grid. They hold the tick labels, axis labels and panel titles
# at the fonts used here. The top holds the figure's title, each row of the legend and the panel titles.
LEFT, RIGHT, BOTTOM = 0.65, 0.15, 0.75
ACROSS_GAP, DOWN_GAP = 0.6, 0.7
HEADING, LEGEND_ROW, PANEL_TITLE = 0.38, 0.19, 0.35
LATER_BIAS = re.compile(r"dibl_vd(.+)_mv_per_v")
NUMBER = re.compile(r"-?([0-9]+\.?[0-9]*|\.[0-9]+)(e[+-]?[0-9]+)?")


class PlotError(Exception):
    pass


@dataclass(frozen=True)
class Series:
    label: str
    x: tuple[float, ...]
    y: tuple[float | None, ...]
    held_out: tuple[bool, ...]


def _field(row: dict, name: str) -> str:
    value = row.get(name)
    if value is None:
        raise PlotError(f"row of {row.get('device')} at {row.get('corner')}: no column {name}")
    return value


def _value(text: str, where: str) -> float:
    # Match the text first, since float() also takes nan, inf, blanks and underscores.
    if not NUMBER.fullmatch(text):
        raise PlotError(f"{where}: {text!r} is not a number")
    return float(text)


def _number(row: dict, name: str, failed: bool = True) -> float | None:
    text = _field(row, name)
    if failed and text == FAILED:
        return None
    return _value(text, f"row of {row.get('device')} at {row.get('corner')}: column {name}")


def _held_out(row: dict) -> bool:
    text = _field(row, "held_out")
    if text not in ("yes", "no"):
        raise PlotError(f"row of {row.get('device')} at {row.get('corner')}: column held_out: "
                        f"{text!r} is not yes or no")
    return text == "yes"


def _matching(rows, sweep: str, device: str, corner: str, temp_c: str) -> list[dict]:
    return [row for row in rows
            if (_field(row, "sweep"), _field(row, "device"), _field(row, "corner"), _field(row, "temp_c"))
            == (sweep, device, corner, temp_c)]


def later_biases(row: dict) -> list[tuple[float, str]]:
    # Later drain biases from the DIBL columns, as (volts, tag), in ascending order.
    tags = [match.group(1) for match in map(LATER_BIAS.fullmatch, row) if match]
    return sorted((_value(tag.replace("p", "."), f"column dibl_vd{tag}_mv_per_v"), tag) for tag in tags)


def _columns(quantity: str, row: dict) -> list[tuple[str, str]]:
    # Label and column of each line. A quantity of one column leaves the label empty.
    if quantity == "threshold":
        return [(method.replace("_", " "), f"{method}_v") for method in threshold.METHODS]
    if quantity == "swing":
        return [("", "swing_mv_per_dec")]
    later = later_biases(row)
    if quantity == "dibl":
        if not later:
            raise PlotError(f"row of {row.get('device')} at {row.get('corner')}: no column dibl_vd*_mv_per_v")
        return [(f"Vd {vd:g} V", f"dibl_vd{tag}_mv_per_v") for vd, tag in later]
    first = _number(row, "vd_v", failed=False)
    return [(f"Vd {first:g} V", "n")] + [(f"Vd {vd:g} V", f"n_vd{tag}") for vd, tag in later]


def _one(label: str, rows: list[dict], axis: str, column: str, scale: float) -> Series:
    points = sorted(((_number(row, axis, failed=False), row) for row in rows), key=lambda point: point[0])
    x = tuple(value for value, _ in points)
    for before, after in zip(x, x[1:]):
        if before == after:
            raise PlotError(f"{rows[0]['device']} at {rows[0]['corner']}, {column}: two rows at {axis} = {after:g}")

    y = []
    for _, row in points:
        value = _number(row, column)
        y.append(None if value is None else value * scale)
    return Series(label, x, tuple(y), tuple(_held_out(row) for _, row in points))


def _check(sweep: str, quantity: str):
    if sweep not in SWEEPS:
        raise PlotError(f"unknown sweep {sweep!r}, expected one of {', '.join(SWEEPS)}")
    if quantity not in QUANTITIES:
        raise PlotError(f"unknown quantity {quantity!r}, expected one of {', '.join(QUANTITIES)}")


def series(rows, sweep: str, quantity: str, device: str, corner: str, temp_c: str) -> list[Series]:
    _check(sweep, quantity)
    matching = _matching(rows, sweep, device, corner, temp_c)
    if not matching:
        raise PlotError(f"no {sweep} row of {device} at {corner}, {temp_c} C")

    columns = _columns(quantity, matching[0])
    if quantity == "n":
        biases = {_number(row, "vd_v", failed=False) for row in matching}
        if len(biases) > 1:
            raise PlotError(f"{sweep} rows of {device} at {corner}, {temp_c} C: first drain biases differ "
                            f"({', '.join(f'{vd:g}' for vd in sorted(biases))} V)")
    scale = 1e3 if quantity == "threshold" else 1.0
    axis = AXES[sweep][0]

    if sweep != "body":
        return [_one(label, matching, axis, column, scale) for label, column in columns]

    # Body: one series a width, and only the constant-current threshold
    if quantity == "threshold":
        columns = [("", "constant_current_v")]
    widths = {}
    for row in matching:
        widths.setdefault(_number(row, "width_um", failed=False), []).append(row)
    result = []
    for width in sorted(widths):
        for label, column in columns:
            name = f"W {width:g} um" + (f", {label}" if label else "")
            result.append(_one(name, widths[width], axis, column, scale))
    return result


def panels(rows, sweep: str) -> list[tuple[str, str, str]]:
    # (device, corner, temperature) of each panel, in the order the rows first give them
    found = {}
    for row in rows:
        if _field(row, "sweep") == sweep:
            found.setdefault((_field(row, "device"), _field(row, "corner"), _field(row, "temp_c")), None)
    return list(found)


def figure(rows, sweep: str, quantity: str, run: str, extrapolated: Callable[[float], bool]) -> Figure:
    _check(sweep, quantity)
    keys = panels(rows, sweep)
    if not keys:
        raise PlotError(f"no {sweep} rows to plot")
    content = [series(rows, sweep, quantity, *key) for key in keys]

    # One colour a label across all panels, so that one legend serves the figure
    labels = list(dict.fromkeys(one.label for lines in content for one in lines))
    palette = colormaps["tab10" if len(labels) <= 10 else "tab20"]
    colours = {label: palette(index % palette.N) for index, label in enumerate(labels)}

    drawing = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(drawing)
    across = min(len(keys), COLUMNS)
    down = math.ceil(len(keys) / across)
    name, unit = NAMES[quantity]
    drawing.suptitle(f"{name} against {AGAINST[sweep]}, {sweep} sweep")
    drawing.text(0.01, 0.01, f"Run: {run}. Hollow markers are held out of the fit.", fontsize=7)

    for index, ((device, corner, temp_c), lines) in enumerate(zip(keys, content), 1):
        section = _field(_matching(rows, sweep, device, corner, temp_c)[0], "section")
        title = f"{device}, {corner} ({section}), {temp_c} C"
        if extrapolated(_value(temp_c, f"{device} at {corner}: column temp_c")):
            title += ", extrapolated"

        panel = drawing.add_subplot(down, across, index)
        # A title set at the top edge skips matplotlib's search for top ticks, which measures the whole axis.
        panel.set_title(title, fontsize=9, y=1.0)
        panel.set_xlabel(AXES[sweep][1], fontsize=8)
        panel.set_ylabel(unit, fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, which="both", linewidth=0.3)
        if sweep == "transfer":
            panel.set_xscale("log")
            panel.xaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
            panel.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
            panel.xaxis.set_minor_formatter(NullFormatter())

        # A failed point is drawn as NaN, which breaks the line there.
        for one in lines:
            colour = colours[one.label]
            y = [math.nan if value is None else value for value in one.y]
            panel.plot(one.x, y, color=colour, marker="o", markersize=3, linewidth=1)
            held = [(x, value) for x, value, out in zip(one.x, y, one.held_out) if out]
            if held:
                panel.plot(*zip(*held), linestyle="none", marker="o", markersize=3,
                           markerfacecolor="white", markeredgecolor=colour)

    rows = 0
    if any(labels):
        handles = [Line2D([], [], color=colours[label], marker="o", markersize=3, linewidth=1) for label in labels]
        drawing.legend(handles, labels, loc="upper center", bbox_to_anchor=(0.5, 1 - HEADING / SIZE[1]),
                       ncol=min(len(labels), 5), fontsize=7, frameon=False)
        rows = math.ceil(len(labels) / 5)
    _arrange(drawing, down, across, rows)
    return drawing


def _arrange(drawing: Figure, down: int, across: int, legend_rows: int):
    # Fixed margins instead of tight_layout, which measured every tick label of every panel and took most of
    # the report's time.
    width, height = drawing.get_size_inches()
    top = HEADING + LEGEND_ROW * legend_rows + PANEL_TITLE
    panel_width = (width - LEFT - RIGHT - ACROSS_GAP * (across - 1)) / across
    panel_height = (height - top - BOTTOM - DOWN_GAP * (down - 1)) / down
    drawing.subplots_adjust(left=LEFT / width, right=1 - RIGHT / width, bottom=BOTTOM / height, top=1 - top / height,
                            wspace=ACROSS_GAP / panel_width, hspace=DOWN_GAP / panel_height)


def plot(rows, sweep: str, quantity: str, path: Path, run: str, extrapolated: Callable[[float], bool]) -> Path:
    return _save(figure(rows, sweep, quantity, run, extrapolated), path)


def _save(drawing: Figure, path: Path) -> Path:
    drawing.canvas.draw()

    # Write a 256-colour palette image, because antialiased lines take a full-colour PNG of a dozen
    # panels to about 250 kB. Median cut keeps the grid, text and line colours exact at a quarter of the time of
    # maximum coverage with k-means, which without k-means tints the grid. Pillow's optimize is left out, since
    # it takes longer than the quantisation for under a tenth of the file.
    image = Image.fromarray(np.asarray(drawing.canvas.buffer_rgba())).convert("RGB")
    image = image.quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    with files.replacing(path, "wb") as handle:
        image.save(handle, format="png")
    return Path(path)


def plot_all(rows, folder: Path, run: str, extrapolated: Callable[[float], bool],
             workers: int | None = None) -> list[Path]:
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    if workers < 1:
        raise PlotError(f"workers must be at least 1, got {workers}")

    # The marks are worked out here, so that a worker needs no function of the caller's.
    temperatures = {_field(row, "temp_c"): f"{row.get('device')} at {row.get('corner')}: column temp_c"
                    for row in rows}
    marked = frozenset(value for value in (_value(text, where) for text, where in temperatures.items())
                       if extrapolated(value)).__contains__

    jobs = []
    for sweep in SWEEPS:
        found = [row for row in rows if _field(row, "sweep") == sweep]
        if not found:
            continue
        for quantity in QUANTITIES:
            # A sweep at a single drain bias has no DIBL and no later n, so it gets no DIBL plot.
            if quantity == "dibl" and not later_biases(found[0]):
                continue
            jobs.append((found, sweep, quantity, Path(folder) / f"{quantity}_{sweep}.png", run, marked))

    return forked_map(plot, jobs, workers)


def series_figure(results, run: str) -> Figure:
    if not results:
        raise PlotError("no series results to plot")
    drawing = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(drawing)
    across = min(len(results), COLUMNS)
    down = math.ceil(len(results) / across)
    drawing.suptitle("Drain voltage over forced current against mask length near the common point, "
                     "constant-current sweep")
    drawing.text(0.01, 0.01, f"Solid lines in use, dashed lines left out, the cross at the common point, dots at the "
                             f"shortest device, the dotted line at PSP's own Rs + Rd.\nRun: {run}.", fontsize=7)
    palette = colormaps["tab10" if max(len(result.plain.lines) for result in results) <= 10 else "tab20"]

    for index, result in enumerate(results, 1):
        panel = drawing.add_subplot(down, across, index)
        panel.set_title(f"{result.device}, {result.corner}, {result.temp:g} C", fontsize=9, y=1.0)
        panel.set_xlabel("mask length (um)", fontsize=8)
        panel.set_ylabel("Vd / Id (kohm)", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3)

        # Each line from beyond the common point or zero length to just past the shortest device
        regression = result.plain
        start = min(0.0, regression.delta_l_um) - 0.2 if regression.common else -0.2
        lengths = np.array([start, result.lengths[0] + 0.2])
        for number, line in enumerate(regression.lines):
            resistance = (line.intercept + line.slope * lengths) / line.current
            panel.plot(lengths, resistance / 1e3, color=palette(number % palette.N), linewidth=1,
                       linestyle="-" if line.status == "used" else "--", label=f"{line.vg:g} V")
            shown = np.array(result.lengths[:1])
            panel.plot(shown, (line.intercept + line.slope * shown) / line.current / 1e3, linestyle="none",
                       marker="o", markersize=2, color=palette(number % palette.N))
        if regression.common:
            panel.plot([regression.delta_l_um], [regression.resistance_ohm / 1e3], marker="x", markersize=8,
                       color="black", linestyle="none")
        panel.axhline(result.own.mean_ohm / 1e3, color="black", linewidth=1, linestyle=":")
        if index == 1:
            panel.legend(fontsize=6, ncol=2, title="Vg", title_fontsize=6)
    _arrange(drawing, down, across, 0)
    return drawing


def plot_series(results, path: Path, run: str) -> Path:
    return _save(series_figure(results, run), path)


# Error histograms

ERROR_SIZE = (8.0, 5.0)
ERROR_LEFT, ERROR_RIGHT, ERROR_BOTTOM, ERROR_TOP = 0.75, 0.25, 0.85, 0.5
ERROR_BINS = 40

# Each axis runs to four times its bound, so that the bound stands at a quarter of it.
ERROR_REACH = 4
ERROR_REGIONS = {
    "above": ("error_above.png", judge.BOUND_ABOVE_PCT, "%", "|Id,model / Id,PSP - 1| (%)"),
    "below": ("error_below.png", judge.BOUND_BELOW_DEC, " dec", "|log10(Id,model / Id,PSP)| (decades)"),
}


def _error_samples(samples) -> list[tuple[str, str, np.ndarray, np.ndarray]]:
    # Each sample is (device, corner, above, error) as judge.errors gives them, with NaN under the floor.
    checked = []
    for number, sample in enumerate(samples):
        if not isinstance(sample, (tuple, list)) or len(sample) != 4:
            raise PlotError(f"error sample {number}: not a group of device, corner, region and error")
        device, corner, above, error = sample
        if not isinstance(device, str) or not isinstance(corner, str):
            raise PlotError(f"error sample {number}: device and corner are not names")
        above, error = np.asarray(above), np.asarray(error)
        where = f"error sample of {device} at {corner}"
        if above.dtype != bool or error.dtype.kind != "f":
            raise PlotError(f"{where}: region is {above.dtype} and error {error.dtype}, not bool and float")
        if above.ndim != 1 or above.shape != error.shape:
            raise PlotError(f"{where}: region and error of unequal length ({above.shape}, {error.shape})")
        bad = ~(np.isnan(error) | (np.isfinite(error) & (error >= 0)))
        if bad.any():
            raise PlotError(f"{where}: error {error[bad][0]:g} at point {int(np.flatnonzero(bad)[0])} is not a "
                            f"judged error or NaN")
        checked.append((device, corner, above, error))
    if not any((~np.isnan(error)).any() for *_, error in checked):
        raise PlotError("no judged held-out error to plot")
    return checked


def error_figure(samples, region: str, run: str) -> Figure:
    if region not in ERROR_REGIONS:
        raise PlotError(f"unknown region {region!r}, expected one of {', '.join(ERROR_REGIONS)}")
    checked = _error_samples(samples)
    _, bound, unit, label = ERROR_REGIONS[region]
    top = ERROR_REACH * bound
    devices = list(dict.fromkeys(device for device, *_ in checked))
    corners = sorted({corner for _, corner, *_ in checked})
    palette = colormaps["tab10"]

    # Judged errors of each device in this region, the ones past the axis drawn in the last bin
    errors, under_floor = {device: [] for device in devices}, 0
    for device, _, above, error in checked:
        mine = error[above == (region == "above")]
        errors[device].append(mine[~np.isnan(mine)])
        under_floor += int(np.isnan(mine).sum())
    errors = {device: np.concatenate(parts) for device, parts in errors.items()}
    past = sum(int((values > top).sum()) for values in errors.values())

    drawing = Figure(figsize=ERROR_SIZE, dpi=DPI)
    FigureCanvasAgg(drawing)
    panel = drawing.add_subplot()
    drawing.suptitle(f"Compiled-model drain-current error {region} threshold on held-out points, corners pooled "
                     f"({', '.join(corners)})", fontsize=10)
    spill = (f"{past} point{'s' if past != 1 else ''} past {top:g}{unit} {'are' if past != 1 else 'is'} drawn "
             f"in the last bin." if past else f"No point lies past {top:g}{unit}.")
    drawing.text(0.01, 0.01, f"{spill} {under_floor} point{'s' if under_floor != 1 else ''} under the "
                             f"{threshold.FLOOR * 1e12:g} pA floor {'are' if under_floor != 1 else 'is'} counted "
                             f"and not drawn.\nRun: {run}.", fontsize=7)
    panel.set_xlabel(label, fontsize=8)
    panel.set_ylabel("points (log scale)", fontsize=8)
    panel.tick_params(labelsize=7)
    panel.grid(True, which="major", linewidth=0.3)

    bins = np.linspace(0.0, top, ERROR_BINS + 1)
    panel.set_yscale("log")
    highest = 1
    if any(len(values) for values in errors.values()):
        # One filled outline a device, because separate bars of equal height show an antialiased seam between them.
        counts, _, _ = panel.hist([np.minimum(errors[device], top) for device in devices], bins=bins, stacked=True,
                                  log=True, histtype="stepfilled",
                                  color=[palette(index % palette.N) for index in range(len(devices))],
                                  label=[f"{device} ({len(errors[device])} judged)" for device in devices])
        highest = max(np.max(counts), 1)
    else:
        panel.text(0.5, 0.5, f"No judged point {region} threshold", transform=panel.transAxes, ha="center",
                   fontsize=9)

    # The lower limit shows a bin of one point, and the headroom keeps the legend off the bars.
    panel.set_ylim(0.5, highest * 8)
    panel.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    panel.yaxis.set_minor_formatter(NullFormatter())
    panel.axvline(bound, color="black", linestyle="--", linewidth=1.2, label=f"bound {bound:g}{unit}")
    panel.set_xlim(0.0, top)
    panel.legend(fontsize=7, loc="upper right")

    width, height = drawing.get_size_inches()
    drawing.subplots_adjust(left=ERROR_LEFT / width, right=1 - ERROR_RIGHT / width, bottom=ERROR_BOTTOM / height,
                            top=1 - ERROR_TOP / height)
    return drawing


def error_histograms(samples, folder: Path, run: str) -> list[Path]:
    samples = list(samples)
    return [_save(error_figure(samples, region, run), Path(folder) / name)
            for region, (name, *_) in ERROR_REGIONS.items()]
