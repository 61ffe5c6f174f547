import csv
import dataclasses
from itertools import permutations

import numpy as np
import pytest

from caswing.findings import (KINDS, MEASURES, RULES, Finding, FindingError, OrderRun, count_order_faults, counts,
                              extrapolated, group, not_monotone, order_runs, out_of_order, spread_past, write_csv)

THRESHOLDS = ("ff", "tt", "ss")
CURRENTS = ("ss", "tt", "ff")
GATES = np.round(0.8 + 0.1 * np.arange(8), 10)


def finding(kind="corner_order") -> Finding:
    return Finding(kind=kind, device="sg13_lv_nmos", corner="ff, tt, ss", temp_c=25.0, length_um="0.13",
                   width_um="1", bias="Vd 0.05 V, Vsb 0 V, Vg 1.43 to 1.5 V", rule=RULES["corner_order"],
                   measured="ff 89.4 uA, tt 91.6 uA, ss 89.9 uA at Vg 1.5 V")


# corner order

THRESHOLD_POINTS = [
    {"ff": 0.40, "tt": 0.45, "ss": 0.50},
    {"ff": 0.46, "tt": 0.45, "ss": 0.50},
    {"ff": 0.40, "tt": 0.51, "ss": 0.50},
    {"ff": 0.50, "tt": 0.45, "ss": 0.40},
]

# The second NMOS point is the kit at 0.13 um, 25 C, Vd 50 mV and Vg 1.5 V.
NMOS_CURRENTS = [
    {"ss": 60e-6, "tt": 70e-6, "ff": 80e-6},
    {"ss": 89.9e-6, "tt": 91.6e-6, "ff": 89.4e-6},
    {"ss": 80e-6, "tt": 70e-6, "ff": 60e-6},
]

PMOS_CURRENTS = [
    {"ss": 20e-6, "tt": 25e-6, "ff": 31e-6},
    {"ss": 26e-6, "tt": 25e-6, "ff": 31e-6},
    {"ss": 20e-6, "tt": 25e-6, "ff": 24e-6},
    {"ss": 20e-6, "tt": 20e-6, "ff": 20e-6},
]


@pytest.mark.parametrize("permutation", list(permutations(THRESHOLDS)))
@pytest.mark.parametrize("points, order, faults", [
    (THRESHOLD_POINTS, THRESHOLDS, 3),
    (NMOS_CURRENTS, CURRENTS, 2),
    (PMOS_CURRENTS, CURRENTS, 2),
], ids=["thresholds", "nmos currents", "pmos currents"])
def test_order_faults_in_every_insertion_order(points, order, faults, permutation):
    reordered = [{corner: point[corner] for corner in permutation} for point in points]
    assert count_order_faults(reordered, order) == faults


def test_equal_values_are_in_order():
    assert not out_of_order({"ff": 0.45, "tt": 0.45, "ss": 0.45}, THRESHOLDS)
    assert not out_of_order({"ss": 70e-6, "tt": 70e-6, "ff": 80e-6}, CURRENTS)


def test_missing_corner_raises_with_its_name():
    with pytest.raises(FindingError, match="corner tt missing"):
        out_of_order({"ff": 0.40, "ss": 0.50}, THRESHOLDS)


@pytest.mark.parametrize("values", [
    {"ff": 0.40, "tt": np.nan, "ss": 0.50},
    {"ff": 0.40, "tt": np.inf, "ss": 0.50},
    {"ff": 0.40, "tt": "0.45", "ss": 0.50},
    {"ff": 0.40, "tt": None, "ss": 0.50},
    {"ff": 0.40, "tt": 0.45, "ss": 0.50, "fs": 0.47},
], ids=["nan", "inf", "text", "none", "extra corner"])
def test_garbled_corner_values_raise(values):
    with pytest.raises(FindingError):
        out_of_order(values, THRESHOLDS)


# runs of out-of-order gate points

def in_order_currents() -> dict[str, np.ndarray]:
    return {"ss": np.full(len(GATES), 60e-6), "tt": np.full(len(GATES), 70e-6), "ff": np.full(len(GATES), 80e-6)}


def test_run_in_the_middle():
    currents = in_order_currents()
    currents["ff"][3:5] = 65e-6
    assert order_runs(GATES, currents, CURRENTS) == [OrderRun(first=3, last=4, worst=3)]


