import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from caswing import devices, judge, plan as plan_module, veriloga
from caswing.devices import CellRange, DevicesError
from caswing.judge import HeldOut, Points
from caswing.kit import find_kit
from caswing.plan import Corner
from caswing.pool import RunError, _cache_key
from caswing.selection import select
from caswing.stages import devices as devices_stage
from caswing.sweep import KINDS, grid, instance_sizes, sweep_job

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"
FAKE_NGSPICE = Path(__file__).parent / "cases" / "devices" / "fake_ngspice.py"
TT = Corner("tt", "mos_tt", 25.0, 1.2)

FIT = (0.13, 0.18, 0.28)
CELLS = CellRange(length=0.13, widths=(0.42, 0.84), vds_max=1.2, vsb_max=0.9)
COLUMNS = ("length", "width", "vgs", "vds", "vsb", "threshold", "id_psp", "id_model")


# Made-up held-out points

def point(classes=("length",), **values):
    one = dict(kind="transfer", length=0.22, width=1.0, vgs=1.0, vds=0.05, vsb=0.0, threshold=0.5, id_psp=1e-5,
               id_model=1e-5)
    one.update(values)
    one["classes"] = classes
    return one


def above(ratio, **values):
    return point(**{"vgs": 1.0, "id_psp": 1e-5, "id_model": 1e-5 * ratio, **values})


def below(decades, **values):
    return point(**{"vgs": 0.2, "id_psp": 1e-9, "id_model": 1e-9 * 10 ** decades, **values})


# Points of the cells' range that the model meets exactly, so that every set has them in both regions
CELL_POINTS = [above(1.0, length=0.13, width=0.42, classes=("width",)),
               below(0.0, length=0.13, width=0.42, classes=("width",))]


def held_out(points, device="sg13_lv_nmos", corner="tt") -> HeldOut:
    arrays = {name: np.array([one[name] for one in points], dtype=float) for name in COLUMNS}
    held = {name: np.array([name in one["classes"] for one in points], dtype=bool) for name in judge.CLASSES}
    numbers = {name: arrays[name] for name in ("length", "width", "vgs", "vds", "vsb", "threshold")}
    found = Points(kind=np.array([one["kind"] for one in points], dtype=str), **numbers, current=arrays["id_psp"],
                   held=held)
    return HeldOut(device, corner, found, arrays["id_model"])


def judged(points, named=(), device="sg13_lv_nmos", polarity="n", corner="tt") -> devices.DeviceResult:
    return devices.judge_device(held_out(points, device, corner), polarity, FIT, CELLS, set(named))


def key(interval: str, region: str, device="sg13_lv_nmos", corner="tt") -> str:
    return f"range:{device}/{corner}/L{interval}/{region}"


# Worst error

