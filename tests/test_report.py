import csv
import re
import shutil
from pathlib import Path

import pytest

from caswing.cli import main

CASES = Path(__file__).parent / "cases"
SMALL = str(CASES / "plan_small.toml")
EXTRAPOLATED = str(CASES / "plan_extrapolated.toml")


@pytest.fixture(scope="module")
def reported(small_build, tmp_path_factory):
    build = tmp_path_factory.mktemp("report") / "build"
    for folder in ("sweeps", "extract", "bench"):
        shutil.copytree(small_build / folder, build / folder)
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 0
    return build / "report"


def findings(folder):
    with open(folder / "findings.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def test_order_faults_by_hand_from_the_report(reported):
    # Three on-currents as the report prints them, put in order by hand.
    index = (reported / "index.md").read_text()
    row = re.search(r"^\| sg13_lv_nmos \| on-current at Vg = Vd = 1.2 V \| ([0-9.]+) uA \| ([0-9.]+) uA \| "
                    r"([0-9.]+) uA \| (yes|no) \|$", index, re.M)
    ff, tt, ss = (float(value) for value in row.groups()[:3])
    assert ff > tt > ss and row.group(4) == "yes"
    faults = len(re.findall(r"^\| sg13_lv_(?:n|p)mos \| .* \| no \|$", index.split("## Section order")[1]
                            .split("## Threshold methods")[0], re.M))
    assert f"`order_faults` = {faults}" in index and faults == 0


def test_kit_inversion_at_low_drain_bias_is_found(reported):
    # At 0.13 um, Vd 50 mV and Vg 1.5 V the kit's typical section carries more current than its fast one.
    rows = [row for row in findings(reported) if row["kind"] == "corner_order" and row["device"] == "sg13_lv_nmos"
            and row["length_um"] == "0.13" and row["width_um"] == "1"
            and row["bias"].startswith("Vd 0.05 V, Vsb 0 V, Vg ") and row["bias"].endswith(" to 1.5 V")]
    assert len(rows) == 1, findings(reported)
    assert rows[0]["corner"] == "ff, tt, ss" and rows[0]["temp_c"] == "25"
    ff, tt, ss = (float(value) for value in re.findall(r"(?:ff|tt|ss) ([0-9.]+) uA", rows[0]["measured"]))
    assert tt > ff and tt > ss


def test_every_finding_names_its_place(reported):
    rows = findings(reported)
    assert {row["kind"] for row in rows} <= {"corner_order", "swing_not_monotone", "method_spread",
                                             "series_resistance"}
    assert sum(row["kind"] == "series_resistance" for row in rows) == 6
    for row in rows:
        assert all(row[name] for name in ("device", "corner", "temp_c", "length_um", "width_um", "bias", "rule",
                                          "measured")), row


def test_extrapolated_corners_are_marked(small_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(small_build / "bench", build / "bench")
    assert main(["sweep", "--plan", EXTRAPOLATED, "--build", str(build), "--jobs", "2",
                 "--cache", str(small_build / "cache")]) == 0
    assert main(["extract", "--plan", EXTRAPOLATED, "--build", str(build)]) == 0
    assert main(["report", "--plan", EXTRAPOLATED, "--build", str(build)]) == 0

    marked = [(row["device"], row["corner"], row["temp_c"]) for row in findings(build / "report")
              if row["kind"] == "extrapolated"]
    assert sorted(marked) == [("sg13_lv_nmos", "ff", "-41"), ("sg13_lv_nmos", "ss", "126"),
                              ("sg13_lv_pmos", "ff", "-41"), ("sg13_lv_pmos", "ss", "126")]
    index = (build / "report" / "index.md").read_text()
    assert "| sg13_lv_nmos | ss | mos_ss | 126 (extrapolated) | 1.08 |" in index
    assert "#### sg13_lv_pmos, ff (mos_ff), -41 C, extrapolated, against length" in index
    assert "#### sg13_lv_pmos, tt (mos_tt), 25 C, against length" in index
    assert "#### sg13_lv_pmos, ss (mos_ss), 25 C, against length" in index


def test_summary_groups_hold_every_row_of_the_table(reported):
    rows = findings(reported)
    section = (reported / "index.md").read_text().split("## Findings")[1].split("## Section order")[0]
    headings = re.findall(r"^#### (.+), (\d+) findings?(?: in (\d+) groups?)?$", section, re.M)
    assert [title for title, _, _ in headings] == [kind.replace("_", " ").capitalize() for kind in
                                                  ("corner_order", "swing_not_monotone", "method_spread",
                                                   "series_resistance") if any(row["kind"] == kind for row in rows)]
    for block, (title, total, groups) in zip(section.split("\n#### ")[1:], headings):
        kind = title.lower().replace(" ", "_")
        lines = [line for line in block.splitlines() if line.startswith("| sg13_lv_")]
        assert int(total) == sum(row["kind"] == kind for row in rows)
        if kind == "series_resistance":
            assert len(lines) == int(total) and groups == ""
            continue
        counts = [int(line.split(" | ")[6]) for line in lines]
        assert len(lines) == int(groups) and sum(counts) == int(total)
        assert len({tuple(line.split(" | ")[:3]) for line in lines}) == len(lines)