def test_run_at_the_last_point():
    currents = in_order_currents()
    currents["tt"][7] = 85e-6
    assert order_runs(GATES, currents, CURRENTS) == [OrderRun(first=7, last=7, worst=7)]


def test_point_under_the_floor_splits_a_run():
    currents = in_order_currents()
    currents["ff"][2:7] = 65e-6
    currents["ss"][4] = 5e-12
    assert order_runs(GATES, currents, CURRENTS) == [OrderRun(2, 3, 2), OrderRun(5, 6, 5)]


@pytest.mark.parametrize("violations", [
    [(100e-6, 90e-6), (20e-6, 16e-6)],
    [(20e-6, 16e-6), (100e-6, 90e-6)],
])
def test_worst_point_is_the_largest_relative_fall(violations):
    # tt above ff by 10 uA (10%) at one point and by 4 uA (20%) at the other, so amperes would pick wrongly.
    currents = in_order_currents()
    for index, (tt, ff) in enumerate(violations, 3):
        currents["ss"][index], currents["tt"][index], currents["ff"][index] = 10e-6, tt, ff
    worst = 3 + violations.index((20e-6, 16e-6))
    assert order_runs(GATES, currents, CURRENTS) == [OrderRun(first=3, last=4, worst=worst)]


@pytest.mark.parametrize("case", ["unequal", "descending", "repeated gate", "nan", "missing corner"])
def test_garbled_gate_points_raise(case):
    gates, currents = GATES, in_order_currents()
    if case == "unequal":
        currents["tt"] = currents["tt"][:-1]
    elif case == "descending":
        gates = GATES[::-1]
    elif case == "repeated gate":
        gates = np.where(GATES == 1.0, 0.9, GATES)
    elif case == "nan":
        currents["ff"][5] = np.nan
    elif case == "missing corner":
        del currents["tt"]
    with pytest.raises(FindingError):
        order_runs(gates, currents, CURRENTS)


# swing monotone in length

def given(lengths, values, descending):
    if descending:
        return lengths[::-1], values[::-1]
    return lengths, values


@pytest.mark.parametrize("descending", [False, True])
def test_rise_and_fall_just_past_the_step(descending):
    assert not_monotone(*given([0.13, 1, 10], [1.30, 1.3201, 1.30], descending)) == (0.13, 1, 10)


@pytest.mark.parametrize("descending", [False, True])
def test_rise_and_fall_just_under_the_step(descending):
    assert not_monotone(*given([0.13, 1, 10], [1.30, 1.3199, 1.30], descending)) is None


@pytest.mark.parametrize("descending", [False, True])
def test_rise_and_fall_of_exactly_the_step(descending):
    # 1.32 - 1.30 is a little over 0.02 in binary.
    assert not_monotone(*given([0.13, 1, 10], [1.30, 1.32, 1.30], descending)) is None


@pytest.mark.parametrize("descending", [False, True])
def test_dip_that_falls_and_rises_again(descending):
    assert not_monotone(*given([0.13, 1, 10], [1.30, 1.2799, 1.30], descending)) == (0.13, 1, 10)


@pytest.mark.parametrize("values, expected", [
    ([1.30, 1.33, 1.31, 1.29, 1.35, 1.28], (0.5, 1, 2)),
    ([1.28, 1.35, 1.29, 1.31, 1.33, 1.30], (0.13, 0.18, 0.28)),
])
def test_largest_of_two_excursions(values, expected):
    assert not_monotone([0.13, 0.18, 0.28, 0.5, 1, 2], values) == expected


def test_first_of_two_equal_excursions():
    assert not_monotone([0.13, 0.18, 0.28, 0.5, 1], [1.30, 1.33, 1.30, 1.33, 1.30]) == (0.13, 0.18, 0.28)


@pytest.mark.parametrize("lengths, values", [
    ([0.13, 1, 1], [1.30, 1.33, 1.30]),
    ([0.13, 1, 10], [1.30, 1.33]),
    ([0.13, 1], [1.30, 1.33]),
    ([0.13, 1, 10], [1.30, np.nan, 1.30]),
    ([0.13, np.inf, 10], [1.30, 1.33, 1.30]),
    ([0.13, 1, 10], [1.30, "1.33", 1.30]),
    (None, [1.30, 1.33, 1.30]),
], ids=["repeated length", "unequal", "two points", "nan", "inf length", "text", "none"])
def test_garbled_swing_series_raises(lengths, values):
    with pytest.raises(FindingError):
        not_monotone(lengths, values)