@pytest.mark.parametrize("order", [1, -1])
def test_figure_is_the_worst_kept_error_in_either_order(order):
    result = judged(CELL_POINTS + [above(1.03), above(0.96)][::order] + [below(0.02), below(-0.03)][::order])
    assert result.figure("above") == pytest.approx(4.0)
    assert result.figure("below") == pytest.approx(0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_name_each_device_by_its_family_in_either_order(order):
    nmos = judged(CELL_POINTS + [above(1.02), below(0.01)])
    pmos = judged(CELL_POINTS + [above(1.04), below(0.03)], device="sg13_lv_pmos", polarity="p")
    results = dict([("sg13_lv_nmos", nmos), ("sg13_lv_pmos", pmos)][::order])
    found = devices.figures(results)
    assert list(found) == ["nmos_above_pct", "nmos_below_dec", "pmos_above_pct", "pmos_below_dec"]
    assert [found[name] for name in found] == pytest.approx([2.0, 0.01, 4.0, 0.03])


# Bounds

@pytest.mark.parametrize("one, name, shown, misses", [
    (above(1.0501), "nmos_above_pct", "5.0100", True), (above(0.9499), "nmos_above_pct", "5.0100", True),
    (above(1.0499), "nmos_above_pct", "4.9900", False), (above(0.9501), "nmos_above_pct", "4.9900", False),
    (below(0.0501), "nmos_below_dec", "0.05010", True), (below(-0.0501), "nmos_below_dec", "0.05010", True),
    (below(0.0499), "nmos_below_dec", "0.04990", False), (below(-0.0499), "nmos_below_dec", "0.04990", False),
])
def test_point_just_past_each_bound_misses_and_just_inside_meets(one, name, shown, misses):
    region = "above" if name.endswith("pct") else "below"
    result = judged(CELL_POINTS + [one])
    value = result.figure(region)
    line = devices.figure_lines({name: value})[0]
    assert line == f"{name} = {shown}"
    assert (float(line.split(" = ")[1]) > judge.BOUNDS[region]) == misses


def test_printed_figure_past_its_bound_never_reads_on_it():
    assert devices.shown("nmos_above_pct", 4.99991) == "4.9999"
    assert devices.shown("nmos_above_pct", 4.99996) == "5.0000"
    assert devices.shown("nmos_above_pct", 5.000001) == "5.0001"
    assert devices.shown("nmos_above_pct", 5.01004) == "5.0100"
    assert devices.shown("pmos_below_dec", 0.0500001) == "0.05001"
    assert devices.shown("pmos_below_dec", 0.05) == "0.05000"
    assert devices.shown("pmos_below_dec", 0.0499999) == "0.05000"


# Judging against a hand calculation

def test_one_point_of_each_region_against_a_hand_calculation():
    # PSP 2.000 uA, the model 2.093 uA above threshold: 4.65%. PSP 300 pA, the model 250 pA below threshold:
    # log10(1.2) = 0.0791812 decade.
    points = CELL_POINTS + [point(vgs=0.65, threshold=0.6, id_psp=2.000e-6, id_model=2.093e-6),
                            point(vgs=0.55, threshold=0.6, id_psp=3.0e-10, id_model=2.5e-10)]
    result = judged(points)
    assert result.figure("above") == pytest.approx(4.65, abs=1e-9)
    assert result.figure("below") == pytest.approx(0.0791812460, abs=1e-9)
    assert result.kept.worst("above").vgs == 0.65
    assert result.kept.worst("below").vgs == 0.55


def test_point_under_the_floor_is_counted_and_not_judged():
    result = judged(CELL_POINTS + [below(0.5, id_psp=5e-12, id_model=5e-11)])
    assert result.figure("below") == 0.0
    assert sum(one.under_floor for one in result.kept.ranges) == 1


# Kept ranges

def test_range_named_pending_is_left_out_and_the_cells_range_kept_even_so():
    points = CELL_POINTS + [
        above(1.20, length=0.22),                                   # L0.18-0.28, named: left out
        above(1.30, length=0.15),                                   # L0.13-0.18, named: left out
        above(1.08, length=0.13, width=0.84, classes=("width",)),   # L0.13-0.18, named, but the cells' range
        below(0.04, length=0.22),                                   # L0.18-0.28 below, not named
    ]
    named = {key("0.13-0.18", "above"), key("0.18-0.28", "above"), key("0.13-0.18", "above", corner="ff")}
    result = judged(points, named)
    assert result.figure("above") == pytest.approx(8.0)
    assert result.figure("below") == pytest.approx(0.04)
    assert result.left_out == (key("0.13-0.18", "above"), key("0.18-0.28", "above"))
    assert result.kept_ranges() == (key("0.13-0.18", "below"), key("0.18-0.28", "below"))
    assert result.cells.worst("above").error == pytest.approx(8.0)

    # Without the list every range counts.
    assert judged(points).figure("above") == pytest.approx(30.0)


def test_cells_range_holds_its_limits_and_no_more():
    points = held_out([
        above(1.0, length=0.13, width=0.84, vds=1.2, vsb=0.9),     # at every limit
        above(1.0, length=0.13, width=0.84, vds=1.21),             # drain past the supply
        above(1.0, length=0.13, width=0.84, vsb=0.95),             # body past 0.9 V
        above(1.0, length=0.15, width=0.84),                       # another length
        above(1.0, length=0.13, width=1.0),                        # not a cell width
    ]).points
    assert list(CELLS.holds(points)) == [True, False, False, False, False]


def test_cells_range_is_the_plan_body_length_and_widths_at_the_corner_supply():
    plan = plan_module.load(SMALL)
    cells = devices.cell_range(plan, Corner("ff", "mos_ff", -40.0, 1.32))
    assert cells == CellRange(length=0.13, widths=(0.74,), vds_max=1.32, vsb_max=devices.CELL_VSB_MAX)
    assert devices.CELL_VSB_MAX == 0.9


def test_cells_range_without_points_below_threshold_fails():
    with pytest.raises(DevicesError, match="no judged point of the cells' range below threshold"):
        judged([CELL_POINTS[0], below(0.01)])


def test_region_without_a_judged_kept_point_fails():
    kept = judge.judge(held_out([above(1.01)]), FIT)
    with pytest.raises(DevicesError, match="no judged kept point below threshold"):
        devices.figure_of(kept, "below")


def test_pending_rows_name_the_ranges_left_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text("range:*  pattern\nrange:sg13_lv_nmos/tt/L0.13-0.18/above  worst 6%\ncaswing:spec:x  open\n")
    assert devices.left_out_keys(path) == {"range:sg13_lv_nmos/tt/L0.13-0.18/above"}
    with pytest.raises(DevicesError, match="cannot read"):
        devices.left_out_keys(tmp_path / "absent")
    (tmp_path / "garbled").write_text("range:one-word-row\n")
    with pytest.raises(DevicesError, match="a row needs a KEY"):
        devices.left_out_keys(tmp_path / "garbled")


# Corners

def test_signoff_corner_naming_no_plan_corner_fails():
    plan = plan_module.load(SMALL)
    corners = select(plan, find_kit(name=plan.kit)).corners
    # sf is a section of the kit, but no corner of the plan
    with pytest.raises(DevicesError, match="SIGNOFF_CORNER 'sf' names no corner of the plan"):
        devices.chosen_corners(plan, corners, None, {"SIGNOFF_CORNER": "sf"})


def test_signoff_corner_chooses_the_corner_unless_one_is_named():
    plan = plan_module.load(SMALL)
    kit = find_kit(name=plan.kit)
    every = select(plan, kit).corners
    assert [one.name for one in devices.chosen_corners(plan, every, None, {"SIGNOFF_CORNER": "ss"})] == ["ss"]
    assert [one.name for one in devices.chosen_corners(plan, every, None, {})] == ["tt", "ff", "ss"]
    named = select(plan, kit, ["ff"]).corners
    assert [one.name for one in devices.chosen_corners(plan, named, None, {"SIGNOFF_CORNER": "ss"})] == ["ff"]
    assert [one.name for one in devices.chosen_corners(plan, every, True, {"SIGNOFF_CORNER": "ss"})] == \
        ["tt", "ff", "ss"]


# Decks

def model_folder(tmp_path, corners=("tt",)) -> Path:
    va = tmp_path / "va"
    va.mkdir()
    for corner in corners:
        Path(veriloga.card_path(va, corner)).write_text("* made-up card\n")
    Path(veriloga.osdi_path(va)).write_bytes(b"made-up module")
    return va


@pytest.mark.parametrize("missing", ["card", "module"])
def test_missing_card_or_module_fails_with_its_name(tmp_path, missing):
    va = model_folder(tmp_path)
    gone = Path(veriloga.card_path(va, "tt")) if missing == "card" else Path(veriloga.osdi_path(va))
    gone.unlink()
    with pytest.raises(DevicesError, match=f"{gone}: .* not found; run `caswing emit` first"):
        devices.model_files(va, TT)

    # The stage stops on it before any deck runs.
    plan = plan_module.load(SMALL)
    selection = select(plan, find_kit(name=plan.kit), ["tt"])
    pending = tmp_path / "pending"
    pending.write_text("range:*  pattern\n")
    with pytest.raises(DevicesError, match=str(gone)):
        devices_stage.run(plan, tmp_path / "build", selection, va=va, pending=pending, environ={})
    assert not (tmp_path / "build" / "runs").exists()


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("which", [0, 1])
def test_compiled_deck_is_the_psp_deck_with_the_compiled_instances(tmp_path, kind, which):
    plan = plan_module.load(SMALL)
    device = plan.devices[which]
    card, osdi = devices.model_files(model_folder(tmp_path), TT)
    pair = [one for one in devices.decks(plan, TT, device, card, osdi) if one.kind == kind][0]
    assert pair.psp == sweep_job(plan, kind, device, TT)

    model = veriloga.model_name(device.name, "tt")
    instances = len(grid(plan, kind).lengths)
    psp_lines = pair.psp.deck.splitlines()
    lines = pair.compiled.deck.splitlines()
    assert lines[0] == psp_lines[0] + f", compiled model {model}"
    assert lines[1] == f".include {card}"
    assert lines[lines.index("set num_threads=1") - 1] == f"pre_osdi {osdi}"
    assert [line for line in lines if line.startswith("n")] == [
        line.replace(f"x{k} ", f"n{k} ", 1).replace(f" {device.name} ", f" {model} ")
        for k, line in enumerate(line for line in psp_lines if line.startswith("x"))]
    assert len([line for line in lines if line.startswith("n")]) == instances
    assert all("@" not in vector for vector in pair.compiled.vectors)
    assert [line for line in lines if line.startswith(("save", "wrdata"))] == [
        f"save {' '.join(pair.compiled.vectors)} ", f"wrdata out.txt {' '.join(pair.compiled.vectors)} "]
    assert pair.compiled.points == pair.psp.points
    assert pair.compiled.extra_files == (card, osdi)

    # Every other line is the PSP deck's.
    changed = {0, 1} | {k for k, line in enumerate(psp_lines) if line.startswith(("x", "save", "wrdata"))}
    kept = [line for k, line in enumerate(psp_lines) if k not in changed]
    new = ("n", "pre_osdi", "save", "wrdata", ".include", "* caswing")
    assert [line for line in lines if not line.startswith(new)] == [line for line in kept if not line.startswith(new)]


def test_compiled_deck_refuses_a_psp_deck_of_other_instances(tmp_path):
    plan = plan_module.load(SMALL)
    card, osdi = devices.model_files(model_folder(tmp_path), TT)
    psp = sweep_job(plan, "transfer", plan.devices[0], TT)
    sizes = instance_sizes(grid(plan, "transfer"))
    with pytest.raises(DevicesError, match="3 kit instances in the PSP deck, expected 4"):
        devices.compiled_job(psp, plan.devices[0], TT, card, osdi, sizes + ["w=1u l=2u ng=1"])
    with pytest.raises(DevicesError, match="3 kit instances in the PSP deck, expected 2"):
        devices.compiled_job(psp, plan.devices[0], TT, card, osdi, sizes[:2])


def test_compiled_deck_of_the_cells_carries_each_line_over(tmp_path):
    plan = plan_module.load(SMALL)
    nmos = plan.devices[0]
    card, osdi = devices.model_files(model_folder(tmp_path), TT)
    pair, = [one for one in devices.decks(plan, TT, nmos, card, osdi) if one.kind == "cells"]
    assert [line for line in pair.compiled.deck.splitlines() if line.startswith("n")] == [
        "n0 d0 g 0 b caswing_sg13_lv_nmos_tt w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06",
        "n1 d1 g 0 b caswing_sg13_lv_nmos_tt w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06",
        "n2 d2 g 0 b caswing_sg13_lv_nmos_tt w=2.22u l=0.13u ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06"]
    assert pair.compiled.points == pair.psp.points == 31 * 4


@pytest.mark.parametrize("kind, lengths, drains", [("knots", ("0.13", "0.5", "1"), 2), ("insets", ("0.1326", "0.9804"), 4)])
def test_compiled_decks_of_the_knots_and_insets_place_each_length(tmp_path, kind, lengths, drains):
    plan = plan_module.load(SMALL)
    pmos = plan.devices[1]
    card, osdi = devices.model_files(model_folder(tmp_path), TT)
    pair, = [one for one in devices.decks(plan, TT, pmos, card, osdi) if one.kind == kind]
    assert [line for line in pair.compiled.deck.splitlines() if line.startswith("n")] == [
        f"n{index} d{index} g 0 b caswing_sg13_lv_pmos_tt w=1u l={length}u ng=1"
        for index, length in enumerate(lengths)]
    assert pair.compiled.points == pair.psp.points == 31 * drains


def test_bench_plans_a_psp_and_a_compiled_deck_of_each_kind():
    assert KINDS == ("transfer", "width", "body", "output", "cells", "knots", "insets")
    assert devices_stage.planned_runs(2) == 28 and devices_stage.planned_runs(1) == 14


@pytest.mark.parametrize("old, new, message", [
    (" ng=3 ", " ng=2 ", "kit instance 3 of the PSP deck is w=2.22u l=0.13u ng=2 ad=5.328e-13 as=5.328e-13 "
     "pd=4.4e-06 ps=4.4e-06, expected w=2.22u l=0.13u ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06"),
    (" ad=2.516e-13 ", " ad=2.5e-13 ", "kit instance 2 of the PSP deck is w=0.74u l=0.13u ng=1 ad=2.5e-13"),
    (" ps=1.52e-06", " ps=1.52e-06 m=2", "2 kit instances in the PSP deck, expected 3"),
    (" as=1.428e-13 pd=1.52e-06", " pd=1.52e-06", "2 kit instances in the PSP deck, expected 3"),
], ids=["fingers", "drain area", "a multiplier", "no source area"])
def test_compiled_deck_refuses_a_cells_line_that_differs(tmp_path, old, new, message):
    plan = plan_module.load(SMALL)
    nmos = plan.devices[0]
    card, osdi = devices.model_files(model_folder(tmp_path), TT)
    psp = sweep_job(plan, "cells", nmos, TT)
    assert psp.deck.count(old) == 1
    changed = dataclasses.replace(psp, deck=psp.deck.replace(old, new))
    with pytest.raises(DevicesError, match=re.escape(message)):
        devices.compiled_job(changed, nmos, TT, card, osdi, instance_sizes(grid(plan, "cells")))


def test_cache_key_follows_the_card_and_the_module(tmp_path):
    plan = plan_module.load(SMALL)
    kit = find_kit(name=plan.kit)
    card, osdi = devices.model_files(model_folder(tmp_path), TT)
    job = devices.decks(plan, TT, plan.devices[0], card, osdi)[0].compiled
    keys = [_cache_key(job, kit, tmp_path / "build", "ngspice-45")]
    card.write_text("* made-up card, one byte changed\n")
    keys.append(_cache_key(job, kit, tmp_path / "build", "ngspice-45"))
    osdi.write_bytes(b"made-up module 2")
    keys.append(_cache_key(job, kit, tmp_path / "build", "ngspice-45"))
    assert len(set(keys)) == 3


# Records

def corner_result() -> devices.CornerResult:
    found = {"sg13_lv_nmos": judged(CELL_POINTS + [above(1.02), below(0.01)], {key("0.13-0.18", "above")}),
             "sg13_lv_pmos": judged(CELL_POINTS + [above(1.04), below(0.03)], device="sg13_lv_pmos", polarity="p")}
    return devices.CornerResult("tt", "mos_tt", 25.0, 1.2, "va/tt.mod", "va/caswing_mos.osdi", "pending", CELLS,
                                found, devices.figures(found),
                                {"decks": 16, "planned": 16, "ran": 8, "cached": 8})


def test_record_reads_back_as_written(tmp_path):
    path = tmp_path / "tt.json"
    written = corner_result()
    devices.write_record(path, written)
    read = devices.read_record(path)
    assert read.figures == written.figures
    assert read.runs == written.runs
    assert read.cells == CELLS
    assert read.left_out_ranges() == [key("0.13-0.18", "above")]
    assert read.kept_ranges() == written.kept_ranges()
    assert read.devices["sg13_lv_pmos"].kept == written.devices["sg13_lv_pmos"].kept


def damaged(data: dict, change) -> dict:
    copy = json.loads(json.dumps(data))
    change(copy)
    return copy


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("figures"), "key figures: missing"),
    (lambda data: data["figures"].update(nmos_above_pct=1.0), "key figures.nmos_above_pct: 1.0 is not the worst"),
    (lambda data: data["figures"].pop("pmos_below_dec"), "key figures: names"),
    (lambda data: data["kept_ranges"].pop(), "key kept_ranges: the kept and left-out ranges"),
    (lambda data: data["runs"].update(ran=17), "key runs: 17 ran"),
    (lambda data: data["runs"].update(cached=-1), "key runs.cached: -1 is not a count"),
    (lambda data: data.update(corner="ff"), "judges sg13_lv_nmos at tt, not sg13_lv_nmos at ff"),
    (lambda data: data["devices"]["sg13_lv_nmos"]["cells"].pop("ranges"), "key ranges: missing"),
    (lambda data: data["cells_range"].update(widths=[]), "key cells_range.widths: not a list"),
    (lambda data: data.update(vdd="1.2"), "key vdd: '1.2' is not a finite number"),
    (lambda data: data.pop("card"), "key card: missing"),
])
def test_garbled_record_fails(tmp_path, change, message):
    path = tmp_path / "tt.json"
    devices.write_record(path, corner_result())
    path.write_text(json.dumps(damaged(json.loads(path.read_text()), change)))
    with pytest.raises(DevicesError, match=message):
        devices.read_record(path)


