import dataclasses
import json
import math
import re

import numpy as np
import pytest

from pathlib import Path

from caswing import fit, judge, model, threshold
from caswing import plan as plan_module
from caswing.leakage import Leakage
from caswing.plan import Corner
from caswing.stages import fit as fit_stage
from caswing.sweep import Sweep
from misses import miss

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"
TT = Corner("tt", "mos_tt", 25.0, 1.2)

FIT = (0.13, 0.18, 0.28, 0.5, 1.0, 2.0, 5.0, 10.0)

# Values near the fit of sg13_lv_nmos at tt, with the drain charge term and a few cells' length terms of our own,
# since that fit left dcharge at zero.
VTH0 = (0.4472, 0.3879, 0.3283, 0.2819, 0.2487, 0.2265, 0.205, 0.1918)
KP = (2.955e-4, 3.648e-4, 4.429e-4, 5.191e-4, 5.698e-4, 5.932e-4, 6.062e-4, 6.106e-4)
VALUES = dict(theta1=0.599, theta2=-0.06247, ec=8.225, ld=0.01144, rds=2.173, dl=-0.01299, n0=1.161, a1=0.03416,
              a2=20.0, l0=0.08487, r0=0.05401, r1=0.01895, m=0.3446, smoothing=2.935, v1=0.8506, gamma=0.2226,
              phi=0.7001, ngate=0.1625, nwidth=0.004497, nbody=0.1168, kbody=0.004267, wvth=0.006571,
              wbeta=-0.03061, mobility_share=0.6895, theta1l=-0.2029, theta2l=0.1301, theta1body=0.1627,
              coulomb=1.171, cbulk=0.2145, dcharge=0.1, dwidth=-0.04922, v1body=0.4092) \
    | {name: 0.0 for name in model.SURFACES} \
    | dict(cells_swing_1=0.024, cells_shift_d=-0.054, cells_swing_s=-0.042, cells_factor_w=-0.058,
           cells_coulomb_1=-0.395, cells_field_s=0.094)
VALUES |= {f"{name}_cells": VALUES[name] for name in model.TWINNED} | {"theta1_cells": 0.55, "rds_cells": 20.0}


def known_card() -> model.Card:
    # Built in each test, so that a parameter the model gains fails only the tests that need a card.
    return model.Card(temp_c=25.0, lengths=FIT, vth0=VTH0, kp=KP, values=VALUES)


def known_leakage() -> Leakage:
    # The NMOS coefficients of the made-up leakage record with a gate-edge junction a thousand times the kit's
    # at ss, so that at 25 C the leakage carries the current of every curve at its lowest gate voltages.
    path = Path(__file__).parent / "cases" / "veriloga" / "leakage.json"
    values = json.loads(path.read_text())["devices"]["sg13_lv_nmos"]["coefficients"]
    return Leakage.from_mapping(values | {"gate_edge_generation": 1e3 * values["gate_edge_generation"]})


# The plan's drain-bias bands, ends included
BANDS = ((0.2, 0.4), (0.8, 1.0))

# Gate swing of the hand-made curves, in volts a decade
SWING = 0.1


def drain_held_out(vd) -> np.ndarray:
    return np.array([any(low - 1e-9 <= v <= high + 1e-9 for low, high in BANDS) for v in vd], bool)


def make_sweep(kind, vg, vd, vsb, lengths, widths, current, held_out=None, vsb_held_out=None, vd_held_out=None,
               **geometry) -> Sweep:
    # The cells', knots' and insets' sweeps are held out as a whole, with no drain bias marked on its own.
    vd = np.array(vd, float)
    if vd_held_out is None:
        vd_held_out = np.zeros(len(vd), bool) if kind in ("cells", "knots", "insets") else drain_held_out(vd)
    return Sweep(kind=kind, vg=np.array(vg, float), vd=vd, vsb=np.array(vsb, float),
                 lengths=np.array(lengths, float), widths=np.array(widths, float),
                 held_out=np.zeros(len(lengths), bool) if held_out is None else np.array(held_out, bool),
                 vd_held_out=np.array(vd_held_out, bool),
                 vsb_held_out=np.zeros(len(vsb), bool) if vsb_held_out is None else np.array(vsb_held_out, bool),
                 device="sg13_lv_nmos", polarity="n", corner="tt", section="mos_tt", temp=25.0, id=current,
                 vth_psp=np.zeros(current.shape),
                 **{name: np.array(values, int if name == "fingers" else float) for name, values in geometry.items()})


# Per-curve threshold

VG = np.array([0.0, 0.1, 0.2, 0.3, 0.4])


def exponential(vt, w_over_l=1.0):
    # Crosses the constant-current level exactly at vt, and log-linear between gate steps
    return threshold.CURRENT_PER_SQUARE * w_over_l * 10 ** ((VG - vt) / SWING)


def test_threshold_is_the_constant_current_threshold():
    w_over_l = 0.42 / 0.13
    current = exponential(0.234, w_over_l)
    found = fit.curve_threshold(VG, current, 0.05, w_over_l)
    assert found == threshold.constant_current(VG, current, 0.05, w_over_l)
    assert found == pytest.approx(0.234, abs=1e-12)


def test_threshold_is_plus_infinity_when_the_level_is_never_reached():
    assert fit.curve_threshold(VG, exponential(0.4 + 1e-9), 0.05, 1.0) == math.inf
    assert fit.curve_threshold(VG, exponential(0.4), 0.05, 1.0) == 0.4


def test_threshold_is_minus_infinity_when_the_first_point_is_above_the_level():
    assert fit.curve_threshold(VG, exponential(-1e-9), 0.05, 1.0) == -math.inf
    assert fit.curve_threshold(VG, exponential(0.0), 0.05, 1.0) == 0.0


def test_threshold_is_plus_infinity_at_zero_drain_bias():
    assert fit.curve_threshold(VG, exponential(0.234), 0.0, 1.0) == math.inf


