import math
import re
import tracemalloc
from pathlib import Path

import numpy as np
import pytest

from caswing import plan as plan_module
from caswing.cli import main
from caswing.kit import find_kit
from caswing.capacitance import capacitance_job
from caswing.leakage_fit import leakage_job
from caswing.plan import PlanError, check_held_out_intervals, read_number, read_numbers, read_string
from caswing.selection import select
from caswing.series import series_job
from caswing.sweep import KINDS, sweep_job

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"


def refused(path: Path, message: str, tmp_path: Path, error_line) -> None:
    """The plan reader and `caswing sweep` both refuse the plan at PATH, each with the one line of MESSAGE."""
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == f"{path}: {message}"
    assert main(["sweep", "--plan", str(path), "--build", str(tmp_path / "build")]) == 1
    assert error_line() == f"{path}: {message}"


def test_shipped_plan_reads():
    plan = plan_module.load()
    assert [d.name for d in plan.devices] == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert plan.transfer.vd[0] == 0.05
    assert 1.4 in plan.transfer.lengths_held_out and 7 in plan.transfer.lengths_held_out
    assert plan.transfer.vg_points == 301


def test_every_interval_holds_a_held_out_length():
    fit = (0.13, 0.5, 1.0)
    check_held_out_intervals(fit, (0.2, 0.7), "plan")
    with pytest.raises(PlanError, match="0.5 to 1.0"):
        check_held_out_intervals(fit, (0.2,), "plan")
    with pytest.raises(PlanError, match="0.13 to 0.5"):
        check_held_out_intervals(fit, (0.7,), "plan")
    with pytest.raises(PlanError, match="outside"):
        check_held_out_intervals(fit, (0.2, 0.7, 1.2), "plan")


def edited(tmp_path, old, new):
    text = open(SMALL).read()
    assert old in text
    path = tmp_path / "plan.toml"
    path.write_text(text.replace(old, new))
    return path


def test_garbled_plans_fail(tmp_path):
    with pytest.raises(PlanError, match="cannot read"):
        plan_module.load(tmp_path / "absent.toml")
    with pytest.raises(PlanError, match="unknown key"):
        plan_module.load(edited(tmp_path, "width = 1.0", "width = 1.0\nwidht = 2"))
    with pytest.raises(PlanError, match="missing key"):
        plan_module.load(edited(tmp_path, "width = 1.0\n", ""))
    with pytest.raises(PlanError, match="ascending"):
        plan_module.load(edited(tmp_path, "vd = [0.05, 0.6, 1.2]", "vd = [0.6, 0.05, 1.2]"))
    with pytest.raises(PlanError, match="polarity"):
        plan_module.load(edited(tmp_path, 'polarity = "p"', 'polarity = "q"'))
    with pytest.raises(PlanError, match="whole number"):
        plan_module.load(edited(tmp_path, "vg_step = 0.05", "vg_step = 0.07"))
    with pytest.raises(PlanError):
        plan_module.load(edited(tmp_path, "[transfer]", "[transfer"))


def test_bounds_just_inside_load(tmp_path):
    plan_module.load(edited(tmp_path, "temp = 25", "temp = -40"))
    assert plan_module.load(edited(tmp_path, "width = 1.0", "width = 1")).transfer.width == 1.0
    plan = plan_module.load(edited(tmp_path, "vd = [0.05, 0.6, 1.2]", "vd = [0.05, 0.6, 0.6001, 1.2]"))
    assert plan.transfer.vd[2] == 0.6001


WRONG_VALUES = [
    ('name = "small"', "name = 3", "name: 3 is not a string"),
    ('name = "small"', 'name = ""', 'name: "" is empty'),
    ('kit = "ihp-sg13g2"', 'kit = ["ihp-sg13g2"]', 'kit: ["ihp-sg13g2"] is not a string'),
    ('name = "tt"', "name = 25", "[[corner]] 1 name: 25 is not a string"),
    ("temp = 25", 'temp = "hot"', '[[corner]] 1 temp: "hot" is not a number'),
    ("temp = 25", "temp = true", "[[corner]] 1 temp: true is not a number"),
    ("temp = 25", "temp = nan", "[[corner]] 1 temp: nan is not a finite number"),
    ("temp = 25", "temp = -inf", "[[corner]] 1 temp: -inf is not a finite number"),
    ("temp = 25", "temp = 1979-05-27", "[[corner]] 1 temp: 1979-05-27 is not a number"),
    ("temp = 25", "temp = [25]", "[[corner]] 1 temp: [25] is not a number"),
    ('name = "sg13_lv_pmos"', "name = true", "[[device]] 2 name: true is not a string"),
    ('polarity = "p"', "polarity = 1", "[[device]] 2 polarity: 1 is not a string"),
    ('polarity = "p"', 'polarity = "q"', '[[device]] 2 polarity: "q" is not n or p'),
    ("vg_stop = 1.5", 'vg_stop = "1.5"', '[transfer] vg_stop: "1.5" is not a number'),
    ("vg_step = 0.05", "vg_step = false", "[transfer] vg_step: false is not a number"),
    ("vd = [0.05, 0.6, 1.2]", 'vd = "0.05, 0.6, 1.2"', '[transfer] vd: "0.05, 0.6, 1.2" is not a list of numbers'),
    ("vd = [0.05, 0.6, 1.2]", 'vd = [0.05, "0.6", 1.2]', '[transfer] vd item 2: "0.6" is not a number'),
    ("vd = [0.05, 0.6, 1.2]", "vd = [0.05, 0.6, inf]", "[transfer] vd item 3: inf is not a finite number"),
    ("width = 1.0", 'width = "wide"', '[transfer] width: "wide" is not a number'),
    ("width = 1.0", "width = 1e400", "[transfer] width: inf is not a finite number"),
    ("width = 1.0", "width = 1" + "0" * 400, "[transfer] width: 1" + "0" * 400 + " is not a finite number"),
    ("lengths_fit = [0.13, 1]", "lengths_fit = 1", "[transfer] lengths_fit: 1 is not a list of numbers"),
    ("lengths_fit = [0.13, 1]", "lengths_fit = [0.13, true]", "[transfer] lengths_fit item 2: true is not a number"),
    ("lengths_held_out = [0.5]", "lengths_held_out = [[0.5]]",
     "[transfer] lengths_held_out item 1: [0.5] is not a number"),
    ("lengths_held_out = [0.5]", "lengths_held_out = [0.5, nan]",
     "[transfer] lengths_held_out item 2: nan is not a finite number"),
    ("lengths_held_out = [0.5]", "lengths_held_out = [0.5, 1]", "[transfer] length 1 um is both fit and held out"),
    ("vd = [0.05, 0.6, 1.2]", "vd = [0.05, 0.6, 0.6000001, 1.2]",
     "[transfer] vd holds two values that read alike at six digits"),
    ("vg_step = 0.05", "vg_step = 1e-310", "transfer vg_stop is not a whole number of vg_step"),
]


