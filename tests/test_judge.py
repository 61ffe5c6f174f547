import json
import math

import numpy as np
import pytest

from caswing import judge
from caswing.judge import HeldOut, Judgement, JudgeError, Points

FIT = (0.13, 0.18, 0.28, 0.5)


def point(classes=("length",), **values):
    one = dict(kind="transfer", length=0.15, width=1.0, vgs=1.0, vds=0.3, vsb=0.0, threshold=0.5, id_psp=1e-5,
               id_model=1e-5)
    one.update(values)
    one["classes"] = classes
    return one


COLUMNS = ("length", "width", "vgs", "vds", "vsb", "threshold", "id_psp", "id_model")


def build(device, corner, fields) -> HeldOut:
    # The test's flat fields, as the held-out set holds them
    numbers = {name: fields[name] for name in ("length", "width", "vgs", "vds", "vsb", "threshold")}
    geometry = {name: fields[name] for name in judge.GEOMETRY if name in fields}
    points = Points(kind=fields["kind"], **numbers, current=fields["id_psp"], held=fields["held"], **geometry)
    return HeldOut(device, corner, points, fields["id_model"])


def held_out(points, device="sg13_lv_nmos", corner="tt") -> HeldOut:
    fields = {name: np.array([one[name] for one in points], dtype=float) for name in COLUMNS}
    fields["fingers"] = np.array([one.get("fingers", 1) for one in points], dtype=int)
    fields["kind"] = np.array([one["kind"] for one in points], dtype=str)
    fields["held"] = {name: np.array([name in one["classes"] for one in points], dtype=bool)
                      for name in judge.CLASSES}
    return build(device, corner, fields)


def judged(points, fit=FIT) -> Judgement:
    return judge.judge(held_out(points), fit)


def above(ratio):
    return point(vgs=1.0, id_psp=1e-5, id_model=1e-5 * ratio)


def below(decades):
    return point(vgs=0.2, id_psp=1e-9, id_model=1e-9 * 10 ** decades)


# bounds

@pytest.mark.parametrize("one, region, status", [
    (above(1.0501), "above", "misses"), (above(0.9499), "above", "misses"),
    (above(1.0499), "above", "meets"), (above(0.9501), "above", "meets"),
    (below(0.0501), "below", "misses"), (below(-0.0501), "below", "misses"),
    (below(0.0499), "below", "meets"), (below(-0.0499), "below", "meets"),
])
def test_point_just_past_the_bound_misses_and_just_inside_meets(one, region, status):
    result = judged([one])
    tally = result.tally("length", region)
    assert (tally.judged, tally.status) == (1, status)
    assert result.ranges[0 if region == "above" else 1].status == status


def test_errors_in_percent_above_and_decades_below():
    region, error = judge.errors(held_out([above(1.0501), below(-0.0501)]))
    assert list(region) == [True, False]
    assert error == pytest.approx([5.01, 0.0501])


@pytest.mark.parametrize("model, expected", [
    (0.0, 5.0), (-1e-9, 5.0), (-1e-20, 5.0), (1e-14, 5.0), (1.0001e-14, 5.0 - math.log10(1.0001)),
])
def test_model_current_at_or_under_the_resolution_is_taken_at_it_below_threshold(model, expected):
    # PSP's 1 nA lies 5 decades above the 10 fA resolution, so a model current of zero or of the wrong sign
    # misses by at least those 5 decades; just above the resolution it counts for itself.
    region, error = judge.errors(held_out([point(vgs=0.2, id_psp=1e-9, id_model=model)]))
    assert list(region) == [False]
    assert error[0] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("model, expected", [(0.0, 100.0), (-1e-6, 110.0), (-1e-20, 100.0)])
def test_model_current_of_the_wrong_sign_above_threshold_misses_by_its_ratio(model, expected):
    region, error = judge.errors(held_out([point(vgs=1.0, id_psp=1e-5, id_model=model)]))
    assert list(region) == [True]
    assert error[0] == pytest.approx(expected, rel=1e-9)
    assert judged([point(vgs=1.0, id_psp=1e-5, id_model=model)]).tally("length", "above").status == "misses"


def test_point_at_the_threshold_voltage_is_above():
    # 10% above reads 0.041 decade below, which would meet, so the status tells the regions apart.
    result = judged([point(vgs=0.5, threshold=0.5, id_model=1.1e-5)])
    assert result.tally("length", "above").worst_error == pytest.approx(10.0)
    assert result.tally("length", "above").status == "misses"
    assert result.tally("length", "below").judged == 0


def test_threshold_never_crossed_puts_the_curve_in_one_region():
    region, _ = judge.errors(held_out([point(threshold=-math.inf), point(threshold=math.inf)]))
    assert list(region) == [True, False]