def test_threshold_of_two_fingers_is_one_finger_at_half_the_current():
    # Two fingers of 0.74 um at L 0.13 um: the level is 100 nA x 2 x 0.74 / 0.13 = 1.1384615 uA. Between 1 uA at
    # 0.35 V and 10 uA at 0.4 V it lies log10(1.1384615) = 0.0563184 decade up, at 0.35 + 0.05 x 0.0563184 =
    # 0.3528159 V. One finger of 0.74 um at half the current reaches half the level at the same gate voltage.
    current = np.array([1e-7, 1e-6, 1e-5])
    sweep = make_sweep("cells", [0.3, 0.35, 0.4], [0.3], [0.0], [0.13, 0.13], [0.74, 0.74],
                       np.stack([current / 2, current])[:, None, None, :], held_out=(True, True), fingers=(1, 2),
                       drain_area=(0.2516, 0.2736), drain_perimeter=(2.16, 2.2), source_area=(0.2516, 0.4896),
                       source_perimeter=(2.16, 4.24))
    points = fit.gather(sweep)
    one, two = points.threshold[0], points.threshold[3]
    assert two == pytest.approx(0.3528159, abs=1e-7)
    assert one == pytest.approx(two, abs=1e-12)
    assert list(points.fingers) == [1, 1, 1, 2, 2, 2]
    assert list(points.width) == [0.74] * 6
    assert points.drain_area.tolist() == [0.2516] * 3 + [0.2736] * 3
    assert points.drain_perimeter.tolist() == [2.16] * 3 + [2.2] * 3


# Gathering

GATHERED = {
    "transfer": dict(vg=VG, vd=(0.05, 0.3, 1.2), vsb=(0.0,), lengths=(0.13, 0.15, 0.18), widths=(1.0, 1.0, 1.0),
                     held_out=(False, True, False)),
    "width": dict(vg=VG, vd=(0.05, 0.3, 1.2), vsb=(0.0,), lengths=(0.13, 0.13, 0.13), widths=(0.42, 0.84, 1.0),
                  held_out=(False, True, False)),
    "body": dict(vg=VG, vd=(0.05, 1.2), vsb=(0.0, 0.45, 0.6), lengths=(0.13, 0.13), widths=(0.42, 0.84),
                 held_out=(False, True), vsb_held_out=(False, True, False)),
    "output": dict(vg=(0.3, 0.5, 0.7, 0.9), vd=(0.0, 0.25, 0.5, 1.5), vsb=(0.0,), lengths=(0.13, 0.15),
                   widths=(1.0, 1.0), held_out=(False, True)),
    "cells": dict(vg=VG, vd=(0.1, 0.3), vsb=(0.0, 0.45), lengths=(0.13, 0.13), widths=(0.42, 0.74),
                  held_out=(True, True), fingers=(1, 3), drain_area=(0.1428, 0.5328), drain_perimeter=(1.52, 4.4),
                  source_area=(0.1428, 0.5328), source_perimeter=(1.52, 4.4)),
    # The knots 0.13 and 0.18 um at drain biases that the transfer sweep lacks, and the lengths inset from them at
    # every drain bias of the knots' table
    "knots": dict(vg=VG, vd=(0.15, 0.3), vsb=(0.0,), lengths=(0.13, 0.18), widths=(1.0, 1.0), held_out=(True, True)),
    "insets": dict(vg=VG, vd=(0.05, 0.15, 0.3, 1.2), vsb=(0.0,), lengths=(0.1326, 0.1765), widths=(1.0, 1.0),
                   held_out=(True, True)),
}

# Each curve's threshold, as the first one's and its steps by instance, body bias and drain bias. The output
# sweep's last drain bias puts the level below the first gate step, and zero drain bias draws no current.
THRESHOLDS = {"transfer": (0.253, 0.01, 0.0, -0.03), "width": (0.253, 0.01, 0.0, -0.03),
              "body": (0.253, 0.01, 0.02, -0.03), "output": (0.81, 0.01, 0.0, -0.2),
              "cells": (0.253, 0.01, 0.02, -0.03), "knots": (0.253, -0.005, 0.0, -0.03),
              "insets": (0.253, -0.005, 0.0, -0.03)}


def curve_thresholds(kind) -> np.ndarray:
    axes = GATHERED[kind]
    first, by_instance, by_body, by_drain = THRESHOLDS[kind]
    instance, body, drain = np.indices((len(axes["lengths"]), len(axes["vsb"]), len(axes["vd"])))
    return first + by_instance * instance + by_body * body + by_drain * drain


def gathered_sweep(kind) -> Sweep:
    axes = GATHERED[kind]
    vg, vd = np.array(axes["vg"]), np.array(axes["vd"])
    w_over_l = np.array(axes.get("fingers", 1)) * np.array(axes["widths"]) / np.array(axes["lengths"])
    level = threshold.CURRENT_PER_SQUARE * w_over_l[:, None, None, None]
    current = level * 10 ** ((vg - curve_thresholds(kind)[..., None]) / SWING)
    current = np.where(vd[:, None] > 0, current, 0.0)
    return make_sweep(kind, current=current, **axes)


def expected_threshold(sweep, vt, drain) -> float:
    if sweep.vd[drain] <= 0 or vt > sweep.vg[-1]:
        return math.inf
    if vt < sweep.vg[0]:
        return -math.inf
    return vt


