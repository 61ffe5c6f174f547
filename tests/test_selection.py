import tomllib
from pathlib import Path

import pytest

from caswing import plan as plan_module
from caswing.kit import KitError, find_kit
from caswing.plan import Corner, PlanError
from caswing.selection import select

CASES = Path(__file__).parent / "cases"
LIMITS = Path(__file__).parent.parent / "signoff" / "caswing.limits.toml"

THREE_CORNERS = """
[[corner]]
name = "tt"
temp = 25
vdd = 1.2

[[corner]]
name = "ff"
temp = -40
vdd = 1.32

[[corner]]
name = "ss"
temp = 125
vdd = 1.08
"""


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def with_corners(tmp_path, corners: str) -> Path:
    text = (CASES / "plan_small.toml").read_text()
    start = text.index("[[corner]]")
    end = text.index("[[device]]")
    path = tmp_path / "plan.toml"
    path.write_text(text[:start] + corners.lstrip() + "\n" + text[end:])
    return path


def test_shipped_plan_agrees_with_signoff_corners(kit):
    signoff = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    plan = plan_module.load()
    for corner in select(plan, kit).corners:
        assert corner.name in signoff
        assert corner.temp == signoff[corner.name]["temp"]
        assert corner.vdd == signoff[corner.name]["vdd"]
        assert corner.section == "mos_" + signoff[corner.name]["process"]


def test_three_corners_make_three_records(kit, tmp_path):
    plan = plan_module.load(with_corners(tmp_path, THREE_CORNERS))
    selection = select(plan, kit)
    assert selection.corners == (Corner("tt", "mos_tt", 25.0, 1.2), Corner("ff", "mos_ff", -40.0, 1.32),
                                 Corner("ss", "mos_ss", 125.0, 1.08))
    assert [(corner.name, device.name) for corner, device in selection.slices()] == [
        ("tt", "sg13_lv_nmos"), ("tt", "sg13_lv_pmos"), ("ff", "sg13_lv_nmos"), ("ff", "sg13_lv_pmos"),
        ("ss", "sg13_lv_nmos"), ("ss", "sg13_lv_pmos")]


def test_selection_by_name(kit, tmp_path):
    plan = plan_module.load(with_corners(tmp_path, THREE_CORNERS))
    selection = select(plan, kit, ["ss", "ff"], ["sg13_lv_pmos"])
    assert [corner.name for corner in selection.corners] == ["ff", "ss"]
    assert [device.name for device in selection.devices] == ["sg13_lv_pmos"]
    with pytest.raises(PlanError, match="no corner sf"):
        select(plan, kit, ["sf"])
    with pytest.raises(PlanError, match="no device sg13_hv_nmos"):
        select(plan, kit, None, ["sg13_hv_nmos"])


def test_corner_without_supply_fails(tmp_path):
    with pytest.raises(PlanError, match=r"missing key \['vdd'\]"):
        plan_module.load(with_corners(tmp_path, '[[corner]]\nname = "tt"\ntemp = 25\n'))


def test_corner_unknown_to_the_kit_fails(kit, tmp_path):
    plan = plan_module.load(with_corners(tmp_path, '[[corner]]\nname = "sf"\ntemp = 25\nvdd = 1.2\n'))
    with pytest.raises(KitError, match=r"cornerMOSlv\.lib: no section for corner 'sf'"):
        select(plan, kit)
