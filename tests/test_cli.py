import csv

import pytest
from ngspice_op import operating_point

from caswing.cli import main

SMALL = "tests/cases/plan_small.toml"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("run") / "build"
    assert main(["run", "--plan", SMALL, "--build", str(build), "--jobs", "2"]) == 0
    return build


def rows(build):
    with open(build / "report" / "thresholds.csv", newline="") as handle:
        return {(row["device"], float(row["length_um"])): row for row in csv.DictReader(handle)}


def test_report_sections(built):
    index = (built / "report" / "index.md").read_text()
    for heading in ("### sg13_lv_nmos, tt (mos_tt), 25 C", "### sg13_lv_pmos, tt (mos_tt), 25 C",
                    "## The level-3 check", "Run: plan `small`"):
        assert heading in index
    assert len(rows(built)) == 6


@pytest.mark.parametrize("device, length, sign", [("sg13_lv_nmos", 1.0, 1), ("sg13_lv_pmos", 0.13, -1)])
def test_constant_current_threshold_by_second_simulation(built, tmp_path, device, length, sign):
    # At the reported threshold a separate .op run must carry 100 nA x W/L. Log interpolation over the
    # small plan's 50 mV steps is good to about 4%.
    threshold = float(rows(built)[(device, length)]["constant_current_v"])
    current, _ = operating_point(tmp_path, device, length, sign * 0.05, sign * threshold)
    assert sign * current == pytest.approx(100e-9 / length, rel=0.06)


def test_missing_sweep_names_the_file(tmp_path, capsys):
    assert main(["extract", "--plan", SMALL, "--build", str(tmp_path)]) == 1
    assert "transfer-sg13_lv_nmos-tt-25.npz: sweep missing" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert main(["sweep", "--plan", SMALL, "--build", str(tmp_path), "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err
