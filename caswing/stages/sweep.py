from pathlib import Path

from caswing import capacitance, series
from caswing.kit import find_kit
from caswing.plan import Plan
from caswing.pool import run_jobs
from caswing.selection import Selection
from caswing.sweep import KINDS, load_sweep, sweep_job, sweep_path

STAGE_KINDS = (*KINDS, series.KIND, capacitance.KIND)


def planned_runs(plan: Plan, selection: Selection, kinds: tuple[str, ...] = STAGE_KINDS) -> int:
    devices = len(selection.devices)
    signoff_slices = len(selection.corners) * devices
    order_slices = sum(corner not in selection.corners for corner in selection.order_corners) * devices

    # Decks of each kind. A new kind adds its line, and a kind that is not listed fails here.
    decks = {
        "transfer": signoff_slices + order_slices,
        "width": signoff_slices + order_slices,
        "body": signoff_slices,
        "cells": signoff_slices,
        "knots": signoff_slices,
        "insets": signoff_slices,
        "output": signoff_slices,
        # Plain, with the added resistance, and PSP's own as the section has it and with rsw1 at 0
        series.KIND: 4 * signoff_slices,
        capacitance.KIND: signoff_slices,
    }
    return sum(decks[kind] for kind in kinds)


def run(plan: Plan, build: Path, selection: Selection, jobs: int | None = None, cache: Path | None = None,
        kinds: tuple[str, ...] = STAGE_KINDS) -> list[Path]:
    kit = find_kit(name=plan.kit)
    chosen = selection.sweeps(tuple(kind for kind in kinds if kind in KINDS))
    job_list = [sweep_job(plan, kind, device, corner) for kind, corner, device in chosen]

    # Constant-current runs, plain and with the added resistance
    constant = [(corner, device, added) for corner, device in selection.slices() for added in (False, True)
                if series.KIND in kinds]
    constant_jobs = [series.series_job(plan, device, corner, added) for corner, device, added in constant]

    # PSP's own series resistance, as the section has the devices and with its rsw1 multiplier at 0
    own = [(corner, device, series.section_parameter(kit.corner_lib, corner.section, series.multiplier_name(device)))
           for corner, device in selection.slices() if series.KIND in kinds]
    own_jobs = [series.own_jobs(plan, device, corner) for corner, device, _ in own]

    # Capacitance decks at the sign-off corners
    capacitance_slices = selection.slices() if capacitance.KIND in kinds else []
    capacitance_jobs = [capacitance.capacitance_job(plan, device, corner) for corner, device in capacitance_slices]

    own_decks = [job for pair in own_jobs for job in pair]
    results = run_jobs(job_list + constant_jobs + own_decks + capacitance_jobs, kit=kit, build=build, workers=jobs,
                       stage="sweep", planned=planned_runs(plan, selection, kinds), cache=cache)

    written = []
    for (kind, corner, device), job in zip(chosen, job_list):
        sweep = load_sweep(plan, kind, device, corner, results[job.name], source=f"deck {job.name}")
        path = sweep_path(build, kind, device, corner)
        sweep.save(path)
        written.append(path)
    for (corner, device, added), job in zip(constant, constant_jobs):
        record = series.load_series(plan, device, corner, results[job.name], f"deck {job.name}", added)
        path = series.series_path(build, device, corner, added)
        record.save(path)
        written.append(path)
    for (corner, device, multiplier), (section_job, zero_job) in zip(own, own_jobs):
        record = series.load_own(plan, device, corner, multiplier, results[section_job.name], results[zero_job.name],
                                 (f"deck {section_job.name}", f"deck {zero_job.name}"))
        path = series.own_path(build, device, corner)
        record.save(path)
        written.append(path)
    for (corner, device), job in zip(capacitance_slices, capacitance_jobs):
        record = capacitance.load_capacitance(plan, device, corner, results[job.name], source=f"deck {job.name}")
        path = capacitance.capacitance_path(build, device, corner)
        record.save(path)
        written.append(path)
    return written