@pytest.mark.parametrize("kind", GATHERED)
def test_gather_gives_one_point_per_bias_with_its_classes_and_curve_threshold(kind):
    sweep = gathered_sweep(kind)
    points = fit.gather(sweep)
    assert len(points) == sweep.id.size
    assert set(points.kind) == {kind}
    limits = curve_thresholds(kind)

    seen = set()
    for p in range(len(points)):
        instance = int(np.flatnonzero((sweep.lengths == points.length[p]) & (sweep.widths == points.width[p]))[0])
        body = int(np.flatnonzero(sweep.vsb == points.vsb[p])[0])
        drain = int(np.flatnonzero(sweep.vd == points.vds[p])[0])
        gate = int(np.flatnonzero(sweep.vg == points.vgs[p])[0])
        where = (instance, body, drain, gate)
        seen.add(where)
        assert points.current[p] == sweep.id[where]
        assert points.threshold[p] == pytest.approx(expected_threshold(sweep, limits[where[:3]], drain),
                                                    abs=1e-12), where
        by_length = kind in ("transfer", "output")
        by_width = kind in ("width", "body")
        assert points.held["length"][p] == (by_length and sweep.held_out[instance])
        assert points.held["width"][p] == (by_width and sweep.held_out[instance])
        assert points.held["cells"][p] == (kind == "cells" and sweep.held_out[instance])
        assert points.held["knots"][p] == (kind in ("knots", "insets") and sweep.held_out[instance])
        assert points.held["body"][p] == sweep.vsb_held_out[body]
        assert points.held["drain"][p] == sweep.vd_held_out[drain]
        assert points.fingers[p] == sweep.fingers[instance]
        assert points.drain_area[p] == sweep.drain_area[instance]
        assert points.drain_perimeter[p] == sweep.drain_perimeter[instance]
    assert len(seen) == sweep.id.size


def test_an_output_curve_runs_across_the_gate_at_one_drain_bias():
    sweep = gathered_sweep("output")
    points = fit.gather(sweep)
    at = (points.length == 0.13)
    by_drain = {float(vd): set(points.threshold[at & (points.vds == vd)]) for vd in sweep.vd}
    assert all(len(limits) == 1 for limits in by_drain.values())
    assert [limits.pop() for limits in by_drain.values()] == pytest.approx([math.inf, 0.61, 0.41, -math.inf],
                                                                           abs=1e-12)


def test_the_hand_made_sweeps_hold_every_class_and_both_infinities():
    points = fit.combine([fit.gather(gathered_sweep(kind)) for kind in GATHERED])
    assert all(points.held[name].any() for name in fit.CLASSES)
    assert np.isinf(points.threshold).any() and np.isfinite(points.threshold).any()
    assert set(points.threshold[np.isinf(points.threshold)]) == {math.inf, -math.inf}


@pytest.mark.parametrize("kind, classes, bias", [
    ("transfer", ("length", "drain"), dict(length=0.15, vds=0.3)),
    ("body", ("width", "body"), dict(width=0.84, vsb=0.45)),
    ("output", ("length", "drain"), dict(length=0.15, vds=0.25)),
])
def test_a_point_held_out_for_two_reasons_is_in_both_classes(kind, classes, bias):
    points = fit.gather(gathered_sweep(kind))
    at = np.all([getattr(points, name) == value for name, value in bias.items()], axis=0)
    assert at.any()
    for name in fit.CLASSES:
        assert np.all(points.held[name][at] == (name in classes)), name
    assert np.all(points.unseen[at])


@pytest.mark.parametrize("kind", ["knots", "insets"])
def test_knots_and_insets_points_are_held_in_the_knots_class_alone(kind):
    points = fit.gather(gathered_sweep(kind))
    others = [name for name in fit.CLASSES if name != "knots"]
    assert not np.any([points.held[name] for name in others])
    assert points.held["knots"].all()


def test_combine_keeps_each_part_in_order():
    parts = [fit.gather(gathered_sweep(kind)) for kind in ("width", "cells", "transfer")]
    points = fit.combine(parts)
    assert len(points) == sum(len(part) for part in parts)
    assert list(points.kind) == [kind for part in parts for kind in part.kind]
    for name in fit.CLASSES:
        assert points.held[name].tolist() == [flag for part in parts for flag in part.held[name]]
    for name in ("threshold", "fingers", "drain_area", "drain_perimeter"):
        assert getattr(points, name).tolist() == [value for part in parts for value in getattr(part, name)], name

    # A subset and a replaced copy keep each point's fingers and drain.
    three = points.fingers == 3
    kept = points.subset(three)
    assert len(kept) == int(three.sum()) > 0 and set(kept.drain_area) == {0.5328}
    assert dataclasses.replace(kept, current=kept.current * 2).drain_perimeter.tolist() == kept.drain_perimeter.tolist()


# Records

def made_result() -> fit.Result:
    points = fit.gather(gathered_sweep("transfer"))
    fitted, held_out = points.subset(~points.unseen), points.subset(points.unseen)
    stderr = {"n0": 0.012, "vth0_0": 3e-4, "kp_7": None}
    curve = fit.Curve("transfer", 0.13, 1.0, 0.0, 0.05, 0.4546, 2.3, 1.1e-4)
    passes = (fit.Pass("first stage", 10, 4, "each of the 1 curves on its tolerance"),
              fit.Pass("cells' length pass", 2, 1, "`ftol` termination condition is satisfied."))
    bounds = (fit.Bound("a2", 19.99, -20.0, 20.0, 0.00025),)
    return fit.Result(card=known_card(), stderr=stderr, curves=(curve,), passes=passes, bounds=bounds,
                      fitted=fitted, held_out=held_out, fitted_current=fitted.current * 1.01,
                      held_out_current=held_out.current * 0.99, seconds=0.5, left_to_leakage=7)


# A fall of the current with Vds at one bias, as the fit stage records it
FALL = model.Fall(0.012, 0.42, 0.3, 0.75, 0.6)


def write_record(path, change=None, allow_nan=False):
    device = fit.entry("sg13_lv_nmos", "n", made_result(), {"tallies": []}, FALL)
    if change:
        change(device)
    record = {"corner": "tt", "section": "mos_tt", "temp_c": 25.0, "devices": {"sg13_lv_nmos": device}}
    path.write_text(json.dumps(record, indent=1, allow_nan=allow_nan))
    return path


def test_a_record_round_trips_into_the_same_card(tmp_path):
    data = fit.read_record(write_record(tmp_path / "tt.json"))
    device = data["devices"]["sg13_lv_nmos"]
    assert fit.card_of("tt.json", data, "sg13_lv_nmos") == known_card()
    assert device["parameters"]["n0"]["stderr"] == 0.012
    assert device["knots"]["vth0"][0]["stderr"] == 3e-4 and device["knots"]["kp"][7]["stderr"] is None
    assert fit._read_fall(fit._Reader("tt.json"), data, ("devices", "sg13_lv_nmos", "output_fall")) == FALL
    read, at = fit._Reader("tt.json"), ("devices", "sg13_lv_nmos", "fit")
    assert device["fit"]["evaluations"] == 12
    assert fit.read_passes(read, data, (*at, "passes")) == made_result().passes
    assert fit.read_bounds(read, data, (*at, "bounds")) == made_result().bounds