@pytest.mark.parametrize("old, new, message", WRONG_VALUES, ids=[case[1][:40] for case in WRONG_VALUES])
def test_wrong_value_is_one_line_error(tmp_path, error_line, old, new, message):
    path = edited(tmp_path, old, new)
    refused(path, message, tmp_path, error_line)


def without_table(tmp_path, table: str, replacement: str):
    # Top-level keys must come before the first table, so the replacement goes after the kit line.
    text = open(SMALL).read()
    while table in text:
        start = text.index(table)
        end = text.find("\n[", start + len(table))
        text = text[:start] + (text[end + 1:] if end >= 0 else "")
    path = tmp_path / "plan.toml"
    path.write_text(text.replace('kit = "ihp-sg13g2"\n', f'kit = "ihp-sg13g2"\n{replacement}\n'))
    return path


@pytest.mark.parametrize("table, replacement, message", [
    ("[transfer]", "transfer = 2", "transfer: 2 is not a [transfer] table"),
    ("[transfer]", "transfer = [1.5, 0.05]", "transfer: [1.5, 0.05] is not a [transfer] table"),
    ("[[corner]]", 'corner = "tt"', 'corner: "tt" is not a list of [[corner]] tables'),
    ("[[corner]]", "corner = []", "corner: the plan has no [[corner]] entry"),
    ("[[corner]]", "corner = [25]", "corner: [25] is not a list of [[corner]] tables"),
])
def test_wrong_table_is_one_line_error(tmp_path, error_line, table, replacement, message):
    path = without_table(tmp_path, table, replacement)
    with pytest.raises(PlanError, match=re.escape(f"{path}: {message}")):
        plan_module.load(path)
    assert main(["sweep", "--plan", str(path), "--build", str(tmp_path / "build")]) == 1
    assert error_line() == f"{path}: {message}"


def test_device_table_replaced(tmp_path):
    text = open(SMALL).read()
    start = text.index("[[device]]")
    path = tmp_path / "plan.toml"
    path.write_text(text[:start].replace('kit = "ihp-sg13g2"\n', 'kit = "ihp-sg13g2"\ndevice = 1\n')
                    + text[text.index("[order]"):])
    with pytest.raises(PlanError, match=re.escape("device: 1 is not a list of [[device]] tables")):
        plan_module.load(path)


def test_plan_not_utf8(tmp_path, error_line):
    path = tmp_path / "plan.toml"
    path.write_bytes(open(SMALL, "rb").read().replace(b"small plan", b"small \xe9 plan"))
    with pytest.raises(PlanError, match=r"plan.toml: line 1: byte 0xe9 is not UTF-8"):
        plan_module.load(path)
    assert main(["report", "--plan", str(path), "--build", str(tmp_path / "build")]) == 1
    assert error_line() == f"{path}: line 1: byte 0xe9 is not UTF-8"


def test_plan_of_long_integer(tmp_path, error_line):
    path = edited(tmp_path, "temp = 25", "temp = " + "1" * 5000)
    with pytest.raises(PlanError, match="4300 digits"):
        plan_module.load(path)
    assert main(["sweep", "--plan", str(path), "--build", str(tmp_path / "build")]) == 1
    assert error_line().startswith(f"{path}: ")


def test_plan_is_a_folder(tmp_path, error_line):
    assert main(["sweep", "--plan", str(tmp_path), "--build", str(tmp_path / "build")]) == 1
    assert error_line().startswith(f"{tmp_path}: cannot read plan")


def test_typed_readers():
    table = {"name": "tt", "temp": -40, "vd": [0.05, 1], "flag": True, "big": 10 ** 400, "empty": "  "}
    assert read_string(table, "name", "[[corner]] 1", "plan.toml") == "tt"
    assert read_number(table, "temp", "[[corner]] 1", "plan.toml") == -40.0
    assert read_numbers(table, "vd", "[transfer]", "plan.toml") == (0.05, 1.0)
    with pytest.raises(PlanError, match=re.escape("plan.toml: [transfer] flag: true is not a number")):
        read_number(table, "flag", "[transfer]", "plan.toml")
    with pytest.raises(PlanError, match="big: 1000.* is not a finite number"):
        read_number(table, "big", "", "plan.toml")
    with pytest.raises(PlanError, match=re.escape('plan.toml: [[corner]] 1 temp: -40 is not a string')):
        read_string(table, "temp", "[[corner]] 1", "plan.toml")
    with pytest.raises(PlanError, match=re.escape('plan.toml: empty: "  " is empty')):
        read_string(table, "empty", "", "plan.toml")


