from pathlib import Path

import pytest

from caswing import plan as plan_module
from caswing.plan import PlanError, check_held_out_intervals

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"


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