@pytest.mark.parametrize("change, key", [
    pytest.param(lambda fitted: fitted.pop("passes"), "passes", id="missing_passes"),
    pytest.param(lambda fitted: fitted.update(passes=[]), "passes", id="no_pass"),
    pytest.param(lambda fitted: fitted["passes"][0].update(evaluations=-1), "evaluations", id="negative_count"),
    pytest.param(lambda fitted: fitted["passes"][1].pop("ended"), "ended", id="pass_without_its_end"),
    pytest.param(lambda fitted: fitted.pop("bounds"), "bounds", id="missing_bounds"),
    pytest.param(lambda fitted: fitted["bounds"][0].update(distance=fit.BOUND_SHARE), "distance",
                 id="bound_just_past_the_share"),
    pytest.param(lambda fitted: fitted["bounds"][0].update(low=20.0, high=-20.0), "distance", id="bounds_reversed"),
    pytest.param(lambda fitted: fitted["bounds"][0].update(value="19.99"), "value", id="garbled_bound"),
])
def test_damaged_passes_or_bounds_name_the_key(tmp_path, change, key):
    data = json.loads(write_record(tmp_path / "tt.json").read_text())
    change(data["devices"]["sg13_lv_nmos"]["fit"])
    read, at = fit._Reader("tt.json"), ("devices", "sg13_lv_nmos", "fit")
    with pytest.raises(fit.FitError, match=key):
        fit.read_passes(read, data, (*at, "passes"))
        fit.read_bounds(read, data, (*at, "bounds"))


def test_a_bound_just_inside_the_share_reads_back():
    data = {"bounds": [{"name": "a2", "value": 19.99, "low": -20.0, "high": 20.0, "distance": 0.99 * fit.BOUND_SHARE}]}
    assert fit.read_bounds(fit._Reader("tt.json"), data, ("bounds",))[0].distance == 0.99 * fit.BOUND_SHARE


def drop(*keys):
    def change(device):
        *inner, last = keys
        for key in inner:
            device = device[key]
        del device[last]
    return change


def put(value, *keys):
    def change(device):
        *inner, last = keys
        for key in inner:
            device = device[key]
        device[last] = value
    return change




@pytest.mark.parametrize("change, key", [
    pytest.param(drop("parameters", "n0"), "n0", id="missing_parameter"),
    pytest.param(drop("knots", "vth0"), "vth0", id="missing_knots"),
    pytest.param(drop("temp_c"), "temp_c", id="missing_temperature"),
    pytest.param(put("2.2x", "parameters", "n0", "value"), "n0", id="garbled_parameter"),
    pytest.param(put(None, "knots", "kp", 3, "value"), "kp", id="garbled_knot"),
    pytest.param(put(math.nan, "parameters", "n0", "value"), "n0", id="nan_parameter"),
    pytest.param(put(math.inf, "knots", "vth0", 2, "value"), "vth0", id="infinite_knot"),
    pytest.param(drop("output_fall"), "output_fall", id="missing_fall"),
    pytest.param(put(-0.01, "output_fall", "fall"), "fall", id="negative_fall"),
    pytest.param(put(None, "output_fall", "vgs"), "vgs", id="fall_without_its_bias"),
    pytest.param(put({"fall": 0.0, "width": 0.42, "vsb": None, "vgs": None, "vds": None}, "output_fall"), "width",
                 id="bias_without_a_fall"),
])
def test_a_damaged_record_names_the_file_and_key(tmp_path, change, key):
    path = write_record(tmp_path / "tt.json", change, allow_nan=True)
    with pytest.raises(fit.FitError) as raised:
        fit.read_record(path)
    message = str(raised.value)
    assert message.startswith(f"{path}: key devices.sg13_lv_nmos.") and "\n" not in message
    said = message.removeprefix(f"{path}: key devices.sg13_lv_nmos.")
    assert key in re.split(r"[ .:'\[]", said), message


@pytest.mark.parametrize("content", [
    pytest.param(None, id="missing"),
    pytest.param(b'{"corner": "tt", "devices": {', id="truncated_json"),
    pytest.param(b"corner = tt\n", id="text"),
    pytest.param(b'["tt"]', id="json_list"),
    pytest.param(b"\x89PNG\r\n\x1a\n\x00\x00", id="binary"),
])
def test_a_record_that_cannot_be_read_names_the_file(tmp_path, content):
    path = tmp_path / "tt.json"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(fit.FitError) as raised:
        fit.read_record(path)
    assert str(raised.value).startswith(f"{path}: ") and "\n" not in str(raised.value)


def test_a_points_file_round_trips_exactly(tmp_path):
    points = fit.combine([fit.gather(gathered_sweep(kind)) for kind in GATHERED])
    current = points.current * 1.01
    path = tmp_path / "tt-sg13_lv_nmos-held-out.npz"
    fit.save_points(path, points, current)
    loaded, model_current = fit.load_points(path)
    assert (points.fingers == 3).any()
    for name in ("kind", "length", "width", "vgs", "vds", "vsb", "current", "threshold", "fingers", "drain_area",
                 "drain_perimeter"):
        expected, found = getattr(points, name), getattr(loaded, name)
        assert found.dtype == expected.dtype and np.array_equal(found, expected), name
    assert set(loaded.held) == set(fit.CLASSES)
    for name in fit.CLASSES:
        assert loaded.held[name].dtype == bool and np.array_equal(loaded.held[name], points.held[name]), name
    assert np.array_equal(model_current, current)