@pytest.mark.parametrize("old, new, message", [
    ("vd_held_out = [[0.2, 0.4], [0.8, 1.0]]", "vd_held_out = [[0.4, 0.2]]",
     "[fit] vd_held_out band 1 must run from zero or above to a higher bias"),
    ("vd_held_out = [[0.2, 0.4], [0.8, 1.0]]", "vd_held_out = [[0.2, 0.4], [0.3, 1.0]]",
     "[fit] vd_held_out band 2 overlaps or precedes band 1"),
    ("vd_held_out = [[0.2, 0.4], [0.8, 1.0]]", "vd_held_out = [0.2, 0.4]",
     "[fit] vd_held_out: [0.2, 0.4] is not a list of [low, high] pairs"),
    ("vd_held_out = [[0.2, 0.4], [0.8, 1.0]]", 'vd_held_out = [[0.2, "0.4"]]',
     '[fit] vd_held_out band 1 high: "0.4" is not a number'),
    ("widths_held_out = [0.84]", "widths_held_out = [1.12]", "[width] width 1.12 um is both fit and held out"),
    ("widths_held_out = [0.84]", "widths_held_out = [1.5]", "[width] width held out [1.5] lie outside the fit values"),
    ("vsb_held_out = [0.45]", "vsb_held_out = [0]", "[body] vsb_held_out must be positive"),
    ("vsb_fit = [0, 1.2]", "vsb_fit = [-0.1, 1.2]", "[body] vsb_fit must be zero or positive"),
    ("vd_stages = [0.05, 1.2]", "vd_stages = [0.05, 0.6]", "[body] vd_stages 0.6 V is not a drain bias of vd"),
    ("vd = [0.05, 1.2]\nvd_stages = [0.05, 1.2]", "vd = [0.05, 0.2, 1.2]\nvd_stages = [0.05, 0.2]",
     "[body] vd_stages 0.2 V lies in a drain-bias band that [fit] holds out"),
    ("vd_stages = [0.05, 1.2]", "vd_stages = [1.2, 0.05]", "[body] vd_stages must be a non-empty ascending list"),
    ("vd_stages = [0.05, 1.2]\n", "", "missing key ['vd_stages'] at [body]"),
    ("vd_step = 0.05", "vd_step = 0.07", "[output] drain sweep does not span a whole number of steps"),
    ("vg_start = 0.3", "vg_start = 1.6", "[output] gate sweep must run upwards in a positive step"),
    ("method_spread_mv = 100", "method_spread_mv = 0", "[findings] method_spread_mv must be positive"),
    ("[order]\ntemp = 25", "[order]\ntemp = 25\nvdd = 1", "unknown key ['vdd'] at [order]"),
    ("min_lines = 3", "min_lines = 1", "[series] min_lines must lie between 2 and the 4 gate voltages"),
    ("min_lines = 3", "min_lines = 5", "[series] min_lines must lie between 2 and the 4 gate voltages"),
    ("min_lines = 3", "min_lines = 3.0", "[series] min_lines: 3.0 is not a whole number"),
    ("min_correlation = 0.999", "min_correlation = 1", "[series] min_correlation must lie between 0 and 1"),
    ("lengths = [1, 2, 5, 10]", "lengths = [1]",
     "[series] lengths must hold two lengths or more for a regression line"),
    ("added_ohms = 100", "added_ohms = 0", "[series] added_ohms must be positive"),
    ("vg_step = 0.3", "vg_step = 0.4", "[series] gate sweep does not span a whole number of steps"),
    ("widths = [0.74, 0.84, 1.0]", "widths = [0.74, 1.0]",
     "[capacitance] widths_held_out 0.84 um is not one of the widths"),
    ("vgd_step = 0.1", "vgd_step = 0.3",
     "[leakage] gate-drain sweep from -1.6 to 0 V does not span a whole number of steps"),
    ("vdb_step = 0.1", "vdb_step = 0.3",
     "[leakage] drain-bulk sweep from -0.5 to 0 V does not span a whole number of steps"),
    ("vdb_step = 0.1", "vdb_step = 0.5", "[leakage] drain-bulk sweep from 0 to 2.8 V does not span a whole number of "
     "steps"),
    ("vdb_step = 0.1", "vdb_step = 0", "[leakage] drain-bulk sweep from -0.5 to 0 V must run upwards in a positive "
     "step"),
    ("vgd_step = 0.1", "vgd_step = -0.1", "[leakage] gate-drain sweep from -1.6 to 0 V must run upwards in a positive "
     "step"),
    ("vdb_step = 0.1", 'vdb_step = "0.1"', '[leakage] vdb_step: "0.1" is not a number'),
    ("vdb_step = 0.1\n", "", "missing key ['vdb_step'] at [leakage]"),
    ("vg_step = 0.1", "vg_step = 0.07",
     "[capacitance] gate sweep to the transfer's vg_stop does not span a whole number of steps"),
    ("vd = [0, 0.3, 1.2]", "vd = [0.3, 0]", "[capacitance] vd must be a non-empty ascending list"),
    ("lengths_held_out = [0.5]\n\n[width]", "lengths_held_out = [0.5]\nvdd = 1\n\n[width]",
     "unknown key ['vdd'] at [transfer]"),
])
def test_sweep_tables_checked(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == f"{path}: {message}"


def test_method_spread_by_default(tmp_path):
    assert plan_module.load(edited(tmp_path, "method_spread_mv = 100", "")).method_spread_mv == 100
    assert plan_module.load(edited(tmp_path, "method_spread_mv = 100", "method_spread_mv = 80")).method_spread_mv == 80


def test_drain_bands_hold_their_ends():
    plan = plan_module.load(SMALL)
    assert [plan.drain_held_out(v) for v in (0.19, 0.2, 0.3, 0.4, 0.41, 0.79, 0.8, 1.0, 1.01)] == \
        [False, True, True, True, False, False, True, True, False]


def test_body_widths_are_the_cell_widths():
    # The per-finger widths (w over ng) of both devices in the seven cells of the specification, read from the
    # kit's netlist.
    import tomllib
    kit = find_kit()
    cells = tomllib.loads(Path("signoff/caswing.limits.toml").read_text())["library"]["cells"]
    text = (kit.root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    widths = set()
    for cell in cells:
        body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
        for line in body.splitlines():
            if re.search(r"\bsg13_lv_[np]mos\b", line):
                width = float(re.search(r"\bw=([0-9.]+)([un])", line).group(1)) * \
                    {"u": 1, "n": 1e-3}[re.search(r"\bw=([0-9.]+)([un])", line).group(2)]
                fingers = int(re.search(r"\bng=(\d+)", line).group(1))
                widths.add(round(width / fingers, 4))
    assert sorted(widths) == list(plan_module.load().body.widths) == list(plan_module.load().capacitance.widths)


SHIPPED_DECKS = {"transfer": 27090, "width": 10836, "body": 88494, "cells": 328692, "knots": 31605, "insets": 37926,
                 "output": 29445, "series": 50, "capacitance": 4864, "leakage": 32361}

# The cells' deck is the largest of the shipped plan, so the cases of the other kinds take it down to one drain and
# one body bias (3612 points).
SHIPPED_CELLS = ("vd = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]\n"
                 "vsb = [0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9]")
FEW_CELLS = "vd = [0.3]\nvsb = [0]"

# The body deck comes next, so the cases of the other kinds take it down to its stages' two drain biases.
SHIPPED_BODY = "vd = [0.05, 0.15, 0.3, 0.45, 0.6, 0.9, 1.2]\nvd_stages"
FEW_BODY = "vd = [0.05, 1.2]\nvd_stages"

# The insets' deck follows, so the cases of the other kinds take it and the knots' deck down to one drain bias (4214
# and 2408 points). The knots' deck is never the larger of the two.
SHIPPED_KNOTS = "inset = 0.02\nvd = [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]"
FEW_KNOTS = "inset = 0.02\nvd = [0.15]"


def with_limit(tmp_path, old: str, new: str, limit: int | None, cells: str = FEW_CELLS,
               body: str = FEW_BODY, knots: str = FEW_KNOTS) -> Path:
    text = plan_module.shipped_plan().read_text()
    assert text.count(SHIPPED_CELLS) == 1 and text.count(SHIPPED_BODY) == 1 and text.count(SHIPPED_KNOTS) == 1
    text = text.replace(SHIPPED_CELLS, cells).replace(SHIPPED_BODY, body).replace(SHIPPED_KNOTS, knots)
    assert text.count(old) == 1
    path = tmp_path / "plan.toml"
    path.write_text(text.replace(old, new) + ("" if limit is None else f"\n[limits]\ndeck_points = {limit}\n"))
    return path


def test_shipped_decks_within_the_default_limit():
    plan = plan_module.load()
    sizes = {kind: math.prod(axes) * instances for kind, (axes, instances) in plan_module.deck_sizes(plan).items()}
    assert sizes == SHIPPED_DECKS
    assert max(sizes.values()) * 5 < plan_module.DECK_POINTS


@pytest.mark.parametrize("path", [None, SMALL], ids=["shipped", "small"])
def test_deck_sizes_match_the_decks(path):
    # Each deck's points times the device instances it places, as the stage renders it.
    plan = plan_module.load(path)
    device, = [device for device in plan.devices if device.polarity == "n"]
    corner = plan_module.Corner("tt", "mos_tt", 25.0, 1.2)
    jobs = {kind: sweep_job(plan, kind, device, corner) for kind in KINDS}
    jobs["series"] = series_job(plan, device, corner)
    jobs["capacitance"] = capacitance_job(plan, device, corner)
    jobs["leakage"] = leakage_job(plan, device, corner)
    for kind, (axes, instances) in plan_module.deck_sizes(plan).items():
        placed = len(re.findall(r"^x\w* ", jobs[kind].deck, re.M))
        assert (math.prod(axes), instances) == (jobs[kind].points, placed), kind


# Each sweep made the largest deck of the shipped plan in turn, with its points.
LARGEST_DECKS = [
    ("transfer", "vg_step = 0.005", "vg_step = 0.001", "135090 points (1501 x 6 on 15 instances)"),
    ("width", "widths_fit = [0.42, 0.55, 0.74, 1.0, 1.12]",
     "widths_fit = [0.42, 0.5, 0.55, 0.6, 0.65, 0.74, 0.8, 0.9, 1.0, 1.12, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]",
     "32508 points (301 x 6 on 18 instances)"),
    ("body", "vsb_fit = [0, 0.3, 0.6, 0.9, 1.2]", "vsb_fit = [0, 0.1, 0.2, 0.3, 0.6, 0.9, 1.2]",
     "117992 points (301 x 7 x 8 on 7 instances)"),
    ("output", "vd_step = 0.01", "vd_step = 0.005", "58695 points (13 x 301 on 15 instances)"),
    ("series", "vg_stop = 1.5\nvg_step = 0.1\nlengths", "vg_stop = 1.5\nvg_step = 0.0001\nlengths",
     "45005 points (9001 on 5 instances)"),
    ("capacitance", "vg_step = 0.02", "vg_step = 0.002", "48064 points (751 x 4 on 16 instances)"),
    ("leakage", "vgd_step = 0.02", "vgd_step = 0.02", "32361 points (161 x 67 on 3 instances)"),
    ("cells", "vgd_step = 0.02", "vgd_step = 0.02", "328692 points (301 x 13 x 7 on 12 instances)"),
    ("insets", "vgd_step = 0.02", "vgd_step = 0.02", "37926 points (301 x 9 on 14 instances)"),
]


@pytest.mark.parametrize("kind, old, new, points", LARGEST_DECKS, ids=[case[0] for case in LARGEST_DECKS])
def test_deck_points_at_and_past_the_limit(tmp_path, error_line, kind, old, new, points):
    limit = int(points.split()[0])
    cells = SHIPPED_CELLS if kind == "cells" else FEW_CELLS
    body = SHIPPED_BODY if kind == "body" else FEW_BODY
    knots = SHIPPED_KNOTS if kind == "insets" else FEW_KNOTS
    plan_module.load(with_limit(tmp_path, old, new, limit, cells, body, knots))

    path = with_limit(tmp_path, old, new, limit - 1, cells, body, knots)
    message = f"[{kind}] one deck holds {points}, above [limits] deck_points {limit - 1}"
    refused(path, message, tmp_path, error_line)


@pytest.mark.parametrize("old, new, message", [
    ("vg_step = 0.005", "vg_step = 1e-7",
     "[transfer] one deck holds 1350000090 points (15000001 x 6 on 15 instances), above [limits] deck_points "
     "2000000"),
    ("vg_step = 0.1\nvd_stop", "vg_step = 1e-4\nvd_stop",
     "[output] one deck holds 27182265 points (12001 x 151 on 15 instances), above [limits] deck_points 2000000"),
], ids=["transfer vg_step 1e-7", "output vg_step 1e-4"])
def test_large_decks_refused_before_any_array(tmp_path, error_line, old, new, message):
    # A gate axis of 15 million points takes 120 MB, so a reading that built one would pass 10 MB.
    path = with_limit(tmp_path, old, new, None)
    tracemalloc.start()
    try:
        with pytest.raises(PlanError) as raised:
            plan_module.load(path)
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    assert str(raised.value) == f"{path}: {message}"
    assert peak < 10_000_000
    assert main(["sweep", "--plan", str(path), "--build", str(tmp_path / "build")]) == 1
    assert error_line() == f"{path}: {message}"


@pytest.mark.parametrize("limits, message", [
    ('deck_points = "2000000"', '[limits] deck_points: "2000000" is not a whole number'),
    ("deck_points = 2e6", "[limits] deck_points: 2000000.0 is not a whole number"),
    ("deck_points = true", "[limits] deck_points: true is not a whole number"),
    ("deck_points = 0", "[limits] deck_points must be positive"),
    ("deck_points = -29445", "[limits] deck_points must be positive"),
    ("points = 200000", "unknown key ['points'] at [limits]"),
], ids=["text", "float", "boolean", "zero", "negative", "unknown key"])
def test_garbled_deck_limit_is_one_line_error(tmp_path, error_line, limits, message):
    path = tmp_path / "plan.toml"
    path.write_text(plan_module.shipped_plan().read_text() + f"\n[limits]\n{limits}\n")
    refused(path, message, tmp_path, error_line)


def test_limits_not_a_table(tmp_path, error_line):
    path = without_table(tmp_path, "[limits]", "limits = 200000")
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == f"{path}: limits: 200000 is not a [limits] table"


@pytest.mark.parametrize("limits", ["", "\n[limits]\n"], ids=["no table", "empty table"])
def test_deck_limit_by_default(tmp_path, limits):
    old = "vg_stop = 1.5\nvg_step = 0.1\nlengths"
    path = with_limit(tmp_path, old, "vg_stop = 0.999999\nvg_step = 1e-6\nlengths", None)
    path.write_text(path.read_text() + limits)
    sizes = plan_module.deck_sizes(plan_module.load(path))
    assert sizes["series"] == ((400000,), 5)

    path = with_limit(tmp_path, old, "vg_stop = 1.0\nvg_step = 1e-6\nlengths", None)
    path.write_text(path.read_text() + limits)
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == (f"{path}: [series] one deck holds 2000005 points (400001 on 5 instances), "
                                 "above [limits] deck_points 2000000")


def test_shipped_plan_devices_in_the_kit():
    plan = plan_module.load()
    kit = find_kit(name=plan.kit)
    plan_module.check_devices(plan, kit)
    assert [device.name for device in select(plan, kit).devices] == ["sg13_lv_nmos", "sg13_lv_pmos"]


@pytest.mark.parametrize("old, new, number", [
    ('name = "sg13_lv_pmos"', 'name = "sg13_lv_foo"', 2),
    ('name = "sg13_lv_nmos"', 'name = "sg13_hv_nmos"', 1),
])
def test_device_the_kit_lacks(tmp_path, error_line, old, new, number):
    path = edited(tmp_path, old, new)
    plan = plan_module.load(path)
    name = new.split('"')[1]
    message = f'[[device]] {number} name: "{name}" is not a subcircuit of section mos_tt of cornerMOSlv.lib'
    with pytest.raises(PlanError) as raised:
        select(plan, find_kit(name=plan.kit))
    assert str(raised.value) == f"{path}: {message}"
    assert main(["sweep", "--plan", str(path), "--build", str(tmp_path / "build"), "--jobs", "2"]) == 1
    assert error_line() == f"{path}: {message}"
    assert not (tmp_path / "build" / "runs").exists()


def test_fit_grid_is_the_sweep_step_by_default():
    plan = plan_module.load(SMALL)
    assert (plan.fit_vg_step, plan.fit_vd_step) == (plan.transfer.vg_step, plan.output.vd_step)
    shipped = plan_module.load()
    assert (shipped.fit_vg_step, shipped.fit_vd_step) == (0.015, 0.03)


@pytest.mark.parametrize("new, message", [
    ("vg_step = 0.15\nvd_step = 0.1", None),
    ("vg_step = 0.075", "[fit] vg_step: 0.075 is not a whole multiple of the transfer vg_step 0.05"),
    ("vd_step = 0.07", "[fit] vd_step: 0.07 is not a whole multiple of the output vd_step 0.05"),
    ("vg_step = -0.1", "[fit] vg_step: -0.1 is not a whole multiple of the transfer vg_step 0.05"),
    ('vd_step = "0.1"', '[fit] vd_step: "0.1" is not a number'),
])
def test_fit_grid_a_whole_multiple_of_the_sweep_step(tmp_path, new, message):
    old = "vd_held_out = [[0.2, 0.4], [0.8, 1.0]]"
    path = edited(tmp_path, old, f"{old}\n{new}")
    if message is None:
        assert (plan_module.load(path).fit_vg_step, plan_module.load(path).fit_vd_step) == (0.15, 0.1)
        return
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == f"{path}: {message}"


# The cells' sweep

SPICE_SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9}


def spice_number(text: str) -> float:
    number, suffix = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([un]?)", text, re.I).groups()
    return float(number) * SPICE_SCALE[suffix.lower()]


def test_cells_instances_are_the_distinct_lines_of_the_seven_cells():
    # Every transistor line of both devices in the seven cells of the specification, read from the kit's netlist,
    # each distinct line once.
    import tomllib
    kit = find_kit()
    cells = tomllib.loads(Path("signoff/caswing.limits.toml").read_text())["library"]["cells"]
    assert len(cells) == 7
    text = (kit.root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice").read_text()
    lines = set()
    for cell in cells:
        body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I).group(0)
        for line in body.splitlines():
            if not re.search(r"\bsg13_lv_[np]mos\b", line):
                continue
            values = dict(re.findall(r"\b(w|l|ng|ad|as|pd|ps)=(\S+)", line))
            assert set(values) == {"w", "l", "ng", "ad", "as", "pd", "ps"}, line
            assert spice_number(values["l"]) == pytest.approx(0.13e-6, rel=1e-12), line
            lines.add((round(spice_number(values["w"]) * 1e6, 6), int(values["ng"]),
                       *(float(f"{spice_number(values[key]):.6g}") for key in ("ad", "as", "pd", "ps"))))

    plan = plan_module.load()
    assert plan.cells.length == 0.13
    shipped = [(round(one.width, 6), one.fingers, one.drain_area, one.source_area, one.drain_perimeter,
                one.source_perimeter) for one in plan.cells.instances]
    assert len(shipped) == len(set(shipped)) == len(lines) == 12
    assert set(shipped) == lines
    assert sorted({round(one.finger_width, 6) for one in plan.cells.instances}) == list(plan.body.widths)


CELLS_TABLE = "[cells]\nlength = 0.13"
FIRST_INSTANCE = "{w = 0.42, ng = 1, ad = 1.428e-13, as = 1.428e-13, pd = 1.52e-6, ps = 1.52e-6}"
MULTI_FINGER = "{w = 2.22, ng = 3, ad = 5.328e-13, as = 5.328e-13, pd = 4.4e-6, ps = 4.4e-6}"


def test_small_plan_cells_read():
    cells = plan_module.load(SMALL).cells
    assert (cells.length, cells.vd, cells.vsb) == (0.13, (0.3, 1.2), (0.0, 0.6))
    assert [(one.width, one.fingers) for one in cells.instances] == [(0.42, 1), (0.74, 1), (2.22, 3)]
    assert cells.instances[2] == plan_module.CellInstance(2.22, 3, 5.328e-13, 5.328e-13, 4.4e-6, 4.4e-6)
    assert cells.instances[2].finger_width == pytest.approx(0.74, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    (CELLS_TABLE, "[cells]\nlength = 1"),
    ("vsb = [0, 0.6]", "vsb = [0]"),
    ("vd = [0.3, 1.2]\nvsb", "vd = [0.0001]\nvsb"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("w = 0.42", "w = 1e-300")),
    (MULTI_FINGER, MULTI_FINGER.replace("ng = 3", "ng = 1000")),
], ids=["length at the last fit length", "one body bias", "one small drain bias", "narrow", "many fingers"])
def test_cells_just_inside_load(tmp_path, old, new):
    plan_module.load(edited(tmp_path, old, new))