# method spread

@pytest.mark.parametrize("spread_mv, past", [(100.1, True), (99.9, False), (100.0, False)])
def test_spread_against_the_stated_spread(spread_mv, past):
    assert spread_past(spread_mv, 100.0) is past


@pytest.mark.parametrize("spread_mv, stated_mv", [(np.nan, 100.0), (-1.0, 100.0), (50.0, np.inf), (50.0, -100.0)])
def test_garbled_spread_raises(spread_mv, stated_mv):
    with pytest.raises(FindingError):
        spread_past(spread_mv, stated_mv)


# extrapolated

@pytest.mark.parametrize("temp_c, outside", [(126.0, True), (-41.0, True), (125.0, False), (-40.0, False)])
def test_extrapolated_outside_the_characterised_range(temp_c, outside):
    assert extrapolated(temp_c) is outside


def test_extrapolated_nan_raises():
    with pytest.raises(FindingError):
        extrapolated(np.nan)


# record, table and counts

def test_rules_cover_every_kind():
    assert list(RULES) == list(KINDS)
    assert "100 mV" in RULES["method_spread"].format(100.0)


def test_unknown_kind_raises():
    with pytest.raises(FindingError, match="nokind"):
        finding("nokind")


def test_write_csv_reads_back(tmp_path):
    path = tmp_path / "report" / "findings.csv"
    write_csv(path, [finding(), dataclasses.replace(finding(), value=2.4017)])
    assert path.read_text().splitlines()[0] == "kind,device,corner,temp_c,length_um,width_um,bias,rule,measured,value"
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    first = {"kind": "corner_order", "device": "sg13_lv_nmos", "corner": "ff, tt, ss", "temp_c": "25",
             "length_um": "0.13", "width_um": "1", "bias": "Vd 0.05 V, Vsb 0 V, Vg 1.43 to 1.5 V",
             "rule": RULES["corner_order"], "measured": "ff 89.4 uA, tt 91.6 uA, ss 89.9 uA at Vg 1.5 V", "value": ""}
    assert rows == [first, {**first, "value": "2.4017"}]


def test_counts_hold_every_kind_in_order():
    result = counts([finding("method_spread"), finding("extrapolated"), finding("method_spread")])
    assert list(result.items()) == [("corner_order", 0), ("swing_not_monotone", 0), ("method_spread", 2),
                                    ("series_resistance", 0), ("model_misses", 0), ("extrapolated", 1)]


# Findings of sweeps and extraction rows

from caswing import findings as findings_module  # noqa: E402
from caswing.extract import FAILED  # noqa: E402
from caswing.sweep import Sweep  # noqa: E402

VG = np.round(np.arange(7) * 0.25, 10)


def order_sweep(corner, currents, temp=25.0):
    curves = np.array(currents, dtype=float).reshape(1, 1, 1, len(VG))
    return Sweep(kind="transfer", device="sg13_lv_nmos", polarity="n", corner=corner, section=f"mos_{corner}",
                 temp=temp, vg=VG, vd=np.array([0.05]), vsb=np.zeros(1), lengths=np.array([0.13]),
                 widths=np.array([1.0]), held_out=np.zeros(1, bool), vd_held_out=np.zeros(1, bool),
                 vsb_held_out=np.zeros(1, bool), id=curves, vth_psp=np.full_like(curves, 0.4))


def row(corner, threshold="0.4500", **fields):
    base = {"device": "sg13_lv_nmos", "corner": corner, "section": f"mos_{corner}", "temp_c": "25",
            "sweep": "transfer", "length_um": "0.13", "width_um": "1", "vsb_v": "0", "held_out": "no",
            "vd_v": "0.05", "constant_current_v": threshold, "n": "1.3000", "spread_mv": "50.0",
            "linear_extrapolation_v": "0.5", "second_derivative_v": "0.5", "ratio_v": "0.6",
            "integral_function_v": "0.5", "failed": ""}
    base.update(fields)
    return base


