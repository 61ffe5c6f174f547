from pathlib import Path

from caswing import extract, series
from caswing.plan import Corner, Device, Plan
from caswing.selection import Selection
from caswing.sweep import GATE_KINDS, Sweep, SweepError, check_slice, sweep_name, sweep_path


def table_path(build: Path, kind: str, device: Device, corner: Corner) -> Path:
    return build / "extract" / f"thresholds-{sweep_name(kind, device, corner)}.csv"


def series_result_path(build: Path, device: Device, corner: Corner) -> Path:
    return build / "extract" / f"{sweep_name(series.KIND, device, corner)}.json"


def _series_sweep(plan: Plan, build: Path, device: Device, corner: Corner, added: bool) -> series.SeriesSweep:
    source = series.series_path(build, device, corner, added)
    if not source.exists():
        raise series.SeriesError(f"{source}: sweep missing; run `caswing sweep` first")
    record = series.SeriesSweep.load(source)
    series.check_slice(record, plan, device, corner, added, source)
    return record


def _own_sweep(plan: Plan, build: Path, device: Device, corner: Corner) -> series.OwnSweep:
    source = series.own_path(build, device, corner)
    if not source.exists():
        raise series.SeriesError(f"{source}: sweep missing; run `caswing sweep` first")
    record = series.OwnSweep.load(source)
    series.check_own_slice(record, plan, device, corner, source)
    return record


def run(plan: Plan, build: Path, selection: Selection, workers: int | None = None) -> list[Path]:
    # Read and check every sweep before the first table is written.
    sweeps = []
    for kind, corner, device in selection.sweeps(GATE_KINDS):
        source = sweep_path(build, kind, device, corner)
        if not source.exists():
            raise SweepError(f"{source}: sweep missing; run `caswing sweep` first")
        sweep = Sweep.load(source)
        check_slice(sweep, plan, kind, device, corner, source)
        sweeps.append((kind, corner, device, sweep))
    constant = [(corner, device, _series_sweep(plan, build, device, corner, False),
                 _series_sweep(plan, build, device, corner, True), _own_sweep(plan, build, device, corner))
                for corner, device in selection.slices()]

    written = []
    tables = extract.extract_sweeps([sweep for *_, sweep in sweeps], workers)
    for (kind, corner, device, sweep), rows in zip(sweeps, tables):
        path = table_path(build, kind, device, corner)
        extract.write_csv(path, rows, extract.columns(sweep.vd))
        written.append(path)
    for corner, device, plain, added, own in constant:
        path = series_result_path(build, device, corner)
        series.write_result(path, series.result(plan, plain, added, own))
        written.append(path)
    return written