# worst point

@pytest.mark.parametrize("first, second", [
    (point(vgs=1.0, id_model=1.03e-5), point(vgs=1.1, id_model=1.02e-5)),
    (point(vgs=1.1, id_model=1.03e-5), point(vgs=1.0, id_model=1.02e-5)),
    (point(vgs=1.1, id_model=1.03e-5), point(vgs=1.0, id_model=1.03e-5)),
])
def test_worst_is_the_same_in_both_orders(first, second):
    forward, backward = judged([first, second]), judged([second, first])
    worst = forward.tally("length", "above").worst
    assert worst == backward.tally("length", "above").worst
    assert worst == forward.worst("above") == backward.worst("above")
    assert worst == forward.ranges[0].worst == backward.ranges[0].worst
    assert worst.error == pytest.approx(3.0)

    # Of equal errors the point first in the order of L, W, Vsb, Vds and Vgs is named.
    if first["id_model"] == second["id_model"]:
        assert worst.vgs == 1.0


def test_worst_of_the_region_across_ranges_in_both_orders():
    low = point(length=0.15, id_model=1.02e-5)
    high = point(length=0.35, id_model=1.04e-5)
    assert judged([low, high]).worst("above") == judged([high, low]).worst("above")
    assert judged([low, high]).worst("above").length == 0.35


def test_point_of_several_classes_counts_in_each():
    result = judged([point(classes=("length", "drain"))])
    assert [result.tally(held, "above").judged for held in judge.CLASSES] == [1, 0, 0, 1, 0, 0]


# floor and empty ranges

def test_point_under_the_floor_is_counted_not_judged():
    result = judged([point(vgs=0.1, id_psp=9e-12, id_model=2e-11), point(vgs=0.1, id_psp=-5e-15, id_model=1e-13),
                     point(vgs=0.1, vds=0.0, id_psp=-3e-14, id_model=0.0)])
    tally = result.tally("length", "below")
    assert (tally.judged, tally.under_floor, tally.worst, tally.status) == (0, 3, None, "not judged")
    assert (result.ranges[1].under_floor, result.ranges[1].status) == (3, "not judged")
    assert np.isnan(judge.errors(held_out([point(id_psp=9e-12)]))[1]).all()


def test_leakage_of_either_sign_at_zero_drain_bias_is_counted_not_judged():
    # The gate above the drain draws the drain's overlap current out of it, which only zero drain bias leaves
    # uncovered by the channel.
    result = judged([point(vds=0.0, vgs=1.0, id_psp=-3e-12, id_model=-2.9e-12), above(1.0)])
    assert (result.tally("length", "above").judged, result.tally("length", "above").under_floor) == (1, 1)


def test_range_without_a_judged_point_is_not_judged():
    result = judged([point()])
    assert [(one.key(), one.status) for one in result.ranges] == [
        ("range:sg13_lv_nmos/tt/L0.13-0.18/above", "meets"),
        ("range:sg13_lv_nmos/tt/L0.13-0.18/below", "not judged"),
        ("range:sg13_lv_nmos/tt/L0.18-0.28/above", "not judged"),
        ("range:sg13_lv_nmos/tt/L0.18-0.28/below", "not judged"),
        ("range:sg13_lv_nmos/tt/L0.28-0.5/above", "not judged"),
        ("range:sg13_lv_nmos/tt/L0.28-0.5/below", "not judged"),
    ]
    assert result.misses() == []


def test_point_text():
    worst = judged([point(vgs=0.61, id_model=1.1e-5)]).worst("above")
    assert worst.text() == "sg13_lv_nmos L 0.15 um W 1 um Vgs 0.61 V Vds 0.3 V Vsb 0 V tt"
    worst = judged([point(("cells",), kind="cells", length=0.13, width=0.74, fingers=8, vsb=0.9,
                          id_model=1.2e-5)]).worst("above")
    assert worst.text() == "sg13_lv_nmos L 0.13 um W 0.74 um ng 8 Vgs 1 V Vds 0.3 V Vsb 0.9 V tt"
    assert (worst.kind, worst.fingers) == ("cells", 8)


def test_cells_class_holds_the_cells_points_alone():
    result = judged([point(("cells",), kind="cells", length=0.13, fingers=3, id_model=1.06e-5),
                     point(("drain",), length=0.13, id_model=1.02e-5)])
    assert result.tally("cells", "above").judged == 1
    assert result.tally("cells", "above").worst_error == pytest.approx(6.0)
    assert result.tally("drain", "above").worst_error == pytest.approx(2.0)
    assert result.worst("above").fingers == 3


