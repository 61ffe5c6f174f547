import csv
import os
from pathlib import Path

import pytest
from ngspice_op import operating_point

from caswing import cli
from caswing.cli import main

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"


# The session's run of the small plan (small_run in conftest.py) is made from a folder that is not the project's
# root, with the default build folder and an empty cache.

def test_run_from_another_folder(small_run):
    folder, run = small_run
    assert run.returncode == 0, run.stderr
    assert "report: build/report/index.md" in run.stdout.splitlines()
    assert (folder / "build" / "bench" / "level3.json").is_file()


def test_run_log_and_progress(small_run, small_build):
    _, run = small_run
    log = (small_build / "run.log").read_text().splitlines()
    assert [line for line in log if line in run.stdout.splitlines()] == run.stdout.splitlines()
    assert [line for line in log if line not in run.stdout.splitlines()] == run.stderr.splitlines()
    assert "integral_spread_mv = " in run.stdout and "order_faults = 0" in run.stdout
    assert "sweep: decks 80 done, 0 cached, 0 failed of 80" in log
    # The sections bench runs the transfer decks of the order temperature again, and finds them cached.
    # The devices bench finds its PSP decks in the cache too, and runs the compiled ones.
    assert (small_build / "progress.txt").read_text() == (
        "sweep: decks 80 done, 0 cached, 0 failed of 80\n"
        "leakage: decks 6 done, 0 cached, 0 failed of 6\n"
        "level3: decks 5 done, 0 cached, 0 failed of 5\n"
        "sections: decks 6 done, 6 cached, 0 failed of 6\n"
        "devices tt: decks 28 done, 14 cached, 0 failed of 28\n"
        "devices ff: decks 28 done, 14 cached, 0 failed of 28\n"
        "devices ss: decks 28 done, 14 cached, 0 failed of 28\n")


def test_each_stage_writes_its_own_folder(small_build):
    sweeps = sorted(path.name for path in (small_build / "sweeps").iterdir())
    assert len(sweeps) == 74
    for name in ("transfer-sg13_lv_nmos-tt-25.npz", "output-sg13_lv_pmos-ss-125.npz", "width-sg13_lv_nmos-ff-25.npz",
                 "body-sg13_lv_pmos-ff--40.npz", "cells-sg13_lv_nmos-ss-125.npz", "knots-sg13_lv_pmos-ff--40.npz",
                 "insets-sg13_lv_nmos-tt-25.npz"):
        assert name in sweeps
    assert "cells-sg13_lv_pmos-ff-25.npz" not in sweeps and "knots-sg13_lv_nmos-ss-25.npz" not in sweeps
    assert len([name for name in sweeps if name.startswith("knots-")]) == 6
    assert len([name for name in sweeps if name.startswith("insets-")]) == 6
    assert "capacitance-sg13_lv_pmos-ss-125.npz" in sweeps and "capacitance-sg13_lv_nmos-ff-25.npz" not in sweeps
    assert "body-sg13_lv_nmos-ff-25.npz" not in sweeps and "output-sg13_lv_nmos-ss-25.npz" not in sweeps
    tables = sorted(path.name for path in (small_build / "extract").iterdir())
    assert len(tables) == 32
    assert len([name for name in tables if name.startswith("thresholds-")]) == 26
    assert sorted(name for name in tables if not name.startswith("thresholds-")) == [
        f"series-{device}-{corner}.json" for device in ("sg13_lv_nmos", "sg13_lv_pmos")
        for corner in ("ff--40", "ss-125", "tt-25")]
    assert sorted(path.name for path in (small_build / "bench").iterdir()) == [
        "devices", "level3.json", "sections.json"]
    report = sorted(path.name for path in (small_build / "report").iterdir())
    assert [name for name in report if not name.endswith(".png")] == [
        "findings.csv", "index.md", "series.csv", "thresholds-body.csv", "thresholds-transfer.csv", "thresholds-width.csv"]
    assert len([name for name in report if name.endswith(".png")]) == 15 and "series_lines.png" in report
    assert "error_above.png" in report and "error_below.png" in report
    assert sorted(path.name for path in (small_build / "fit").iterdir() if path.suffix == ".json") == [
        "ff.json", "ss.json", "tt.json"]
    assert sorted(path.name for path in (small_build / "leakage").iterdir()) == ["ff.json", "ss.json", "tt.json"]