def faulty_corners():
    # Currents in order but for ff at the last two gate points, and thresholds with tt above ss.
    ff = [1e-9, 1e-8, 1e-7, 1e-6, 1e-5, 0.8e-4, 0.8e-4]
    tt = [0.5e-9, 0.5e-8, 0.5e-7, 0.5e-6, 0.5e-5, 0.9e-4, 0.9e-4]
    ss = [0.2e-9, 0.2e-8, 0.2e-7, 0.2e-6, 0.2e-5, 0.7e-4, 0.7e-4]
    sweeps = {name: order_sweep(name, currents) for name, currents in zip(THRESHOLDS, (ff, tt, ss))}
    rows = {"ff": [row("ff", "0.4000")], "tt": [row("tt", "0.5200")], "ss": [row("ss", "0.5100")]}
    return sweeps, rows


def test_corner_order_of_sweeps():
    sweeps, rows = faulty_corners()
    found = findings_module.corner_order(sweeps, rows, THRESHOLDS)
    assert [f.bias for f in found] == ["Vd 0.05 V, Vsb 0 V", "Vd 0.05 V, Vsb 0 V, Vg 1.25 to 1.5 V"]
    assert found[0].measured == "constant-current threshold ff 400.0 mV, tt 520.0 mV, ss 510.0 mV"
    assert found[1].measured == "drain current ff 80 uA, tt 90 uA, ss 70 uA at Vg 1.25 V"


def test_corner_order_skips_a_failed_threshold_and_refuses_other_grids():
    currents = [1e-9 * 10 ** k for k in range(7)]
    sweeps = {name: order_sweep(name, currents) for name in THRESHOLDS}
    rows = {"ff": [row("ff", FAILED, failed="constant_current: no crossing")], "tt": [row("tt", "0.5200")],
            "ss": [row("ss", "0.5100")]}
    assert findings_module.corner_order(sweeps, rows, THRESHOLDS) == []
    sweeps["ss"] = order_sweep("ss", currents, temp=125.0)
    with pytest.raises(FindingError, match="differ in kind, temperature or grid between ff and ss"):
        findings_module.corner_order(sweeps, rows, THRESHOLDS)


def test_swing_rows_in_length_order():
    values = {"0.13": "1.3000", "0.5": "1.2700", "1": "1.3100", "10": "1.2000"}
    rows = [row("tt", length_um=length, n=n) for length, n in reversed(values.items())]
    found = findings_module.swing_not_monotone(rows, [0.05])
    assert [(f.length_um, f.measured) for f in found] == [("0.5, 1, 10", "n 1.2700, 1.3100, 1.2000")]
    # Without the point at 1 um the series falls all the way.
    rows[1]["n"] = FAILED
    assert rows[1]["length_um"] == "1" and findings_module.swing_not_monotone(rows, [0.05]) == []


def test_method_spread_rows():
    rows = [row("tt", spread_mv="100.1"), row("tt", spread_mv="100.0"), row("tt", spread_mv=FAILED, failed="x")]
    found = findings_module.method_spread(rows, 100)
    assert len(found) == 1 and found[0].measured.startswith("spread 100.1 mV")
    assert found[0].rule == "The five thresholds of one curve spread by no more than 100 mV."


def test_extrapolated_slices():
    found = findings_module.extrapolated_slices([("sg13_lv_nmos", "tt", 25.0), ("sg13_lv_nmos", "ss", 126.0),
                                                 ("sg13_lv_pmos", "ff", -41.0), ("sg13_lv_pmos", "ff", -40.0)])
    assert [(f.corner, f.temp_c) for f in found] == [("ss", 126.0), ("ff", -41.0)]


def series_result(resistance: float, shift: float = 200.0, common: bool = True):
    from caswing.series import USED, Line, OwnResistance, Regression, SeriesResult
    lines = tuple(Line(vg, 1e-6, 3e-3, 1e-4, 0.99999, 0.001, USED) for vg in (0.6, 0.7, 0.8))
    plain = Regression(lines, -0.16, resistance if common else float("nan"), 0.002 if common else float("nan"))
    added = Regression(lines, -0.16, resistance + shift if common else float("nan"), 0.002)
    own = OwnResistance("sg13g2_lv_nmos_rsw1", 0.72, (1.0, 10.0), (0.6, 0.7, 0.8),
                        ((96.0, 94.0, 92.0), (96.0, 94.0, 92.0)), (0.6, 0.7, 0.8))
    return SeriesResult("sg13_lv_nmos", "tt", 25.0, plain, added, 100.0, (1.0, 2.0, 5.0, 10.0), 1.0,
                        (0.0053, 0.05), (0.72e-6, 2.01e-6), 0.0572, own)