@pytest.mark.parametrize("keep", [0.5, -12])
def test_a_truncated_points_file_raises(tmp_path, keep):
    points = fit.gather(gathered_sweep("transfer"))
    path = tmp_path / "tt-sg13_lv_nmos-fitted.npz"
    fit.save_points(path, points, points.current)
    raw = path.read_bytes()
    path.write_bytes(raw[:int(len(raw) * keep)] if keep > 0 else raw[:keep])
    with pytest.raises(fit.FitError) as raised:
        fit.load_points(path)
    assert str(raised.value).startswith(f"{path}: ") and "\n" not in str(raised.value)


# Recovery

HELD_LENGTHS = (0.15, 0.7)


def synthetic_sweep(card, kind, vg, vd, vsb, lengths, widths, held_out=None, vsb_held_out=None,
                    fingers=None, area=None, perimeter=None) -> Sweep:
    vg, vd, vsb, lengths, widths = (np.array(values, float) for values in (vg, vd, vsb, lengths, widths))
    instance, body, drain, gate = np.meshgrid(np.arange(len(lengths)), vsb, vd, vg, indexing="ij")
    if fingers is None:
        current = model.terminal_current(card, known_leakage(), gate, drain, body, lengths[instance],
                                         widths[instance])
        return make_sweep(kind, vg, vd, vsb, lengths, widths, current, held_out, vsb_held_out)

    # The source's geometry is carried but not read, so it is made the drain's.
    fingers, area, perimeter = np.array(fingers), np.array(area, float), np.array(perimeter, float)
    current = model.terminal_current(card, known_leakage(), gate, drain, body, lengths[instance], widths[instance],
                                     fingers[instance], area[instance], perimeter[instance])
    return make_sweep(kind, vg, vd, vsb, lengths, widths, current, held_out, vsb_held_out, fingers=fingers,
                      drain_area=area, drain_perimeter=perimeter, source_area=area, source_perimeter=perimeter)


def recovery_sweeps(card) -> list[Sweep]:
    # The plan's sweeps on a 50 mV gate step and fewer drain biases, widths and body biases. The cells' length
    # terms are second order in 1/W, so the width and body sweeps keep three fit widths.
    gate = np.round(np.arange(0, 1.2 + 1e-9, 0.05), 12)
    drains = (0.05, 0.3, 0.6, 1.2)
    lengths = sorted(FIT + HELD_LENGTHS)
    held = [length in HELD_LENGTHS for length in lengths]
    sweeps = [
        synthetic_sweep(card, "transfer", gate, drains, [0.0], lengths, [1.0] * len(lengths), held),
        synthetic_sweep(card, "width", gate, drains, [0.0], [0.13] * 4, [0.42, 0.74, 0.84, 1.0],
                        [False, False, True, False]),
        synthetic_sweep(card, "body", gate, [0.05, 1.2], [0.0, 0.3, 0.45, 0.9], [0.13] * 4, [0.42, 0.74, 0.84, 1.12],
                        [False, False, True, False], [False, False, True, False]),
        synthetic_sweep(card, "output", [0.3, 0.6, 0.9, 1.2, 1.5], np.round(np.arange(0, 1.5 + 1e-9, 0.25), 12), [0.0],
                        lengths, [1.0] * len(lengths), held),
        synthetic_sweep(card, "cells", gate, [0.1, 0.6], [0.0, 0.6], [0.13] * 3, [0.74, 0.74, 0.42], [True] * 3,
                        fingers=[1, 3, 1], area=[0.2516, 0.5328, 0.0], perimeter=[2.16, 4.4, 0.0]),
    ]
    return sweeps


@pytest.fixture(scope="module")
def recovered():
    card = known_card()
    points = fit.combine([fit.gather(sweep) for sweep in recovery_sweeps(card)])
    return fit.fit_device(points, card.temp_c, FIT, 1.0, known_leakage())


def between_first_knots(points) -> np.ndarray:
    return (points.length > FIT[0]) & (points.length < FIT[1])


# The last pass holds Eq. (8)'s l0 at the value that the swing stage fits to the first-stage n, and that value is
# not the known card's.
@miss("miss:fit_recovery_fit_points",
      "the fit points come back within 1.35%, not 0.1%, worst at L 0.28 um, Vgs 0 V and Vds 0.05 V, since the last "
      "pass holds Eq. (8)'s l0 at the swing stage's value")
def test_recovered_current_on_the_fit_points_within_a_tenth_of_a_percent(recovered):
    points, current = recovered.fitted, recovered.fitted_current
    error = np.abs(current[points.judged] / points.current[points.judged] - 1)
    assert error.max() <= 1e-3, error.max()


# The last pass holds the body terms at the values of the first stages and Eq. (8)'s l0 at the swing stage's, and
# the cells' length terms, second order in the body depletion, take up the rest of the known card only
# approximately.
@miss("miss:fit_recovery_held_out_body_bias",
      "the held-out points away from 0.15 um come back within 0.50%, not 0.1%, as the fit points within 1.35%")
def test_recovered_current_on_the_held_out_points_within_a_tenth_of_a_percent(recovered):
    # The cells' sweep, at body and drain biases that no fit curve holds, is judged on its own below. The knots'
    # sweep is not among these sweeps, since the fit stage drops its points that no class holds out (see below).
    points, current = recovered.held_out, recovered.held_out_current
    judged = points.judged & ~between_first_knots(points) & (points.kind != "cells")
    assert all((points.held[name] & judged).any() for name in fit.CLASSES if name not in ("cells", "knots"))
    error = np.abs(current[judged] / points.current[judged] - 1)
    assert error.max() <= 1e-3, error.max()


# Between the first two knots the model blends the cells' length terms and values into the scalars, and there
# the first knot, the cells' length values and the surfaces trade against each other at the cells' length.
@miss("miss:fit_recovery_between_first_knots",
      "the held-out length 0.15 um, between the first two knots, comes back within 3.9%, not 0.1%, since the first "
      "knot keeps the value of the first stages")
def test_recovered_current_between_the_first_two_knots_within_a_tenth_of_a_percent(recovered):
    points, current = recovered.held_out, recovered.held_out_current
    judged = points.judged & between_first_knots(points)
    assert judged.any()
    error = np.abs(current[judged] / points.current[judged] - 1)
    assert error.max() <= 1e-3, error.max()