def test_knots_class_holds_the_knots_points_alone():
    # An inset length at a transfer drain bias, and a knot at a drain bias that the transfer sweep lacks
    result = judged([point(("knots",), kind="knots", length=0.1326, vds=0.05, id_model=1.07e-5),
                     point(("knots",), kind="knots", length=0.18, vds=0.15, vgs=0.2, id_psp=1e-9, id_model=1.1e-9),
                     point(("drain",), length=0.13, id_model=1.02e-5)])
    assert [(one.judged, one.region) for one in result.tallies if one.held == "knots"] == [(1, "above"),
                                                                                           (1, "below")]
    assert result.tally("knots", "above").worst_error == pytest.approx(7.0)
    assert result.tally("knots", "above").status == "misses"
    assert result.tally("knots", "below").worst_error == pytest.approx(math.log10(1.1))
    assert result.tally("drain", "above").worst_error == pytest.approx(2.0)
    assert result.tally("cells", "above").judged == 0
    worst = result.worst("above")
    assert (worst.kind, worst.length) == ("knots", 0.1326)
    assert worst.text() == "sg13_lv_nmos L 0.1326 um W 1 um Vgs 1 V Vds 0.05 V Vsb 0 V tt"


# length intervals

@pytest.mark.parametrize("length, low", [(0.13, 0.13), (0.15, 0.13), (0.18, 0.18), (0.35, 0.28), (0.5, 0.28)])
def test_length_falls_in_the_interval_that_starts_at_or_below_it(length, low):
    ranges = [one for one in judged([point(length=length)]).ranges if one.judged]
    assert [(one.low, one.region) for one in ranges] == [(low, "above")]


@pytest.mark.parametrize("length", [0.12, 0.51])
def test_length_outside_the_fit_lengths_raises(length):
    with pytest.raises(JudgeError, match=f"sg13_lv_nmos at tt: length outside the fit lengths 0.13 to 0.5 um .*"
                                         f"L {length:g} um"):
        judged([point(length=length)])


def test_fit_lengths_in_any_order_give_the_same_ranges():
    assert judged([point()], FIT[::-1]) == judged([point()], FIT)


# garbled input

def test_empty_held_out_set_raises():
    with pytest.raises(JudgeError, match="^sg13_lv_nmos at tt: no held-out points$"):
        judged([])


def garbled(change):
    given = held_out([point(), point(length=0.35)])
    points = given.points
    fields = {name: getattr(points, name) for name in ("kind", "length", "width", "vgs", "vds", "vsb", "threshold",
                                                        *judge.GEOMETRY)}
    fields |= {"id_psp": points.current, "id_model": given.model, "held": dict(points.held),
               "device": given.device, "corner": given.corner}
    change(fields)
    return build(fields["device"], fields["corner"], fields)


def set_value(name, value):
    def change(fields):
        fields[name] = fields[name].copy()
        fields[name][1] = value
    return change


@pytest.mark.parametrize("change, message", [
    (lambda fields: fields.update(vgs=fields["vgs"][:1]), "arrays of unequal length"),
    (lambda fields: fields["held"].update(drain=fields["held"]["drain"][:1]), "arrays of unequal length"),
    (lambda fields: fields["held"].pop("body"), "no held array for class 'body'"),
    (lambda fields: fields["held"].update(gate=fields["held"]["body"]), "unknown class 'gate'"),
    (lambda fields: fields["held"].update(length=fields["held"]["length"].astype(int)), "not bool"),
    (lambda fields: fields["held"].update(length=np.array([True, False])), "held out for no class at 1 of 2 points"),
    (lambda fields: fields.update(kind=np.array(["transfer", "capacitance"])), "kind 'capacitance'"),
    (set_value("id_model", math.nan), "model current not finite"),
    (set_value("id_model", math.inf), "model current not finite"),
    (set_value("id_model", -math.inf), "model current not finite"),
    (set_value("id_psp", math.nan), "PSP current not finite or negative"),
    (set_value("id_psp", -2e-14), "PSP current not finite or negative"),
    (set_value("threshold", math.nan), "threshold is NaN"),
    (set_value("vgs", -0.1), "vgs not a finite magnitude"),
    (set_value("width", 0.0), "width not positive and finite"),
    (lambda fields: fields["held"].pop("cells"), "no held array for class 'cells'"),
    (set_value("fingers", 0), "fingers under 1 at 1 of 2 points"),
    (lambda fields: fields.update(fingers=fields["fingers"].astype(float)),
     "fingers is float64, not an array of whole numbers"),
    (lambda fields: fields.update(drain_area=fields["drain_area"][:1]), "arrays of unequal length"),
    (set_value("drain_area", -0.1), "drain_area not zero or positive and finite"),
    (set_value("drain_perimeter", math.nan), "drain_perimeter not zero or positive and finite"),
])
def test_garbled_held_out_set_raises_one_line(change, message):
    with pytest.raises(JudgeError) as raised:
        judge.judge(garbled(change), FIT)
    text = str(raised.value)
    assert text.startswith("sg13_lv_nmos at tt: ") and message in text and "\n" not in text


