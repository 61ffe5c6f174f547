import os
from pathlib import Path

from caswing import console, devices
from caswing.kit import find_kit
from caswing.plan import Plan
from caswing.pool import run_counts, run_jobs
from caswing.selection import Selection
from caswing.sweep import KINDS


def planned_runs(device_count: int) -> int:
    # A PSP deck and a compiled deck of each sweep kind a device, at one corner. The PSP decks are cache hits
    # when the cache is the one that `caswing run` filled, but a cold cache runs them too.
    return 2 * len(KINDS) * device_count


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None, cache: Path | None = None,
        va: Path | None = None, pending: Path | None = None, corner_named: bool | None = None,
        environ=None) -> list[devices.CornerResult]:
    environ = os.environ if environ is None else environ
    build = Path(build)
    va = build / "va" if va is None else Path(va)
    pending = devices.PENDING if pending is None else Path(pending)
    corners = devices.chosen_corners(plan, selection.corners, corner_named, environ)
    devices.figure_names(list(selection.devices))
    named = devices.left_out_keys(pending)

    # Every corner's card and the module are checked before any deck runs.
    models = {corner.name: devices.model_files(va, corner) for corner in corners}

    kit = find_kit(name=plan.kit)
    results = []
    for corner in corners:
        card, osdi = models[corner.name]
        pairs = {device.name: devices.decks(plan, corner, device, card, osdi) for device in selection.devices}
        job_list = [job for found in pairs.values() for pair in found for job in (pair.psp, pair.compiled)]
        planned = planned_runs(len(selection.devices))
        before = run_counts()
        vectors = run_jobs(job_list, kit=kit, build=build, workers=jobs, stage=f"devices {corner.name}",
                           planned=planned, cache=cache)
        after = run_counts()

        # Judging, device by device
        cells = devices.cell_range(plan, corner)
        found = {}
        for device in selection.devices:
            held = devices.held_out(plan, device, corner, pairs[device.name], vectors)
            found[device.name] = devices.judge_device(held, device.polarity, plan.transfer.lengths_fit, cells, named)
            devices.write_points(build, held)

        result = devices.CornerResult(
            corner=corner.name, section=corner.section, temp_c=corner.temp, vdd=corner.vdd, card=str(card),
            module=str(osdi), pending=str(pending), cells=cells, devices=found, figures=devices.figures(found),
            runs={"decks": len(job_list), "planned": planned, "ran": after["runs"] - before["runs"],
                  "cached": after["hits"] - before["hits"]})
        devices.write_record(devices.record_path(build, corner.name), result)
        results.append(result)

    # One corner prints its four figures alone, as signoff reads them. Several print each corner's figures under
    # a line that names it.
    for result in results:
        if len(results) > 1:
            console.say(f"devices at {result.corner}:")
        for line in devices.figure_lines(result.figures):
            console.say(line)
    return results
