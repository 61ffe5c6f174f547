from pathlib import Path

from caswing import capacitance, devices, extract, findings, fit, judge, level3, report, sections, series
from caswing.plan import Plan
from caswing.selection import Selection
from caswing.sections import ORDER
from caswing.stages.extract import series_result_path, table_path
from caswing.stages.fit import points_path, record_path
from caswing.stages.level3 import results_path as level3_path
from caswing.stages.sections import results_path as sections_path
from caswing.sweep import GATE_KINDS, ORDER_KINDS, Sweep, check_slice, grid, sweep_path


def run(plan: Plan, build: Path, selection: Selection, workers: int | None = None) -> Path:
    tables = {}
    for kind, corner, device in selection.sweeps(GATE_KINDS):
        tables[kind, corner, device] = extract.read_csv(table_path(build, kind, device, corner), grid(plan, kind),
                                                        device, corner)
    level3_result = level3.read_results(level3_path(build))
    sections_result = sections.read_results(sections_path(build))
    series_results = [series.read_result(series_result_path(build, device, corner))
                      for corner, device in selection.slices()]
    capacitances = []
    for corner, device in selection.slices():
        path = capacitance.capacitance_path(build, device, corner)
        record = capacitance.Capacitance.load(path)
        capacitance.check_capacitance(record, plan, device, corner, path)
        capacitances.append(record)

    # Fit records and the held-out points they were judged on
    fits = []
    for corner in selection.corners:
        record = record_path(build, corner)
        entries = report.read_fit(record, corner, [device.name for device in selection.devices])
        for device, entry in zip(selection.devices, entries):
            path = points_path(build, corner, device, "held-out")
            points, current = fit.load_points(path)
            _check_points(path, device.name, corner.name, points, current, entry.judgement,
                          f"the judgement of {device.name} in {record}; run `caswing fit` again")
            fits.append(entry)

    # The compiled model on the same held-out points, from the devices bench
    benches, error_samples = [], []
    for corner in selection.corners:
        record = devices.record_path(build, corner.name)
        result = devices.read_record(record)
        missing = [device.name for device in selection.devices if device.name not in result.devices]
        if missing:
            raise devices.DevicesError(f"{record}: no result for {', '.join(missing)}; run `caswing run` again")
        for device in selection.devices:
            path = devices.points_path(build, corner.name, device.name)
            points, current = devices.read_points(path)
            above, error = _check_points(path, device.name, corner.name, points, current,
                                         result.devices[device.name].judgement,
                                         f"the judgement of {device.name} in {record}; run `caswing run` again")
            error_samples.append((device.name, corner.name, above, error))
        benches.append(result)

    # Findings
    found, notes = [], []
    order = [corner for corner in (*selection.corners, *selection.order_corners) if corner.temp == plan.order_temp]
    order = {corner.name: corner for corner in order}
    if all(name in order for name in ORDER):
        for device in selection.devices:
            for kind in ORDER_KINDS:
                sweeps, rows = {}, {}
                for name in ORDER:
                    corner = order[name]
                    path = sweep_path(build, kind, device, corner)
                    sweeps[name] = Sweep.load(path)
                    check_slice(sweeps[name], plan, kind, device, corner, path)
                    rows[name] = tables[kind, corner, device]
                found += findings.corner_order(sweeps, rows, ORDER)
    else:
        missing = ", ".join(name for name in ORDER if name not in order)
        notes.append(f"Corner order was not judged, because the selection lacks {missing} at "
                     f"{plan.order_temp:g} C.")
    for (kind, corner, device), rows in tables.items():
        if kind == "transfer":
            found += findings.swing_not_monotone(rows, plan.transfer.vd)
    for rows in tables.values():
        found += findings.method_spread(rows, plan.method_spread_mv)
    found += [findings.series_resistance(result, plan.series.min_lines, plan.series.intersection_spread_um)
              for result in series_results]
    for result in benches:
        for device in selection.devices:
            found += findings.model_misses(result.devices[device.name].judgement, result.temp_c)
    slices = {(device.name, corner.name, corner.temp) for _, corner, device in tables}
    found += findings.extrapolated_slices(sorted(slices))

    folder = build / "report"
    for kind in GATE_KINDS:
        rows = [row for (owner, _, _), table in tables.items() if owner == kind for row in table]
        extract.write_csv(folder / f"thresholds-{kind}.csv", rows, extract.columns(grid(plan, kind).vd))
    findings.write_csv(folder / "findings.csv", found)
    series.write_lines(folder / "series.csv", series_results)
    return report.write(plan, selection, tables, found, notes, sections_result, level3_result, folder,
                        series_results, capacitances, fits, benches, error_samples, workers=workers)


def _check_points(path: Path, device: str, corner: str, points, current, judgement: judge.Judgement,
                  expected: str) -> tuple:
    held_out = judge.HeldOut(device, corner, points, current)
    try:
        judged = judge.judge(held_out, judgement.fit_lengths)
        above, error = judge.errors(held_out)
    except judge.JudgeError as problem:
        raise judge.JudgeError(f"{path}: {problem}") from None
    if judged != judgement:
        raise judge.JudgeError(f"{path}: the held-out points do not give {expected}")
    return above, error