def test_series_finding_says_when_the_resistance_is_negative():
    negative = findings_module.series_resistance(series_result(-259.4), 3, 0.01)
    assert negative.kind == "series_resistance" and negative.length_um == "1, 2, 5, 10"
    assert "Rs + Rd -259.4 ohm" not in negative.measured and "meet at -259.4 ohm" in negative.measured
    assert negative.measured.startswith("the regression misses PSP's own Rs + Rd")
    assert "57.2 mV higher at 1 um than at 10 um" in negative.measured
    positive = findings_module.series_resistance(series_result(94.0), 3, 0.01)
    assert "Rs + Rd 94.0 ohm" in positive.measured and "misses" not in positive.measured


@pytest.mark.parametrize("shift, word", [(189.9, "outside"), (190.1, "within"), (209.9, "within"),
                                         (210.1, "outside")])
def test_series_finding_judges_the_shift_at_five_percent(shift, word):
    found = findings_module.series_resistance(series_result(94.0, shift), 3, 0.01)
    assert f"({word} 5% of 200 ohm)" in found.measured


def test_series_finding_without_a_common_point():
    found = findings_module.series_resistance(series_result(94.0, common=False), 3, 0.01)
    assert found.measured.startswith("no common intersection: no 3 neighbouring lines")
    assert "ohm added" not in found.measured


# Values of the findings

def test_corner_order_values_are_the_largest_fall_in_percent():
    sweeps, rows = faulty_corners()
    threshold_fault, current_fault = findings_module.corner_order(sweeps, rows, THRESHOLDS)
    assert threshold_fault.value == pytest.approx(100 * 0.01 / 0.52)
    assert current_fault.value == pytest.approx(100 * 10 / 90)


@pytest.mark.parametrize("values, fall", [([0.50, 0.45, 0.44], 10.0), ([0.46, 0.45, 0.40], 100 * 0.05 / 0.45)],
                         ids=["larger first", "larger last"])
def test_largest_fall_of_two(values, fall):
    assert findings_module._largest_fall(values) == pytest.approx(fall)


def test_swing_method_spread_and_extrapolated_values():
    values = {"0.13": "1.3000", "0.5": "1.2700", "1": "1.3100", "10": "1.2000"}
    rows = [row("tt", length_um=length, n=n) for length, n in values.items()]
    assert findings_module.swing_not_monotone(rows, [0.05])[0].value == pytest.approx(0.04)
    assert findings_module.method_spread([row("tt", spread_mv="100.1")], 100)[0].value == 100.1
    found = findings_module.extrapolated_slices([("sg13_lv_nmos", "ss", 126.5), ("sg13_lv_pmos", "ff", -43.0)])
    assert [f.value for f in found] == [1.5, 3.0]


# Groups

def spread(value, length="1", width="1", vd="0.05", vsb="0", corner="tt", temp=25.0, stated=100, device="sg13_lv_nmos"):
    return Finding("method_spread", device, corner, temp, length, width, f"Vd {vd} V, Vsb {vsb} V",
                   RULES["method_spread"].format(stated), f"spread {value:.1f} mV", value)


@pytest.mark.parametrize("values", [(150.0, 180.0, 120.0), (120.0, 180.0, 150.0), (180.0, 150.0, 120.0),
                                    (120.0, 150.0, 180.0)])
def test_group_picks_the_largest_in_any_order(values):
    found = [spread(value, length=length) for value, length in zip(values, ("0.5", "1", "2"))]
    (only,) = group(found)
    assert only.largest == 180.0 and only.worst is found[values.index(180.0)] and only.count == 3


def test_group_picks_the_first_of_two_equal_values():
    found = [spread(180.0, length="2"), spread(180.0, length="0.5")]
    assert group(found)[0].worst is found[0]