CELLS_WRONG = [
    (CELLS_TABLE, "[cells]\nlength = 0", "[cells] length must be positive"),
    (CELLS_TABLE, "[cells]\nlength = 0.1299", "[cells] length 0.1299 um lies outside the fit lengths 0.13 to 1 um"),
    (CELLS_TABLE, "[cells]\nlength = 1.0001", "[cells] length 1.0001 um lies outside the fit lengths 0.13 to 1 um"),
    ("vd = [0.3, 1.2]\nvsb", "vd = [0, 1.2]\nvsb", "[cells] vd must be positive"),
    ("vd = [0.3, 1.2]\nvsb", "vd = [1.2, 0.3]\nvsb", "[cells] vd must be a non-empty ascending list"),
    ("vd = [0.3, 1.2]\nvsb", "vd = []\nvsb", "[cells] vd must be a non-empty ascending list"),
    ("vsb = [0, 0.6]", "vsb = [-0.0001, 0.6]", "[cells] vsb must be zero or positive"),
    ("vsb = [0, 0.6]", "vsb = [0.6, 0.6]", "[cells] vsb must be a non-empty ascending list"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("ng = 1", "ng = 0"), "[cells] instances item 1 ng must be 1 or more"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("ng = 1", "ng = 1.0"),
     "[cells] instances item 1 ng: 1.0 is not a whole number"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("w = 0.42", "w = 0"), "[cells] instances item 1 w must be positive"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("ad = 1.428e-13", "ad = 0"),
     "[cells] instances item 1 ad must be positive"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("as = 1.428e-13", "as = -1.428e-13"),
     "[cells] instances item 1 as must be positive"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("pd = 1.52e-6", "pd = 0"), "[cells] instances item 1 pd must be positive"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("ps = 1.52e-6", "ps = 0"), "[cells] instances item 1 ps must be positive"),
    # The smallest number above zero over two fingers rounds to zero.
    (MULTI_FINGER, MULTI_FINGER.replace("w = 2.22, ng = 3", "w = 5e-324, ng = 3"),
     "[cells] instances item 3 finger width w/ng must be positive"),
]


