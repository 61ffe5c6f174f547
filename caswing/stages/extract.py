from pathlib import Path

from caswing import extract
from caswing.plan import Corner, Device, Plan
from caswing.selection import Selection
from caswing.sweep import SweepError, TransferSweep, check_slice, sweep_path, transfer_name


def table_path(build: Path, device: Device, corner: Corner) -> Path:
    return build / "extract" / f"thresholds-{transfer_name(device, corner)}.csv"


def run(plan: Plan, build: Path, selection: Selection) -> list[Path]:
    written = []
    for corner, device in selection.slices():
        source = sweep_path(build, device, corner)
        if not source.exists():
            raise SweepError(f"{source}: sweep missing; run `caswing sweep` first")
        sweep = TransferSweep.load(source)
        check_slice(sweep, plan, device, corner, source)
        rows = extract.extract_curves(sweep)
        path = table_path(build, device, corner)
        extract.write_csv(path, rows, extract.columns(sweep.vd))
        written.append(path)
    return written