def test_group_ranges_of_unsorted_findings():
    found = [spread(150.0, length="10", vd="1.2", vsb="0.6"), spread(160.0, length="0.13", width="0.42"),
             spread(170.0, length="1", width="1.12", vsb="0.3")]
    (only,) = group(found)
    assert (only.lengths, only.widths, only.bias) == ("0.13 to 10", "0.42 to 1.12", "Vd 0.05 to 1.2 V, Vsb 0 to 0.6 V")


def test_group_ranges_of_length_lists_and_gate_runs():
    swing = [Finding("swing_not_monotone", "sg13_lv_pmos", "ss", 125.0, lengths, "1", f"Vd {vd} V, Vsb 0 V",
                     RULES["swing_not_monotone"], "n", value)
             for lengths, vd, value in (("0.13, 1.4, 10", "0.3", 0.07), ("0.18, 0.7, 5", "1.5", 0.03))]
    order = [Finding("corner_order", "sg13_lv_nmos", "ff, tt, ss", 25.0, "0.13", "1",
                     f"Vd 0.05 V, Vsb 0 V, Vg {gates} V", RULES["corner_order"], "drain current", value)
             for gates, value in (("1.4 to 1.5", 1.1), ("1.34 to 1.45", 2.5))]
    swing_group, order_group = group(swing + order)
    assert (swing_group.lengths, swing_group.bias) == ("0.13 to 10", "Vd 0.3 to 1.5 V, Vsb 0 V")
    assert order_group.bias == "Vd 0.05 V, Vsb 0 V, Vg 1.34 to 1.5 V" and order_group.largest == 2.5


def test_groups_split_by_device_corner_temperature_and_rule():
    found = [spread(150.0), spread(150.0, corner="ff", temp=-40.0), spread(150.0, corner="ff", temp=25.0),
             spread(150.0, device="sg13_lv_pmos"), spread(150.0, stated=120), spread(160.0, length="2")]
    assert [g.count for g in group(found)] == [2, 1, 1, 1, 1]


def test_series_findings_stay_one_a_group():
    found = [dataclasses.replace(finding("series_resistance"), measured=text) for text in ("dL 0.1 um", "dL 0.2 um")]
    assert [(g.count, g.largest, g.worst.measured) for g in group(found)] == [(1, None, "dL 0.1 um"),
                                                                              (1, None, "dL 0.2 um")]


@pytest.mark.parametrize("value", ["163.0", np.nan, np.inf, True], ids=["text", "nan", "inf", "bool"])
def test_garbled_value_fails_in_one_line(value):
    with pytest.raises(FindingError) as raised:
        Finding(**{**dataclasses.asdict(spread(163.0)), "value": value})
    assert "\n" not in str(raised.value)
    assert str(raised.value).startswith("method_spread finding of sg13_lv_nmos, tt, 25 C: value")


def test_missing_value_fails_in_one_line():
    found = [spread(150.0), dataclasses.replace(spread(150.0, length="2", vd="1.2"), value=None)]
    with pytest.raises(FindingError) as raised:
        group(found)
    assert str(raised.value) == ("method_spread finding of sg13_lv_nmos, tt, 25 C, L 2 um, W 1 um, Vd 1.2 V, "
                                 "Vsb 0 V: value missing")


@pytest.mark.parametrize("field, text, message", [
    ("length_um", "0.13 um", "length_um '0.13 um' is not a list of numbers"),
    ("width_um", "", "width_um '' is not a list of numbers"),
    ("bias", "Vd low V, Vsb 0 V", "bias 'Vd low V, Vsb 0 V' is not a list of name, value and unit"),
    ("bias", "Vd 0.05 mV, Vsb 0 V", "Vd in mV against V in another finding"),
], ids=["length", "empty width", "bias", "unit"])
def test_garbled_place_fails_in_one_line(field, text, message):
    found = [spread(150.0), dataclasses.replace(spread(160.0), **{field: text})]
    with pytest.raises(FindingError) as raised:
        group(found)
    assert str(raised.value) == f"method_spread finding of sg13_lv_nmos, tt, 25 C: {message}"