CELLS_GARBLED = [
    (CELLS_TABLE, "[cells]\nlength = 0.13\nwidth = 1", "unknown key ['width'] at [cells]"),
    ("vsb = [0, 0.6]\n", "", "missing key ['vsb'] at [cells]"),
    (CELLS_TABLE, '[cells]\nlength = "0.13"', '[cells] length: "0.13" is not a number'),
    ("vd = [0.3, 1.2]\nvsb", 'vd = [0.3, "1.2"]\nvsb', '[cells] vd item 2: "1.2" is not a number'),
    ("vsb = [0, 0.6]", "vsb = 0.6", "[cells] vsb: 0.6 is not a list of numbers"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("ng = 1", 'ng = "1"'),
     '[cells] instances item 1 ng: "1" is not a whole number'),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("ng = 1", "ng = true"),
     "[cells] instances item 1 ng: true is not a whole number"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("ad = 1.428e-13", 'ad = "1.428e-13"'),
     '[cells] instances item 1 ad: "1.428e-13" is not a number'),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace(", ps = 1.52e-6", ""), "missing key ['ps'] at [cells] instances item 1"),
    (FIRST_INSTANCE, FIRST_INSTANCE.replace("}", ", m = 2}"), "unknown key ['m'] at [cells] instances item 1"),
    (MULTI_FINGER, MULTI_FINGER.replace("w = 2.22, ng = 3", "w = 0.42, ng = 1").replace("5.328e-13", "1.428e-13")
     .replace("4.4e-6", "1.52e-6"), "[cells] instances items 1 and 3 are the same line"),
    (FIRST_INSTANCE + ",", "[0.42],", "[cells] instances: [[0.42], a table, a table] is not a list of tables"),
]


