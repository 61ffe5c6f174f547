from pathlib import Path

from caswing import extract, level3, report
from caswing.plan import Plan
from caswing.selection import Selection
from caswing.stages.extract import table_path
from caswing.stages.level3 import results_path


def run(plan: Plan, build: Path, selection: Selection) -> Path:
    rows = []
    for corner, device in selection.slices():
        source = table_path(build, device, corner)
        rows += extract.read_csv(source, plan, device, corner)
    bench = level3.read_results(results_path(build))

    folder = build / "report"
    extract.write_csv(folder / "thresholds.csv", rows, extract.columns(list(plan.transfer.vd)))
    return report.write(plan, selection, rows, bench, folder)