def test_group_counts_equal_the_rows_of_the_table(tmp_path):
    found = [spread(150.0), finding(), spread(160.0, length="2"), finding("series_resistance"),
             dataclasses.replace(finding(), length_um="0.15", value=1.2), spread(170.0, corner="ss", temp=125.0),
             finding("series_resistance"),
             Finding("extrapolated", "sg13_lv_nmos", "ss", 126.0, "all", "all", "all", RULES["extrapolated"],
                     "126 C", 1.0)]
    found[1] = dataclasses.replace(found[1], value=2.4)
    path = tmp_path / "findings.csv"
    write_csv(path, found)
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    groups = group(found)
    assert sum(g.count for g in groups) == len(rows) == 8
    for kind in KINDS:
        assert sum(g.count for g in groups if g.kind == kind) == sum(r["kind"] == kind for r in rows)
    assert [(g.kind, g.count) for g in groups] == [("method_spread", 2), ("corner_order", 2),
                                                   ("series_resistance", 1), ("method_spread", 1),
                                                   ("series_resistance", 1), ("extrapolated", 1)]
    assert groups[5].lengths == groups[5].bias == "all" and groups[5].worst.place == "all"


def test_every_kind_has_a_measure_entry():
    assert list(MEASURES) == list(KINDS)


# Model misses

import fit_records  # noqa: E402

from caswing import judge  # noqa: E402


def test_one_finding_for_each_range_that_misses():
    judgement = fit_records.judgement()
    found = findings_module.model_misses(judgement, 25.0)
    assert [one.key() for one in judgement.misses()] == ["range:sg13_lv_nmos/tt/L0.13-0.35/above"]
    (only,) = found
    assert (only.kind, only.device, only.corner, only.temp_c) == ("model_misses", "sg13_lv_nmos", "tt", 25.0)
    assert (only.length_um, only.width_um, only.bias) == ("0.13 to 0.35", "1", "Vgs 1 V, Vds 0.05 V, Vsb 0 V")
    assert only.rule == findings_module.MISS_RULES["above"]
    # The worst of 8%, 3% and 7.5% by hand, from the first point of the hand-made set
    assert only.value == pytest.approx(100 * abs(2.16e-5 / 2.0e-5 - 1), rel=1e-12)
    assert only.measured.startswith("worst error 8.000% against 5% above threshold in L 0.13 to 0.35 um, at "
                                    "sg13_lv_nmos L 0.15 um W 1 um Vgs 1 V Vds 0.05 V Vsb 0 V tt (transfer sweep)")
    assert only.measured.endswith("pending row range:sg13_lv_nmos/tt/L0.13-0.35/above")


def test_no_finding_where_every_range_meets_or_is_not_judged():
    judgement = fit_records.judgement()
    kept = tuple(dataclasses.replace(one, worst_error=4.0, worst=dataclasses.replace(one.worst, error=4.0),
                                     status=judge.MEETS) if one.status == judge.MISSES else one
                 for one in judgement.ranges)
    assert findings_module.model_misses(dataclasses.replace(judgement, ranges=kept), 25.0) == []


def missed(low, high, region, error):
    unit = "%" if region == "above" else " dec"
    return Finding("model_misses", "sg13_lv_pmos", "ss", 125.0, f"{low:g} to {high:g}", "1",
                   "Vgs 0.6 V, Vds 0.3 V, Vsb 0 V", findings_module.MISS_RULES[region], f"worst error {error}{unit}",
                   error)


@pytest.mark.parametrize("errors", [(6.0, 9.0), (9.0, 6.0)], ids=["larger last", "larger first"])
def test_misses_group_by_region_with_the_worst_in_any_order(errors):
    found = [missed(0.13, 0.18, "above", errors[0]), missed(0.18, 0.28, "below", 0.07),
             missed(0.5, 1, "above", errors[1]), missed(1, 2, "below", 0.06)]
    above, below = group(found)
    assert (above.lengths, above.count, above.largest) == ("0.13 to 1", 2, 9.0)
    assert above.worst is found[2 * errors.index(9.0)]
    assert (below.lengths, below.count, below.largest) == ("0.18 to 2", 2, 0.07)


def test_garbled_length_interval_fails_in_one_line():
    garbled = dataclasses.replace(missed(0.5, 1, "above", 7.0), length_um="0.5 to")
    with pytest.raises(FindingError) as raised:
        group([missed(0.13, 0.18, "above", 6.0), garbled])
    assert str(raised.value) == ("model_misses finding of sg13_lv_pmos, ss, 125 C: length_um '0.5 to' is not a list "
                                 "of numbers")
