import json
import subprocess

import numpy as np
import pytest
from scipy.optimize import curve_fit

from caswing import level3
from caswing.level3 import RESISTANCES, Level3Result
from caswing.pool import parse_wrdata
from caswing.threshold import METHODS, ExtractionError


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    job_list = level3.jobs()
    results = {}
    for job in job_list:
        folder = tmp_path_factory.mktemp(job.name)
        (folder / "deck.sp").write_text(job.deck)
        run = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "ngspice.log"], cwd=folder, capture_output=True)
        assert run.returncode == 0, (folder / "ngspice.log").read_text()
        results[job.name] = parse_wrdata(folder / "out.txt", job.vectors, job.points)
    return job_list, results


def table(integral, linear):
    thresholds = {}
    for resistance, first, second in zip(RESISTANCES, integral, linear):
        thresholds[resistance] = {method: 0.45 for method in METHODS}
        thresholds[resistance]["integral_function"] = first
        thresholds[resistance]["linear_extrapolation"] = second
    return Level3Result(thresholds)


def test_integral_function_against_a_direct_fit(simulated):
    # Section 3.2 of the overview: Rm = Vd/Id = 1/(K (Vg - VT - Vd/2)) + R in the linear region, with the
    # Vd/2 that all our methods take off, fitted here directly on Rm well above the turn-on, with no integral.
    job_list, results = simulated
    result = level3.analyse_results(job_list, results)
    curve = results[level3.job_name(0)]
    vg, id = curve["scale"], curve[level3.VECTOR]
    above = vg >= 0.6
    (k, vt, r), _ = curve_fit(lambda v, k, vt, r: 1 / (k * (v - vt - 0.025)) + r, vg[above], 0.05 / id[above],
                              p0=(1e-3, 0.4, 0.0))
    assert 0.3 < vt < 0.6
    assert result.thresholds[0]["integral_function"] == pytest.approx(vt, abs=10e-3)


def test_every_method_at_every_resistance(simulated):
    result = level3.analyse_results(*simulated)
    assert sorted(result.thresholds) == sorted(RESISTANCES)
    for values in result.thresholds.values():
        assert list(values) == list(METHODS)
        assert all(isinstance(value, (float, ExtractionError)) for value in values.values())
    assert isinstance(result.integral_spread_mv, float)
    assert isinstance(result.linear_shift_mv, float)


def test_figures_on_a_hand_made_table():
    integral = [0.440, 0.443, 0.438, 0.441, 0.439]
    linear = [0.410, 0.405, 0.400, 0.390, 0.370]
    assert table(integral, linear).integral_spread_mv == pytest.approx(5.0)
    assert table(integral[::-1], linear).integral_spread_mv == pytest.approx(5.0)
    assert table(integral, linear).linear_shift_mv == pytest.approx(40.0)
    assert table(integral, linear[::-1]).linear_shift_mv == pytest.approx(-40.0)


@pytest.mark.parametrize("failed_at", RESISTANCES)
def test_failed_integral_extraction_raises(failed_at, capsys):
    integral = [0.440, 0.443, 0.438, 0.441, 0.439]
    integral[RESISTANCES.index(failed_at)] = ExtractionError("fit did not converge")
    result = table(integral, [0.41] * 5)
    with pytest.raises(ExtractionError, match="integral_function failed"):
        result.integral_spread_mv
    with pytest.raises(ExtractionError):
        level3.print_figures(result)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("failed_at", [0, 10e3])
def test_failed_linear_extraction_raises(failed_at):
    linear = [0.41] * 5
    linear[RESISTANCES.index(failed_at)] = ExtractionError("no peak")
    with pytest.raises(ExtractionError, match="linear_extrapolation failed"):
        table([0.44] * 5, linear).linear_shift_mv


def test_print_figures(capsys):
    level3.print_figures(table([0.440, 0.443, 0.438, 0.441, 0.439], [0.410, 0.405, 0.400, 0.390, 0.370]))
    assert capsys.readouterr().out == "integral_spread_mv = 5.00\nlinear_shift_mv = 40.00\n"


def test_jobs():
    job_list = level3.jobs()
    assert [job.name for job in job_list] == ["level3-r0", "level3-r10", "level3-r100", "level3-r1000",
                                              "level3-r10000"]
    for job, resistance in zip(job_list, RESISTANCES):
        assert job.labels == {"resistance_ohm": resistance}
        assert f"\n.param rseries = {resistance:g}\n" in job.deck
        assert job.deck.count(".param rseries") == 1
        assert job.vectors == ("@m1[id]",) and job.points == 101