def test_recovered_channel_leaves_the_leakage_floor_to_the_leakage(recovered):
    # The fitted points carry the channel alone, and the points left to the leakage are judged with it.
    card = known_card()
    assert np.allclose(recovered.fitted.current, model.drain_current(card, *recovered.fitted.bias()), rtol=1e-9)
    assert recovered.left_to_leakage > 20
    held = recovered.held_out
    drain = model.leakage_current(known_leakage(), card.temp_c, held.vgs, held.vds, held.vsb, held.width)
    dominated = held.judged & (drain > 0.9 * held.current)
    assert dominated.sum() > 10
    assert np.allclose(recovered.held_out_current[dominated], held.current[dominated], rtol=1e-3)


def test_fit_judges_the_cells_points_with_their_fingers_and_drains(recovered):
    # The held-out points of the cells' sweep come back as the instance's current over its fingers, with its own
    # drain, or the kit's where the sweep gives none, as the devices bench takes them.
    card, held = recovered.card, recovered.held_out
    cells = held.kind == "cells"
    assert np.all(held.held["cells"] == cells) and cells.sum() == 3 * 2 * 2 * 25
    points = held.subset(cells)
    assert set(points.fingers) == {1, 3}
    found = recovered.held_out_current[cells]
    assert np.array_equal(found, model.terminal_current(card, known_leakage(), *points.bias(), *points.geometry()))

    # Three fingers draw three times the channel of one, each with a third of the instance's drain.
    one, three = (points.fingers == 1) & (points.width == 0.74), points.fingers == 3
    bias = (points.vgs[one], points.vds[one], points.vsb[one])
    channel = model.drain_current(card, *bias, 0.13, 0.74)
    leakage = model.leakage_current(known_leakage(), card.temp_c, *bias, 0.74, 3, 0.5328, 4.4)
    assert np.allclose(found[three], 3 * channel + leakage, rtol=1e-12, atol=0)
    assert np.allclose(found[one], channel + model.leakage_current(known_leakage(), card.temp_c, *bias, 0.74),
                       rtol=1e-12, atol=0)


def test_fit_refuses_a_fit_point_of_several_fingers():
    sweep = gathered_sweep("cells")
    points = fit.gather(dataclasses.replace(sweep, held_out=np.zeros(2, bool)))
    with pytest.raises(fit.FitError, match="a fit point has more than one finger or a drain geometry of its own"):
        fit.fit_device(points, 25.0, FIT, 1.0, known_leakage())


# The knots' and insets' sweeps in the fit stage

class Stopped(Exception):
    pass


def test_fit_stage_passes_the_knots_points_to_the_fit_as_held_out(small_build, monkeypatch):
    # The session build's sweeps of the test plan, whose knots' sweep holds 0.13, 0.5 and 1 um at 0.15 and 0.3 V and
    # whose insets' sweep holds 0.1326 and 0.9804 um at 0.05, 0.15, 0.3 and 1.2 V, as the stage hands them to the fit
    plan = plan_module.load(SMALL)
    taken = []

    def stopped(points, *arguments, **options):
        taken.append(points)
        raise Stopped

    monkeypatch.setattr(fit, "fit_device", stopped)
    with pytest.raises(Stopped):
        fit_stage._fit_slice(plan, small_build, TT, plan.devices[0], known_leakage())
    points, = taken
    knots = np.isin(points.kind, ("knots", "insets"))
    assert np.all(points.unseen[knots]) and np.array_equal(points.held["knots"], knots)
    pairs = {(str(kind), float(length), float(vds))
             for kind, length, vds in zip(points.kind[knots], points.length[knots], points.vds[knots])}
    assert pairs == {("knots", length, vds) for length in (0.13, 0.5, 1.0) for vds in (0.15, 0.3)} | {
        ("insets", length, vds) for length in (0.1326, 0.9804) for vds in (0.05, 0.15, 0.3, 1.2)}
    assert knots.sum() == 14 * plan.transfer.vg_points
    assert set(points.kind) == {"transfer", "width", "body", "output", "cells", "knots", "insets"}


def test_fit_judges_the_knots_points_in_their_class(small_build):
    # The held-out points that the session's fit judged: a knot at 0.15 V and an inset length at 0.05 V are in
    # class knots, and a knot at a fitted drain bias is not there.
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        points, _ = fit.load_points(small_build / "fit" / f"tt-{device}-held-out.npz")
        knots = np.isin(points.kind, ("knots", "insets"))
        assert np.array_equal(points.held["knots"], knots)
        for length, vds, found in ((0.13, 0.15, True), (0.1326, 0.05, True), (0.13, 0.05, False),
                                   (1.0, 1.2, False), (0.9804, 1.2, True)):
            at = knots & (points.length == length) & (points.vds == vds)
            assert at.any() == found, (device, length, vds)

        record = json.loads((small_build / "fit" / "tt.json").read_text())
        judgement = judge.Judgement.from_dict(record["devices"][device]["judgement"])
        judged = sum(judgement.tally("knots", region).judged for region in judge.REGIONS)
        assert judged == int((knots & points.judged).sum()) > 0


def test_channel_is_fitted_where_it_carries_a_third_of_the_current():
    # Just over and just under a third, a leakage of the other sign, and a channel or a PSP current under the floor
    current = np.array([3e-9, 3e-9, 3e-9, 1.2e-11, 0.9e-11])
    leakage = np.array([1.999e-9, 2.001e-9, -1e-9, 0.3e-11, -0.2e-11])
    points = fit.Points(kind=np.full(5, "transfer"), length=np.full(5, 0.13), width=np.ones(5), vgs=np.zeros(5),
                        vds=np.full(5, 0.05), vsb=np.zeros(5), current=current, threshold=np.full(5, 0.4),
                        held={name: np.zeros(5, bool) for name in fit.CLASSES})
    channel, carried = fit.channel_points(points, leakage)
    assert np.allclose(channel.current, current - leakage, rtol=1e-15)
    assert list(carried) == [True, False, True, False, False]