@pytest.mark.parametrize("old, new, message", CELLS_WRONG + CELLS_GARBLED,
                         ids=[case[2] for case in CELLS_WRONG + CELLS_GARBLED])
def test_cells_just_past_a_limit_missing_or_garbled_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == f"{path}: {message}"


def test_cells_table_missing_or_empty_fails(tmp_path, error_line):
    text = open(SMALL).read()
    start = text.index("[cells]")
    path = tmp_path / "plan.toml"
    path.write_text(text[:start] + text[text.index("[knots]"):])
    with pytest.raises(PlanError, match=re.escape("missing key ['cells'] at top level")):
        plan_module.load(path)
    assert main(["sweep", "--plan", str(path), "--build", str(tmp_path / "build")]) == 1
    assert error_line() == f"{path}: missing key ['cells'] at top level"

    start = text.index("instances = [")
    path.write_text(text[:start] + "instances = []\n\n" + text[text.index("[knots]"):])
    with pytest.raises(PlanError, match=re.escape("[cells] instances: the list is empty")):
        plan_module.load(path)


# The knots' sweep

SHIPPED_LENGTHS = [0.13, 0.1326, 0.15, 0.1765, 0.18, 0.1836, 0.22, 0.2745, 0.28, 0.2856, 0.35, 0.4902, 0.5, 0.51, 0.7,
                   0.9804, 1, 1.02, 1.4, 1.9608, 2, 2.04, 3, 4.902, 5, 5.1, 7, 9.8039, 10]


