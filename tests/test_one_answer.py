import importlib.util
from pathlib import Path

import pytest

from caswing import judge
from caswing.cli import main
from misses import miss

FAST = str(Path(__file__).parent / "cases" / "plan_small_ff.toml")
SCRIPT = Path(__file__).resolve().parent.parent / "reports" / "one_answer.py"
spec = importlib.util.spec_from_file_location("one_answer", SCRIPT)
one_answer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(one_answer)

ABOVE = judge.AGREEMENT["above"]
BELOW = judge.AGREEMENT["below"]
RANGE_ABOVE = "range:sg13_lv_nmos/tt/L0.13-0.18/above"
RANGE_BELOW = "range:sg13_lv_pmos/tt/L0.13-0.18/below"


def answer(above=4.0, below=0.04, range_above=3.0, range_below=0.03, rows=("range:x/tt/L1-2/above",)):
    figures = {"nmos_above_pct": above, "nmos_below_dec": below, "pmos_above_pct": 3.5, "pmos_below_dec": 0.035}
    return one_answer.Answer(figures, {RANGE_ABOVE: range_above, RANGE_BELOW: range_below}, frozenset(rows), "")


@pytest.mark.parametrize("change, agrees", [
    (dict(above=4.0 + 0.99 * ABOVE), True),
    (dict(above=4.0 + 1.01 * ABOVE), False),
    (dict(above=4.0 - 1.01 * ABOVE), False),
    (dict(below=0.04 + 0.99 * BELOW), True),
    (dict(below=0.04 + 1.01 * BELOW), False),
    (dict(below=0.04 - 1.01 * BELOW), False),
    (dict(range_above=3.0 + 0.99 * ABOVE), True),
    (dict(range_above=3.0 + 1.01 * ABOVE), False),
    (dict(range_below=0.03 - 0.99 * BELOW), True),
    (dict(range_below=0.03 - 1.01 * BELOW), False),
])
def test_an_arm_agrees_within_the_tolerance_and_not_past_it(change, agrees):
    assert one_answer.compare(answer(), answer(**change)).agrees() is agrees


def test_the_largest_range_difference_is_found_in_either_order():
    first = one_answer.compare(answer(), answer(range_above=3.2))
    second = one_answer.compare(answer(range_above=3.2), answer())
    assert first.worst_range["above"] == pytest.approx((0.2, RANGE_ABOVE))
    assert second.worst_range["above"] == pytest.approx((0.2, RANGE_ABOVE))
    assert first.worst_range["below"] == (0.0, RANGE_BELOW)


def test_a_pending_row_added_or_dropped_disagrees():
    added = one_answer.compare(answer(), answer(rows=("range:x/tt/L1-2/above", "miss:bound/x/tt/a2")))
    dropped = one_answer.compare(answer(), answer(rows=()))
    assert added.rows_added == ("miss:bound/x/tt/a2",) and not added.agrees()
    assert dropped.rows_dropped == ("range:x/tt/L1-2/above",) and not dropped.agrees()


def test_a_figure_or_range_that_one_arm_lacks_fails():
    lacking = answer()
    del lacking.figures["pmos_below_dec"]
    with pytest.raises(one_answer.OneAnswerError, match="pmos_below_dec"):
        one_answer.compare(answer(), lacking)
    lacking = answer()
    del lacking.worst[RANGE_BELOW]
    with pytest.raises(one_answer.OneAnswerError, match="judged by one arm only"):
        one_answer.compare(answer(), lacking)


def test_a_build_without_sweeps_fails_naming_the_file(tmp_path, capsys):
    assert one_answer.main(["--build", str(tmp_path), "--folder", str(tmp_path / "arms")]) == 2
    assert f"{tmp_path / 'sweeps'}: missing" in capsys.readouterr().err


def test_fit_seconds_needs_the_fit_lines():
    assert one_answer.fit_seconds(["fit: a at tt, 10 evaluations, 2 points left to the leakage, 1.5 s of CPU",
                                   "fit: b at tt, 10 evaluations, 0 points left to the leakage, 2.0 s of CPU"]) == 3.5
    with pytest.raises(one_answer.OneAnswerError, match="no CPU time"):
        one_answer.fit_seconds(["fit: garbled"])


@pytest.fixture(scope="module")
def fast_build(tmp_path_factory):
    # The test plan at its fast corner alone, since each of the four arms fits it
    build = tmp_path_factory.mktemp("fast") / "build"
    assert main(["sweep", "--plan", FAST, "--build", str(build), "--jobs", "2"]) == 0
    assert main(["leakage", "--plan", FAST, "--build", str(build), "--jobs", "2"]) == 0
    return build


# The test plan's two fit lengths leave its fit far from PSP (95% above threshold), and there a start moved by one
# part in 10^4 moves the worst PMOS error below threshold by more than t on the AMD EPYC host and by less on the
# Intel Xeon host, so the case is listed without strict.
@miss("miss:one_answer_test_plan",
      "on the test plan at ff the start arm moves pmos_below_dec from 1.91068 to 1.90882 decades, 0.0019 decade "
      "against t = 0.001, on the AMD EPYC host; on the Intel Xeon host (AVX-512, kernels held to AVX2) the four "
      "arms agree within t, so the case differs from host to host and is listed without strict", strict=False)
def test_the_four_arms_give_one_answer_on_the_test_plan(fast_build, tmp_path, capsys):
    status = one_answer.main(["--plan", FAST, "--build", str(fast_build), "--folder", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 0, output
    for arm in one_answer.PRELUDES:
        assert f"| {arm} |" in output
