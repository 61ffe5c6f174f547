import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import curve_fit

from caswing import level3
from caswing.level3 import RESISTANCES, Level3Result
from caswing.pool import parse_wrdata
from caswing.threshold import METHODS, ExtractionError

DECK = Path(__file__).parent / "cases" / "level3_integral.sp"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    job_list = level3.jobs(DECK)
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
    assert "failed" in level3.table_markdown(result)


@pytest.mark.parametrize("failed_at", [0, 10e3])
def test_failed_linear_extraction_raises(failed_at):
    linear = [0.41] * 5
    linear[RESISTANCES.index(failed_at)] = ExtractionError("no peak")
    with pytest.raises(ExtractionError, match="linear_extrapolation failed"):
        table([0.44] * 5, linear).linear_shift_mv


def test_print_figures(capsys):
    level3.print_figures(table([0.440, 0.443, 0.438, 0.441, 0.439], [0.410, 0.405, 0.400, 0.390, 0.370]))
    assert capsys.readouterr().out == "integral_spread_mv = 5.00\nlinear_shift_mv = 40.00\n"


def test_table_markdown():
    text = level3.table_markdown(table([0.440, 0.443, 0.438, 0.441, 0.439], [0.41] * 5))
    rows = [line for line in text.splitlines() if line.startswith("| integral function")]
    assert rows == ["| integral function | 0.4400 | 0.4430 | 0.4380 | 0.4410 | 0.4390 | 0.44 |"]
    assert "| 10 kOhm |" in text


def test_jobs():
    job_list = level3.jobs(DECK)
    assert [job.name for job in job_list] == ["level3-r0", "level3-r10", "level3-r100", "level3-r1000",
                                              "level3-r10000"]
    for job, resistance in zip(job_list, ["0", "10", "100", "1000", "10000"]):
        assert f"\n.param rseries = {resistance}\n" in job.deck
        assert job.deck.count(".param rseries") == 1
        assert job.vectors == ("@m1[id]",) and job.points == 101


@pytest.mark.parametrize("line", ["", ".param rseries = 10\n", ".param rseries = 0\n.param rseries = 0\n"])
def test_jobs_refuse_a_deck_without_one_zero_line(tmp_path, line):
    text = DECK.read_text().replace(".param rseries = 0\n", line)
    (tmp_path / "deck.sp").write_text(text)
    with pytest.raises(level3.DeckError, match="rseries"):
        level3.jobs(tmp_path / "deck.sp")


def test_missing_deck():
    with pytest.raises(level3.DeckError, match="absent_deck.sp"):
        level3.jobs(DECK.with_name("absent_deck.sp"))


def test_analyse_needs_every_resistance():
    vg = np.linspace(0, 5, 101)
    curves = {resistance: (vg, np.exp(vg)) for resistance in RESISTANCES[:-1]}
    with pytest.raises(ExtractionError, match="10 kOhm"):
        level3.analyse(curves, 0.05)