@miss("miss:fit_recovery_threshold",
      "the threshold at the transfer width comes back within 1.11 mV, not 1 mV, with Eq. (8)'s l0 held in the last "
      "pass")
def test_recovered_threshold_at_the_transfer_width_within_one_millivolt(recovered):
    # The last pass holds the width term, so the knots take up its offset at the transfer width of 1 um, and at
    # the first knot the threshold shift of the cells' length terms takes up the rest.
    def threshold(vth0, values):
        found = np.array(vth0) + values["wvth"]
        found[0] += values["cells_shift_1"]
        return found

    error = np.abs(threshold(recovered.card.vth0, recovered.card.values) - threshold(VTH0, VALUES))
    assert error.max() <= 1e-3, error


def test_recovered_n0_within_two_percent(recovered):
    assert recovered.card.values["n0"] == pytest.approx(VALUES["n0"], rel=0.02)


def test_held_out_points_do_not_move_the_fit(recovered):
    # Every held-out current tripled, and the threshold of each point kept, gives the same card to the bit.
    card = known_card()
    points = fit.combine([fit.gather(sweep) for sweep in recovery_sweeps(card)])
    unseen = points.unseen
    assert unseen.any() and (~unseen).any()
    changed = dataclasses.replace(points, current=np.where(unseen, 3 * points.current, points.current))
    again = fit.fit_device(changed, card.temp_c, FIT, 1.0, known_leakage())
    assert again.card == recovered.card
    assert np.array_equal(again.held_out.current, 3 * recovered.held_out.current)


def cells_length_start() -> tuple[fit.Points, dict]:
    # The known card's channel at the cells' length, and its values with every cells' length term at zero and every
    # cells' length value at its scalar's
    card = known_card()
    points = fit.combine([fit.gather(sweep) for sweep in recovery_sweeps(card)])
    at = points.subset(np.isclose(points.length, FIT[0]) & ~points.unseen & points.judged)
    channel = dataclasses.replace(at, current=model.drain_current(card, *at.bias()))
    values = dict(VALUES) | {name: 0.0 for name in model.SURFACES} \
        | {f"{name}_cells": VALUES[name] for name in model.TWINNED}
    values |= {f"vth0_{k}": value for k, value in enumerate(VTH0)} | {f"kp_{k}": value for k, value in enumerate(KP)}
    values |= {f"{name}_{k}": 0.0 for name in model.DRAIN_KNOTTED for k in range(len(FIT))}
    return channel, values


def test_cells_length_pass_alone_recovers_the_cells_length_terms():
    card = known_card()
    channel, values = cells_length_start()
    solution = fit.cell_pass(channel, values, card.temp_c, FIT)
    found = solution.values
    current = model.drain_current(fit._card(found, card.temp_c, FIT), *channel.bias())
    assert np.max(np.abs(current / channel.current - 1)) <= 1e-3
    assert solution.record.evaluations > solution.record.iterations > 0
    assert all(found[name] == values[name] for name in fit.GLOBAL_TERMS + fit.CELL_HELD)


def test_a_pass_that_reaches_its_count_fails_naming_the_pass():
    channel, values = cells_length_start()
    free = [name for name in model.CELLS if name not in fit.CELL_HELD]
    with pytest.raises(fit.FitError, match="^cells' length pass: reached its planned count of 3 evaluations without "
                                           "converging$"):
        fit.solve("cells' length pass", channel, values, free, known_card().temp_c, FIT, 3, tied=False)


def test_last_pass_frees_the_drain_knots_and_ties_the_first_to_the_second(recovered):
    for name in model.DRAIN_KNOTTED:
        knots = getattr(recovered.card, name)
        assert knots[0] == knots[1]
        assert any(value != 0 for value in knots[1:]), name


def test_a_drain_knot_and_the_first_that_follows_it_are_recovered_together():
    # The known card with drain knots of its own, from the second fit length on, where the first follows the second.
    ndrain = (-0.04, -0.04, -0.03, -0.02, -0.02, -0.01, -0.01, 0.0)
    card = dataclasses.replace(known_card(), ndrain=ndrain)
    points = fit.combine([fit.gather(sweep) for sweep in recovery_sweeps(card)])
    beyond = points.subset((points.length > FIT[0] + 1e-9) & ~points.unseen & points.judged)
    channel = dataclasses.replace(beyond, current=model.drain_current(card, *beyond.bias()))
    values = dict(VALUES) | {f"vth0_{k}": value for k, value in enumerate(VTH0)} \
        | {f"kp_{k}": value for k, value in enumerate(KP)} \
        | {f"{name}_{k}": 0.0 for name in model.DRAIN_KNOTTED for k in range(len(FIT))} \
        | {f"ndrain_{k}": value for k, value in enumerate(ndrain)}
    values["ndrain_1"] = values["ndrain_0"] = 0.0
    solution = fit.solve("last pass", channel, values, ["ndrain_1"], card.temp_c, FIT, 200, tied=True)
    assert solution.values["ndrain_1"] == pytest.approx(-0.04, abs=1e-6)
    assert solution.values["ndrain_0"] == solution.values["ndrain_1"]


def test_cells_length_pass_needs_points_at_the_cells_length():
    card = known_card()
    points = fit.combine([fit.gather(sweep) for sweep in recovery_sweeps(card)])
    beyond = points.subset(points.length > FIT[0] + 1e-9)
    with pytest.raises(fit.FitError, match="no fit point at the cells' length 0.13 um"):
        fit.cell_pass(beyond, dict(VALUES), card.temp_c, FIT)


def test_a_body_sweep_away_from_the_first_fit_length_stops_the_fit():
    # The cells' length terms are fitted where the body sweep lies, so it must lie at the first knot.
    card = known_card()
    points = fit.combine([fit.gather(sweep) for sweep in recovery_sweeps(card)])
    moved = dataclasses.replace(points, length=np.where(points.kind == "body", FIT[1], points.length))
    with pytest.raises(fit.FitError, match="the body sweep is not at the first fit length 0.13 um alone"):
        fit.fit_device(moved, card.temp_c, FIT, 1.0, known_leakage())



