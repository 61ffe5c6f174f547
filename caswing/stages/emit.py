from pathlib import Path

from caswing import console, veriloga
from caswing.leakage import leakage_path
from caswing.plan import Plan
from caswing.selection import Selection
from caswing.stages.fit import record_path


def folder(build: Path) -> Path:
    return Path(build) / "va"


def run(plan: Plan, build: Path, selection: Selection) -> list[Path]:
    # Each corner's card file holds every device of the plan, since a bench loads one file a corner.
    target = folder(build)
    devices = [device.name for device in plan.devices]
    written = [veriloga.write_cards(record_path(build, corner), leakage_path(build, corner), target, devices,
                                    corner.name)
               for corner in selection.corners]

    osdi, seconds = veriloga.compile_module(veriloga.SOURCE, target)
    compiled = "kept, same module text and OpenVAF" if seconds is None else f"compiled by OpenVAF in {seconds:.1f} s"
    console.say(f"emit: {len(devices)} cards at each of {', '.join(corner.name for corner in selection.corners)} "
                f"in {target}, {osdi.name} {compiled}")
    return [*written, osdi]