def test_results_round_trip(tmp_path):
    result = table([0.440, 0.443, 0.438, 0.441, 0.439], [0.410, 0.405, 0.400, 0.390, 0.370])
    result.thresholds[100]["ratio"] = ExtractionError("window holds 2 points")
    level3.write_results(tmp_path / "level3.json", result)
    back = level3.read_results(tmp_path / "level3.json")
    assert back.thresholds[100]["ratio"].args == ("window holds 2 points",)
    del back.thresholds[100]["ratio"], result.thresholds[100]["ratio"]
    assert back.thresholds == result.thresholds
    data = json.loads((tmp_path / "level3.json").read_text())
    assert data["figures"] == {"integral_spread_mv": {"value": pytest.approx(5.0)},
                               "linear_shift_mv": {"value": pytest.approx(40.0)}}
    assert {"resistance_ohm": 100.0, "method": "ratio", "failed": "window holds 2 points"} in data["thresholds"]


def test_failed_figure_round_trip(tmp_path):
    integral = [0.440, ExtractionError("fit did not converge"), 0.438, 0.441, 0.439]
    level3.write_results(tmp_path / "level3.json", table(integral, [0.41] * 5))
    figures = json.loads((tmp_path / "level3.json").read_text())["figures"]
    assert figures["integral_spread_mv"] == {"failed": "integral_function failed at 10 Ohm: fit did not converge"}
    back = level3.read_results(tmp_path / "level3.json")
    with pytest.raises(ExtractionError, match="10 Ohm"):
        back.integral_spread_mv


GARBLED = {
    "no thresholds": "needs a thresholds list",
    "entry missing": "no integral_function at 10 kOhm",
    "entry twice": "constant_current at 0 Ohm appears twice",
    "unknown method": "threshold entry 4 names no known method",
    "unknown resistance": "threshold entry 4 names no known method and resistance",
    "threshold nan": "linear_extrapolation at 0 Ohm has neither a finite threshold_v",
    "threshold text": "linear_extrapolation at 0 Ohm has neither a finite threshold_v",
    "no threshold": "linear_extrapolation at 0 Ohm has neither a finite threshold_v",
    "figure off": "linear_shift_mv does not follow from the thresholds",
    "figure missing": "integral_spread_mv does not follow from the thresholds",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_results_fail(tmp_path, case):
    path = tmp_path / "level3.json"
    level3.write_results(path, table([0.440, 0.443, 0.438, 0.441, 0.439], [0.410, 0.405, 0.400, 0.390, 0.370]))
    data = json.loads(path.read_text())
    thresholds = data["thresholds"]
    if case == "no thresholds":
        del data["thresholds"]
    elif case == "entry missing":
        thresholds.pop()
    elif case == "entry twice":
        thresholds.append(dict(thresholds[0]))
    elif case == "unknown method":
        thresholds[3]["method"] = "peak"
    elif case == "unknown resistance":
        thresholds[3]["resistance_ohm"] = 20.0
    elif case == "threshold nan":
        thresholds[1]["threshold_v"] = float("nan")
    elif case == "threshold text":
        thresholds[1]["threshold_v"] = "0.41"
    elif case == "no threshold":
        del thresholds[1]["threshold_v"]
    elif case == "figure off":
        data["figures"]["linear_shift_mv"]["value"] += 0.1
    elif case == "figure missing":
        del data["figures"]["integral_spread_mv"]
    path.write_text(json.dumps(data))
    with pytest.raises(level3.BenchError, match=f"{path}: {GARBLED[case]}"):
        level3.read_results(path)


def test_missing_and_broken_results(tmp_path):
    with pytest.raises(level3.BenchError, match="level3.json: cannot read .*caswing bench level3"):
        level3.read_results(tmp_path / "level3.json")
    (tmp_path / "level3.json").write_text('{"thresholds": [')
    with pytest.raises(level3.BenchError, match="level3.json: not a level-3 result"):
        level3.read_results(tmp_path / "level3.json")


def test_analyse_needs_every_resistance():
    vg = np.linspace(0, 5, 101)
    curves = {resistance: (vg, np.exp(vg)) for resistance in RESISTANCES[:-1]}
    with pytest.raises(ExtractionError, match="10 kOhm"):
        level3.analyse(curves, 0.05)