@pytest.mark.parametrize("fit", [(0.13,), (0.13, 0.13), ()])
def test_fewer_than_two_fit_lengths_raises(fit):
    with pytest.raises(JudgeError, match="sg13_lv_nmos at tt: fewer than two fit lengths"):
        judged([point(length=0.13)], fit)


# stored form

def judgement():
    return judged([above(1.07), below(0.02), point(length=0.35, vgs=0.1, id_psp=1e-12), point(length=0.5),
                   point(("cells",), kind="cells", length=0.13, width=0.74, fingers=3, vgs=0.2, id_psp=1e-9,
                         id_model=1.02e-9),
                   point(("knots",), kind="knots", length=0.1836, vds=0.15, id_model=1.01e-5)])


def test_round_trip_through_json_is_exact():
    result = judgement()
    assert Judgement.from_dict(json.loads(json.dumps(result.to_dict(), allow_nan=False))) == result
    assert [one.key() for one in result.misses()] == ["range:sg13_lv_nmos/tt/L0.13-0.18/above"]
    assert result.misses()[0].text() == ("worst 7.000% against 5% at sg13_lv_nmos L 0.15 um W 1 um Vgs 1 V "
                                         "Vds 0.3 V Vsb 0 V tt")
    assert result.ranges[-1].text() == "no judged point (1 under the floor)"
    assert result.tally("knots", "above").worst.kind == "knots"


def drop(path):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        del data[last]
    return change


def put(path, value):
    def change(data):
        *parents, last = path
        for key in parents:
            data = data[key]
        data[last] = value
    return change


@pytest.mark.parametrize("change, message", [
    (drop(["fit_lengths"]), "key fit_lengths: missing"),
    (put(["fit_lengths"], [0.18, 0.13]), "key fit_lengths: not two or more ascending lengths"),
    (drop(["ranges", 0, "worst", "vgs"]), "key ranges[0].worst.vgs: missing"),
    (put(["tallies", 1, "judged"], "1"), "key tallies[1].judged: '1' is not a count"),
    (put(["ranges", 0, "low"], math.nan), "key ranges[0].low: nan is not a finite number"),
    (put(["ranges", 0, "status"], "meets"), "key ranges[0].status: 'meets' does not follow"),
    (put(["ranges", 0, "region"], "between"), "key ranges[0].region: 'between' is not one of above, below"),
    (put(["ranges", 1, "worst"], None), "key ranges[1].worst: a worst point and error must be given"),
    (put(["ranges", 0, "bound"], 50.0), "key ranges[0].bound: 50.0 is not the above-threshold bound 5"),
    (put(["tallies", 0, "held"], "drain"), "key tallies: not one tally for each class and region in order"),
    (put(["ranges"], {}), "key ranges: not a list"),
    (drop(["ranges", 1, "worst", "fingers"]), "key ranges[1].worst.fingers: missing"),
    (put(["ranges", 1, "worst", "fingers"], 0), "key ranges[1].worst.fingers: 0 is not a finger count"),
    (put(["ranges", 1, "worst", "fingers"], 3.0), "key ranges[1].worst.fingers: 3.0 is not a count"),
    (put(["tallies", 9, "held"], "cell"), "key tallies[9].held: 'cell' is not one of"),
    (drop(["tallies", 9]), "key tallies: not one tally for each class and region in order"),
    (put(["tallies", 11, "held"], "knot"), "key tallies[11].held: 'knot' is not one of"),
    (put(["tallies", 10, "worst", "kind"], "knot"), "key tallies[10].worst.kind: 'knot' is not one of"),
    (lambda data: data.update(tallies=data["tallies"][:10]),
     "key tallies: not one tally for each class and region in order"),
    (drop(["ranges", 5]), "key ranges: not one range for each interval of fit_lengths and region in order"),
])
def test_garbled_dict_raises_naming_the_key(change, message):
    data = json.loads(json.dumps(judgement().to_dict()))
    change(data)
    with pytest.raises(JudgeError) as raised:
        Judgement.from_dict(data, "build/fit/tt.json")
    assert str(raised.value).startswith("build/fit/tt.json: ") and message in str(raised.value)