def staged_points(kind, vds):
    count = len(kind)
    return fit.Points(kind=np.array(kind), length=np.full(count, 0.13), width=np.ones(count), vgs=np.full(count, 0.5),
                      vds=np.array(vds), vsb=np.zeros(count), current=np.full(count, 1e-6),
                      threshold=np.full(count, 0.4), held={name: np.zeros(count, bool) for name in fit.CLASSES})


def test_stages_take_the_body_sweep_at_its_listed_drain_biases_alone():
    points = staged_points(["body", "body", "body", "body", "transfer", "width"],
                           [0.05, 0.15, 1.2 + 2e-9, 1.2, 0.15, 0.45])
    staged = fit.stage_points(points, (0.05, 1.2))
    assert list(zip(staged.kind.tolist(), staged.vds.tolist())) == [("body", 0.05), ("body", 1.2),
                                                                    ("transfer", 0.15), ("width", 0.45)]



@pytest.mark.parametrize("floor", [threshold.FLOOR, threshold.FLOOR / 8])
def test_channel_points_are_taken_down_to_the_floor_given(floor):
    points = staged_points(["body"] * 4, [0.05] * 4)
    points = dataclasses.replace(points, current=np.array([floor * 0.999, floor * 1.001, 2 * floor, 1e-6]))
    leakage = np.array([0.0, 0.0, 1.5 * floor, 0.0])
    _, carried = fit.channel_points(points, leakage, floor)
    assert carried.tolist() == [False, True, False, True]


def test_cells_pass_takes_the_first_fit_length_down_to_its_own_floor():
    # A channel under the floor but over the cells' floor, at the first fit length and beyond it, and a channel
    # just under and just over the cells' floor at the first fit length
    floor = threshold.FLOOR / 8
    points = staged_points(["body"] * 4, [0.05] * 4)
    points = dataclasses.replace(points, length=np.array([0.13, 0.18, 0.13, 0.13]),
                                 current=np.array([1.2e-11, 1.2e-11, 3 * floor * 0.999, 3 * floor * 1.001]))
    leakage = np.array([0.7e-11, 0.7e-11, 2 * floor, 2 * floor])
    channel, carried, channelled = fit.channel_sets(points, leakage, 0.13, floor)
    assert np.allclose(channel.current, points.current - leakage, rtol=1e-15)
    assert carried.tolist() == [False, False, False, False]
    assert channelled.tolist() == [True, False, False, True]


def test_cells_floor_is_the_floor_over_the_most_fingers_of_a_cells_instance():
    from caswing import plan as plan_module
    from caswing.stages import fit as fit_stage

    plan = plan_module.load(plan_module.shipped_plan())
    assert max(one.fingers for one in plan.cells.instances) == 8
    assert fit_stage.cells_floor(plan) == threshold.FLOOR / 8

def test_stages_without_a_body_point_at_their_drain_biases_stop_the_fit():
    points = staged_points(["body", "transfer"], [0.15, 0.05])
    with pytest.raises(fit.FitError, match="no fit point of the body sweep at the drain biases 0.05, 1.2 V"):
        fit.stage_points(points, (0.05, 1.2))


# The fit's grid and parameters near a bound

def test_on_grid_takes_gate_steps_of_gate_sweeps_and_drain_steps_of_output_sweeps():
    kind = np.array(["transfer", "transfer", "body", "output", "output", "output"])
    vgs = np.array([0.015, 0.020, 0.030, 0.3, 0.4, 0.5])
    vds = np.array([0.05, 0.05, 1.2, 0.03, 0.04, 0.9])
    points = fit.Points(kind=kind, length=np.full(6, 0.13), width=np.ones(6), vgs=vgs, vds=vds, vsb=np.zeros(6),
                        current=np.full(6, 1e-6), threshold=np.full(6, 0.4),
                        held={name: np.zeros(6, bool) for name in fit.CLASSES})
    assert fit.on_grid(points, 0.015, 0.03).tolist() == [True, False, True, True, False, True]
    assert fit.on_grid(points, None, None).all()


def ended(name, value, low, high):
    return fit.Pass(name, 1, 1, "", ((name, value, low, high),))


@pytest.mark.parametrize("value, near", [
    (-20 + 0.039, True), (-20 + 0.041, False), (20 - 0.039, True), (20 - 0.041, False), (-20.0, True), (0.0, False)])
def test_a_parameter_within_a_thousandth_of_its_span_is_near_a_bound(value, near):
    assert bool(fit.near_bounds([ended("a2", value, -20.0, 20.0)])) is near


@pytest.mark.parametrize("ratio, near", [(1.0059, True), (1.0061, False), (1 / 1.0059, True), (1 / 1.0061, False)])
def test_positive_bounds_are_taken_on_the_logarithm(ratio, near):
    # Bounds of 1/20 to 20 times 1e-4 span a factor of 400, of which a thousandth is a factor of 400^0.001 = 1.0060.
    low, high = 5e-6, 2e-3
    value = low * ratio if ratio > 1 else high * ratio
    found = fit.near_bounds([ended("kp_1", value, low, high)])
    assert bool(found) is near
    assert not fit.near_bounds([ended("kp_1", 1e-4, low, high)])


def test_the_last_pass_that_frees_a_parameter_decides_in_either_order():
    at_bound, inside = ended("a2", 20.0, -20.0, 20.0), ended("a2", 0.5, -20.0, 20.0)
    assert [one.name for one in fit.near_bounds([inside, at_bound])] == ["a2"]
    assert fit.near_bounds([at_bound, inside]) == []


def test_parameters_near_a_bound_come_in_the_order_of_the_card():
    passes = [ended("kp_2", 5e-6, 5e-6, 2e-3), ended("vth0_1", -0.1, -0.1, 0.9), ended("a2", 20.0, -20.0, 20.0),
              ended("theta1", -2.0, -2.0, 10.0)]
    assert [one.name for one in fit.near_bounds(passes)] == ["theta1", "a2", "vth0_1", "kp_2"]
    assert [one.name for one in fit.near_bounds(passes[::-1])] == ["theta1", "a2", "vth0_1", "kp_2"]