def test_cut_or_missing_record_fails(tmp_path):
    path = tmp_path / "tt.json"
    devices.write_record(path, corner_result())
    path.write_text(path.read_text()[:200])
    with pytest.raises(DevicesError, match="not a devices record"):
        devices.read_record(path)
    with pytest.raises(DevicesError, match="cannot read .* run `caswing bench devices` first"):
        devices.read_record(tmp_path / "ff.json")


# The stage, on a stand-in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE_NGSPICE}" "$@"\n')
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    pending = tmp_path / "pending"
    pending.write_text("range:*  pattern\n")
    return pending


def bench(tmp_path, pending, corners=("tt",), environ=None, **options):
    plan = plan_module.load(SMALL)
    selection = select(plan, find_kit(name=plan.kit), list(corners) if corners else None)
    va = tmp_path / "va" if (tmp_path / "va").exists() else model_folder(tmp_path, ("tt", "ff", "ss"))
    return devices_stage.run(plan, tmp_path / "build", selection, jobs=2, va=va, pending=pending,
                             environ={} if environ is None else environ, **options)


def test_stage_judges_the_compiled_decks_against_psp(tmp_path, stand_in, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_RATIO", "1.03")
    results = bench(tmp_path, stand_in)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["nmos_above_pct = 3.0000", "nmos_below_dec = 0.01284", "pmos_above_pct = 3.0000",
                     "pmos_below_dec = 0.01284"]
    assert results[0].figures["nmos_above_pct"] == pytest.approx(3.0)
    assert results[0].figures["pmos_below_dec"] == pytest.approx(math.log10(1.03))
    assert results[0].runs == {"decks": 28, "planned": 28, "ran": 28, "cached": 0}

    # The record and the points read back.
    build = tmp_path / "build"
    record = devices.read_record(devices.record_path(build, "tt"))
    assert record.figures == results[0].figures
    points, model = devices.read_points(devices.points_path(build, "tt", "sg13_lv_nmos"))
    assert np.all(points.unseen)
    assert model == pytest.approx(1.03 * points.current, rel=1e-8, abs=1e-20)

    # Every point of the cells' sweep is held out by its class, and those of the cells' finger width (0.74 um on
    # the small plan) lie in the cells' range whatever their finger count.
    cells = points.kind == "cells"
    assert np.array_equal(points.held["cells"], cells) and cells.sum() == 3 * 2 * 2 * 31
    assert sorted(set(points.fingers[cells])) == [1, 3]
    in_range = devices.cell_range(plan_module.load(SMALL), TT).holds(points)
    assert np.array_equal(in_range[cells], points.width[cells] == 0.74)
    assert record.devices["sg13_lv_nmos"].judgement.tally("cells", "above").judged > 0

    # The bench takes every point of the knots' and insets' sweeps, in class knots. At the transfer lengths they lie
    # at the drain biases that the transfer sweep lacks (0.15 and 0.3 V on the small plan).
    knots = np.isin(points.kind, ("knots", "insets"))
    assert np.array_equal(points.held["knots"], knots) and knots.sum() == 14 * 31
    at_knot = points.kind == "knots"
    assert sorted(set(points.vds[at_knot])) == [0.15, 0.3]
    assert sorted(set(points.length[at_knot])) == [0.13, 0.5, 1.0]
    assert sorted(set(points.vds[knots & ~at_knot])) == [0.05, 0.15, 0.3, 1.2]
    assert sorted(set(points.length[knots])) == [0.13, 0.1326, 0.5, 0.9804, 1.0]
    assert record.devices["sg13_lv_pmos"].judgement.tally("knots", "above").judged > 0

    # A second run takes every deck from the cache.
    assert bench(tmp_path, stand_in)[0].runs == {"decks": 28, "planned": 28, "ran": 0, "cached": 28}


def test_stage_prints_each_corner_under_its_name(tmp_path, stand_in, capsys):
    bench(tmp_path, stand_in, corners=("tt", "ss"))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "devices at tt:" and lines[5] == "devices at ss:"
    assert [line.split(" = ")[0] for line in lines[6:]] == ["nmos_above_pct", "nmos_below_dec", "pmos_above_pct",
                                                            "pmos_below_dec"]
    assert (tmp_path / "build" / "bench" / "devices" / "ss.json").is_file()


def test_stage_takes_the_signoff_corner(tmp_path, stand_in, capsys):
    results = bench(tmp_path, stand_in, corners=None, environ={"SIGNOFF_CORNER": "ff"})
    assert [one.corner for one in results] == ["ff"]
    assert len(capsys.readouterr().out.splitlines()) == 4
    with pytest.raises(DevicesError, match="SIGNOFF_CORNER 'sf'"):
        bench(tmp_path, stand_in, corners=None, environ={"SIGNOFF_CORNER": "sf"})


@pytest.mark.parametrize("spoiled", ["garbled", "missing"])
def test_missing_or_garbled_psp_output_fails(tmp_path, stand_in, monkeypatch, spoiled):
    monkeypatch.setenv("FAKE_PSP_OUTPUT", spoiled)
    with pytest.raises(RunError, match=r"deck\(s\) failed") as raised:
        bench(tmp_path, stand_in)
    message = str(raised.value)
    reason = "line 3 is not numeric" if spoiled == "garbled" else "cannot read"
    assert f"out.txt: {reason}" in message
    assert message.count("out.txt") == 14
    assert not (tmp_path / "build" / "bench" / "devices" / "tt.json").exists()


def test_runs_past_the_planned_count_fail(tmp_path, stand_in, monkeypatch):
    monkeypatch.setattr(devices_stage, "planned_runs", lambda count: 27)
    with pytest.raises(RunError, match="28 decks to run, above the 27 that the stage plans"):
        bench(tmp_path, stand_in)