def shipped_edited(tmp_path, old, new):
    text = plan_module.shipped_plan().read_text()
    assert text.count(old) == 1
    path = tmp_path / "plan.toml"
    path.write_text(text.replace(old, new))
    return path


def test_shipped_knots_read():
    plan = plan_module.load()
    knots = plan.knots
    assert knots.inset == 0.02
    assert knots.vd == (0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5)
    assert knots.vd_at_knots == (0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45)
    assert knots.knots == plan.transfer.lengths_fit
    assert knots.transfer_lengths == plan.transfer.lengths
    assert list(knots.lengths) == SHIPPED_LENGTHS
    assert list(knots.lengths_held_out) == [0.1326, 0.1765, 0.1836, 0.2745, 0.2856, 0.4902, 0.51, 0.9804, 1.02, 1.9608,
                                            2.04, 4.902, 5.1, 9.8039]

    # Each inset length is the knot's times or over 1 + inset, rounded to 0.1 nm.
    fit = plan.transfer.lengths_fit
    expected = [np.round(low * 1.02, 4) for low in fit[:-1]] + [np.round(high / 1.02, 4) for high in fit[1:]]
    assert sorted(knots.lengths_held_out) == sorted(expected)


def test_small_plan_knots_read():
    knots = plan_module.load(SMALL).knots
    assert (knots.inset, knots.vd, knots.vd_at_knots) == (0.02, (0.05, 0.15, 0.3, 1.2), (0.15, 0.3))
    assert knots.lengths == (0.13, 0.1326, 0.5, 0.9804, 1.0) and knots.lengths_held_out == (0.1326, 0.9804)