def rows(build):
    with open(build / "report" / "thresholds-transfer.csv", newline="") as handle:
        return {(row["device"], float(row["length_um"])): row for row in csv.DictReader(handle)
                if row["corner"] == "tt"}


def test_report_sections(small_build):
    index = (small_build / "report" / "index.md").read_text()
    for heading in ("#### sg13_lv_nmos, tt (mos_tt), 25 C, against length", "## Findings", "## Section order",
                    "## Series resistance", "#### Lines of sg13_lv_pmos, ss, 125 C",
                    "#### sg13_lv_pmos, ss (mos_ss), 125 C, against body bias", "## The level-3 check",
                    "Run: plan `small`", "| sg13_lv_pmos | tt | mos_tt | 25 | 1.2 |", "| integral function | ",
                    "![threshold transfer](threshold_transfer.png)", "`order_faults` = 0"):
        assert heading in index
    assert len(rows(small_build)) == 6


@pytest.mark.parametrize("device, length, sign", [("sg13_lv_nmos", 1.0, 1), ("sg13_lv_pmos", 0.13, -1)])
def test_constant_current_threshold_by_second_simulation(small_build, tmp_path, device, length, sign):
    # At the reported threshold a separate .op run must carry 100 nA x W/L. Log interpolation over the
    # small plan's 50 mV steps is good to about 4%.
    threshold = float(rows(small_build)[(device, length)]["constant_current_v"])
    current, _ = operating_point(tmp_path, device, length, sign * 0.05, sign * threshold)
    assert sign * current == pytest.approx(100e-9 / length, rel=0.06)


def test_missing_sweep_names_the_file(tmp_path, capsys):
    assert main(["extract", "--plan", str(SMALL), "--build", str(tmp_path)]) == 1
    assert "transfer-sg13_lv_nmos-tt-25.npz: sweep missing" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert main(["sweep", "--plan", str(SMALL), "--build", str(tmp_path), "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_report_needs_the_level3_results(small_build, tmp_path, capsys):
    build = tmp_path / "build"
    for folder in ("sweeps", "extract"):
        (build / folder).mkdir(parents=True)
        for path in (small_build / folder).iterdir():
            (build / folder / path.name).write_bytes(path.read_bytes())
    assert main(["report", "--plan", str(SMALL), "--build", str(build)]) == 1
    assert f"{build / 'bench' / 'level3.json'}: cannot read" in capsys.readouterr().err
    assert not (build / "report" / "index.md").exists()


def test_report_needs_every_extraction(small_build, tmp_path, capsys):
    build = tmp_path / "build"
    (build / "bench").mkdir(parents=True)
    (build / "bench" / "level3.json").write_bytes((small_build / "bench" / "level3.json").read_bytes())
    assert main(["report", "--plan", str(SMALL), "--build", str(build)]) == 1
    assert "thresholds-transfer-sg13_lv_nmos-tt-25.csv: cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("machine, held", [("x86_64", True), ("aarch64", False)])
def test_x86_hosts_alone_are_held_to_avx2_kernels(monkeypatch, machine, held):
    monkeypatch.delenv("OPENBLAS_CORETYPE", raising=False)
    monkeypatch.delenv("NPY_DISABLE_CPU_FEATURES", raising=False)
    monkeypatch.setattr(cli.platform, "machine", lambda: machine)
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    assert os.environ.get("OPENBLAS_CORETYPE") == ("Haswell" if held else None)
    assert ("AVX512F" in os.environ.get("NPY_DISABLE_CPU_FEATURES", "").split()) == held


def test_a_kernel_setting_of_the_environment_stands(monkeypatch):
    monkeypatch.setenv("OPENBLAS_CORETYPE", "Zen")
    monkeypatch.setattr(cli.platform, "machine", lambda: "x86_64")
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    assert os.environ["OPENBLAS_CORETYPE"] == "Zen"