# The narrowest interval, 0.13 to 0.18 um, holds 0.1529 and 0.1531 um at an inset of 0.176 and 0.153 um twice at
# 0.1767. An inset of 0.1534 puts 0.1499 um next to the transfer's held-out 0.15 um, and 0.1538462 puts it on it.
@pytest.mark.parametrize("old, new, lengths", [
    ("inset = 0.02", "inset = 0.176", (0.1529, 0.1531)),
    ("inset = 0.02", "inset = 0.1534", (0.1499, 0.1561)),
    ("inset = 0.02", "inset = 1e-3", (0.1301, 0.1798)),
], ids=["narrowest interval just apart", "just off a transfer length", "small inset"])
def test_knots_just_inside_load(tmp_path, old, new, lengths):
    knots = plan_module.load(shipped_edited(tmp_path, old, new)).knots
    assert knots.lengths_held_out[:2] == lengths


KNOTS_WRONG = [
    ("inset = 0.02", "inset = 0", "[knots] inset must be positive"),
    ("inset = 0.02", "inset = -0.02", "[knots] inset must be positive"),
    ("inset = 0.02", "inset = 0.1767", "[knots] inset 0.1767 gives 0.153 and 0.153 um in the fit-length interval 0.13 "
     "to 0.18 um, which do not lie apart and strictly inside it"),
    ("inset = 0.02", "inset = 0.5", "[knots] inset 0.5 gives 0.195 and 0.12 um in the fit-length interval 0.13 to "
     "0.18 um, which do not lie apart and strictly inside it"),
    # At 0.1 nm a knot times 1 + 1e-4 rounds back onto the knot.
    ("inset = 0.02", "inset = 1e-4", "[knots] inset 0.0001 gives 0.13 and 0.18 um in the fit-length interval 0.13 "
     "to 0.18 um, which do not lie apart and strictly inside it"),
    ("inset = 0.02", "inset = 0.1538462", "[knots] inset length 0.15 um falls on a length of the transfer sweep"),
    ("vd = [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]", "vd = [0.05, 0.1, 0.15, 1.5001]",
     "[knots] vd 1.5001 V lies above the largest transfer drain bias 1.5 V"),
    ("vd = [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]", "vd = [0.05, 0.15, 0.1, 1.5]",
     "[knots] vd must be a non-empty ascending list"),
    ("vd = [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]", "vd = [0.05, 0.15, 0.15, 1.5]",
     "[knots] vd must be a non-empty ascending list"),
    ("vd = [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]", "vd = []",
     "[knots] vd must be a non-empty ascending list"),
    ("vd = [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]", "vd = [0, 0.15]", "[knots] vd must be positive"),
    ("vd = [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]", "vd = [0.05, 0.6, 1.5]",
     "[knots] vd holds no drain bias that the transfer sweep lacks, so the sweep at the knots would be empty"),
]


@pytest.mark.parametrize("old, new, message", KNOTS_WRONG, ids=[case[1] for case in KNOTS_WRONG])
def test_knots_just_past_a_limit_fails(tmp_path, old, new, message):
    path = shipped_edited(tmp_path, old, new)
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == f"{path}: {message}"


KNOTS_GARBLED = [
    ("inset = 0.02\n", "", "missing key ['inset'] at [knots]"),
    ("vd = [0.05, 0.15, 0.3, 1.2]\n", "", "missing key ['vd'] at [knots]"),
    ("inset = 0.02", 'inset = "0.02"', '[knots] inset: "0.02" is not a number'),
    ("inset = 0.02", "inset = inf", "[knots] inset: inf is not a finite number"),
    ("inset = 0.02", "inset = true", "[knots] inset: true is not a number"),
    ("vd = [0.05, 0.15, 0.3, 1.2]", 'vd = [0.05, "0.15", 0.3, 1.2]', '[knots] vd item 2: "0.15" is not a number'),
    ("vd = [0.05, 0.15, 0.3, 1.2]", "vd = 0.15", "[knots] vd: 0.15 is not a list of numbers"),
    ("inset = 0.02", "inset = 0.02\nlengths = [0.2]", "unknown key ['lengths'] at [knots]"),
]


@pytest.mark.parametrize("old, new, message", KNOTS_GARBLED, ids=[case[2] for case in KNOTS_GARBLED])
def test_knots_missing_or_garbled_key_fails(tmp_path, error_line, old, new, message):
    path = edited(tmp_path, old, new)
    refused(path, message, tmp_path, error_line)


def test_knots_table_missing_fails(tmp_path, error_line):
    text = open(SMALL).read()
    path = tmp_path / "plan.toml"
    path.write_text(text[:text.index("[knots]")] + text[text.index("[output]"):])
    refused(path, "missing key ['knots'] at top level", tmp_path, error_line)

    path = without_table(tmp_path, "[knots]", "knots = 0.02")
    with pytest.raises(PlanError) as raised:
        plan_module.load(path)
    assert str(raised.value) == f"{path}: knots: 0.02 is not a [knots] table"
