from pathlib import Path

import numpy as np
import pytest
from misses import miss
from scipy.integrate import cumulative_trapezoid, trapezoid
from scipy.optimize import brentq
from scipy.stats import norm

from caswing import threshold
from caswing.threshold import (METHODS, ExtractionError, constant_current, extract_all, integral_function,
                               linear_extrapolation, ratio, second_derivative, spread)

CASES = Path(__file__).parent / "cases"
VG = np.round(np.arange(301) * 0.005, 10)
VD = 0.05
FLOOR = 1e-12


def read_curve(path):
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert lines[0] == "vg_v,id_a"
    table = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    return table[:, 0], table[:, 1]


def exponential(vg, v0, slope):
    return 1e-7 * 10 ** ((vg - v0) / slope)


def from_transconductance(vg, knots):
    # Id = floor + integral of a piecewise-linear gm through the knots, exact by trapezoids on the knots.
    knot_v, knot_g = np.array(knots, dtype=float).T
    current = []
    for v in vg:
        u = np.union1d(knot_v[knot_v < v], [0.0, v])
        current.append(FLOOR + trapezoid(np.interp(u, knot_v, knot_g), u))
    return np.array(current)


def curvature_peaks(vg, peaks, sigma):
    # d2Id/dVg2 is a sum of Gaussians of height a centred at v0.
    current = np.full(len(vg), FLOOR)
    for v0, a in peaks:
        u = (vg - v0) / sigma
        current += a * sigma ** 2 * (u * norm.cdf(u) + norm.pdf(u))
    return current


def linear_region(vg, vt=0.45, k=2e-3, theta=0.5, series=0.0, join=0.05):
    # Id = K (Vg - VT - Vd/2) Vd / (1 + theta (Vg - VT)) through a series resistance, above VT + Vd/2 + join,
    # and an exponential below it that matches current and gm at the join.
    def strong(x):
        return VD / ((1 + theta * x) / (k * (x - VD / 2)) + series)

    step = 1e-7
    start = VD / 2 + join
    current = strong(start)
    gm = (strong(start + step) - strong(start - step)) / (2 * step)
    x = vg - vt
    return np.where(x >= start, strong(np.maximum(x, start)), current * np.exp((x - start) * gm / current))


def mobility_limited(vg, vt=0.4, k=2e-3, theta=0.3, theta2=0.0, series=0.0, g=0.04):
    # Id = K (Vgt - Vd/2) Vd / (1 + theta Vgt + theta2 Vgt^2) with Vgt smoothed through threshold as in
    # Eq. (5) of the subthreshold-swing paper, and equal source and drain resistors solved point by point.
    def device(gate, drain):
        overdrive = g * np.logaddexp(0, (gate - vt - drain / 2) / g)
        gate_term = overdrive + drain / 2
        return k * drain * overdrive / (1 + theta * gate_term + theta2 * gate_term ** 2)

    if series == 0:
        return device(vg, VD)
    return np.array([brentq(lambda i: i - device(v - i * series, VD - 2 * i * series), 0, VD / (2 * series),
                            xtol=1e-18, rtol=1e-14) for v in vg])


def w_over_l_at(vg, id, gate):
    return id[np.argmin(np.abs(vg - gate))] / threshold.CURRENT_PER_SQUARE


# constant current

def test_constant_current_on_exponential():
    id = exponential(VG, 0.4, 0.08)
    assert constant_current(VG, id, VD, 2.0) == pytest.approx(0.4 + 0.08 * np.log10(2), abs=1e-6)


def test_constant_current_target_just_inside_and_outside():
    id = exponential(VG, 0.4, 0.08)
    w_top = id[-1] / threshold.CURRENT_PER_SQUARE
    assert constant_current(VG, id, VD, 0.999 * w_top) == pytest.approx(1.5, abs=1e-3)
    with pytest.raises(ExtractionError, match="never reaches"):
        constant_current(VG, id, VD, 1.001 * w_top)
    w_bottom = id[0] / threshold.CURRENT_PER_SQUARE
    assert constant_current(VG, id, VD, 1.001 * w_bottom) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ExtractionError, match="already above"):
        constant_current(VG, id, VD, 0.999 * w_bottom)


@pytest.mark.parametrize("w_over_l", [0, -1, np.nan, None])
def test_constant_current_bad_w_over_l(w_over_l):
    with pytest.raises(ExtractionError):
        constant_current(VG, exponential(VG, 0.4, 0.08), VD, w_over_l)


# linear extrapolation

PLATEAU = [(0, 0), (0.3, 0), (0.5, 1e-4), (0.9, 1e-4), (1.5, 0.5e-4)]


def test_linear_extrapolation_on_plateau():
    # On the plateau Id = floor + gm (Vg - 0.4).
    id = from_transconductance(VG, PLATEAU)
    assert linear_extrapolation(VG, id, VD) == pytest.approx(0.4 - VD / 2, abs=1e-3)


@pytest.mark.parametrize("first, second, expected", [
    (2e-4, 1e-4, 0.4),
    # Id(0.8) = 0.3 first + 0.1 (first + second)/2, and the tangent is 0.8 - Id(0.8)/second.
    (1e-4, 2e-4, 0.575),
])
def test_linear_extrapolation_takes_the_larger_gm(first, second, expected):
    knots = [(0, 0), (0.3, 0), (0.5, first), (0.7, first), (0.8, second), (1.0, second), (1.5, second / 2)]
    id = from_transconductance(VG, knots)
    assert linear_extrapolation(VG, id, VD) == pytest.approx(expected - VD / 2, abs=1e-3)


def test_linear_extrapolation_peak_at_the_end():
    vg = np.array([0, 0.1, 0.2, 0.3, 0.4])
    # gm is 30, 35, 30 uA/V at the last three points with 11 uA there, and 30, 45, 50 uA/V with 13 uA.
    # The third curve has its largest gm at the first point.
    assert linear_extrapolation(vg, np.array([1, 2, 4, 8, 11]) * 1e-6, VD) == pytest.approx(
        0.3 - 8 / 35 - VD / 2, abs=1e-9)
    with pytest.raises(ExtractionError, match="no peak"):
        linear_extrapolation(vg, np.array([1, 2, 4, 8, 13]) * 1e-6, VD)
    with pytest.raises(ExtractionError, match="no peak"):
        linear_extrapolation(vg, np.array([1, 5, 6, 6.5, 7]) * 1e-6, VD)


# second derivative

def test_second_derivative_on_one_peak():
    id = curvature_peaks(VG, [(0.5125, 2e-3)], 0.05)
    w_over_l = w_over_l_at(VG, id, 0.4)
    assert second_derivative(VG, id, VD, w_over_l) == pytest.approx(0.5125, abs=1e-3)


def test_second_derivative_window_edge():
    id = curvature_peaks(VG, [(0.5, 2e-3)], 0.05)
    assert second_derivative(VG, id, VD, w_over_l_at(VG, id, 0.355)) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ExtractionError, match="no peak"):
        second_derivative(VG, id, VD, w_over_l_at(VG, id, 0.345))


@pytest.mark.parametrize("taller, other", [(0.48, 0.54), (0.54, 0.48)])
def test_second_derivative_two_peaks(taller, other):
    for share, raises in ((0.88, False), (0.92, True)):
        id = curvature_peaks(VG, [(taller, 2e-3), (other, share * 2e-3)], 0.015)
        w_over_l = w_over_l_at(VG, id, 0.44)
        if raises:
            with pytest.raises(ExtractionError, match="two peaks"):
                second_derivative(VG, id, VD, w_over_l)
        else:
            assert second_derivative(VG, id, VD, w_over_l) == pytest.approx(taller, abs=1e-3)


def test_second_derivative_without_constant_current():
    id = curvature_peaks(VG, [(0.5, 2e-3)], 0.05)
    with pytest.raises(ExtractionError, match="constant-current"):
        second_derivative(VG, id, VD, 1e6)


def test_second_derivative_on_the_013_curve():
    # At the deck's tolerances d2Id/dVg2 has one peak, about 75 mV above the constant-current threshold.
    vg, id = read_curve(CASES / "nmos_l013_tt_25c_vd50m.csv")
    w_over_l = 1 / 0.13
    assert constant_current(vg, id, VD, w_over_l) == pytest.approx(0.453, abs=1e-3)
    assert second_derivative(vg, id, VD, w_over_l) == pytest.approx(0.528, abs=2e-3)


def test_second_derivative_on_the_013_curve_at_default_tolerance():
    # ngspice's default reltol and abstol add a second peak at 0.565 V, 92.5% of the one at
    # 0.530 V and inside the window, so the method raises (design review R6).
    vg, id = read_curve(CASES / "nmos_l013_tt_25c_vd50m_default_tolerance.csv")
    with pytest.raises(ExtractionError, match=r"two peaks .* 0\.5650 V .* 0\.5300 V"):
        second_derivative(vg, id, VD, 1 / 0.13)


# ratio

@pytest.mark.parametrize("series", [0, 1e3])
def test_ratio_on_linear_region(series):
    id = linear_region(VG, series=series)
    assert ratio(VG, id, VD) == pytest.approx(0.45, abs=1e-3)


def test_window_start_just_inside_and_past_the_end():
    # The window starts at VT + 200 mV = 0.65 V. Cut after 0.675 V the sweep leaves 5 points from 0.655 V,
    # after 0.665 V only 4 from 0.65 V. gm at the last point is a one-sided difference, which costs 1 mV here.
    id = linear_region(VG)
    assert ratio(VG[:136], id[:136], VD) == pytest.approx(0.45, abs=2e-3)
    with pytest.raises(ExtractionError, match="fewer than 5 points"):
        ratio(VG[:134], id[:134], VD)


def test_integral_function_window_past_the_end():
    # D is small within a few points of Vmax, so the integral function needs a wider window than the
    # ratio method, and a sweep that ends 25 mV past the window start fails.
    id = linear_region(VG)
    assert integral_function(VG[:200], id[:200], VD) == pytest.approx(0.45, abs=1e-3)
    with pytest.raises(ExtractionError, match="fewer than 5 points"):
        integral_function(VG[:134], id[:134], VD)


@pytest.mark.parametrize("method", [ratio, integral_function])
def test_window_start_below_the_sweep(method):
    id = linear_region(VG)
    kept = VG >= 0.66 - 1e-9
    with pytest.raises(ExtractionError, match="at or below the start of the sweep"):
        method(VG[kept], id[kept], VD)


@pytest.mark.parametrize("method", [ratio, integral_function])
@pytest.mark.parametrize("overdrive", [0, -0.1, np.nan, np.inf, None, "wide"])
def test_window_overdrive_garbled(method, overdrive):
    with pytest.raises(ExtractionError):
        method(VG, linear_region(VG), VD, overdrive=overdrive)


def test_ratio_falling_current():
    id = linear_region(VG)
    id[-3:] = id[-4] * np.array([0.99, 0.98, 0.97])
    with pytest.raises(ExtractionError, match="gm not positive"):
        ratio(VG, id, VD)


# integral function

@pytest.mark.parametrize("series", [0, 1e3, 10e3])
def test_integral_function_ignores_series_resistance(series):
    id = linear_region(VG, series=series)
    assert integral_function(VG, id, VD) == pytest.approx(0.45, abs=1e-3)
    assert integral_function(VG, id, VD, vmax=1.2) == pytest.approx(0.45, abs=1e-3)


def test_integral_function_threshold_at_the_sweep_start():
    id = linear_region(VG)
    for start, raises in ((0.445, False), (0.455, True), (0.6, True)):
        kept = VG >= start - 1e-9
        if raises:
            with pytest.raises(ExtractionError, match="outside the sweep"):
                integral_function(VG[kept], id[kept], VD)
        else:
            assert integral_function(VG[kept], id[kept], VD) == pytest.approx(0.45, abs=1e-3)


@pytest.mark.parametrize("vmax", [1.2025, 2.0, -1.0, np.nan])
def test_integral_function_vmax_off_the_curve(vmax):
    with pytest.raises(ExtractionError):
        integral_function(VG, linear_region(VG), VD, vmax=vmax)


def test_integral_function_fit_not_converged(monkeypatch):
    class Failed:
        success = False
        message = "maximum number of evaluations"
        x = np.array([0.45])

    monkeypatch.setattr(threshold, "least_squares", lambda *args, **kwargs: Failed())
    with pytest.raises(ExtractionError, match="did not converge"):
        integral_function(VG, linear_region(VG), VD)


# one Vd/2 convention

@pytest.mark.parametrize("method", [
    pytest.param(linear_extrapolation, marks=miss(
        "miss:vds_half_linear_extrapolation", "the tangent at peak gm gives 386.4 mV against VT = 400 mV")),
    ratio,
    integral_function,
])
def test_one_vds_half_convention(method):
    # Id = K (Vg - VT - Vd/2) Vd / (1 + theta (Vg - VT)) with theta = 0.4 /V, VT = 400 mV. Before the
    # convention was shared, linear extrapolation gave 386.4 mV and the ratio and integral-function methods,
    # which took no Vd/2 off, 424.2 and 422.1 mV. The tangent at peak gm stays 13.6 mV low because the
    # mobility reduction bends the curve at the gm peak.
    id = mobility_limited(VG, k=1e-3, theta=0.4)
    assert method(VG, id, VD) == pytest.approx(0.400, abs=2e-3)


# strong-inversion window

@pytest.mark.parametrize("method", [ratio, integral_function])
def test_window_does_not_matter_without_second_order_mobility(method):
    # Measured: ratio 399.6 and 399.9 mV, integral function 398.6 and 399.9 mV at 0.2 and 0.3 V overdrive.
    id = mobility_limited(VG)
    assert method(VG, id, VD, overdrive=0.2) == pytest.approx(0.400, abs=1.5e-3)
    assert method(VG, id, VD, overdrive=0.3) == pytest.approx(0.400, abs=1.5e-3)


@pytest.mark.parametrize("method", [ratio, integral_function])
def test_window_moves_the_threshold_with_second_order_mobility(method):
    # With theta2 = 0.2 /V2 the curve bends more the higher the window, as the kit's does, and both
    # methods read a higher threshold: ratio 436.8, 452.0, 469.1 mV and integral function 388.0, 408.2,
    # 422.1 mV at 0.1, 0.2 and 0.3 V overdrive.
    id = mobility_limited(VG, theta2=0.2)
    low, middle, high = (method(VG, id, VD, overdrive=overdrive) for overdrive in (0.1, 0.2, 0.3))
    assert low < middle < high
    assert high - low > 0.030


@pytest.mark.parametrize("method", [ratio, integral_function])
def test_window_ignores_a_gm_peak_moved_by_series_resistance(method):
    # 200 Ohm at source and at drain moves the gm peak from 0.57 V to 0.525 V. Measured: ratio 437.0 and
    # 437.2 mV, integral function 405.6 and 405.7 mV.
    plain = mobility_limited(VG, theta2=0.15)
    resisted = mobility_limited(VG, theta2=0.15, series=200)
    peaks = [VG[np.argmax(np.gradient(id, VG))] for id in (plain, resisted)]
    assert peaks[0] - peaks[1] > 0.040
    assert method(VG, resisted, VD) == pytest.approx(method(VG, plain, VD), abs=1e-3)


def series_curves():
    lines = [line for line in (CASES / "tt_25c_vd50m_series.csv").read_text().splitlines()
             if line and not line.startswith("#")]
    names = lines[0].split(",")
    table = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    return table[:, 0], dict(zip(names[1:], table[:, 1:].T))


def test_gm_peak_moves_with_series_resistance_on_psp():
    # The case that the window must withstand: on the kit's NMOS at 0.13 um, tt, 50 mV, 200 Ohm at source
    # and drain moves the gm peak from 0.885 V to 0.74 V.
    vg, curves = series_curves()
    peaks = [vg[np.argmax(np.gradient(curves[name], vg))] for name in ("nmos_l0.13_0ohm", "nmos_l0.13_200ohm")]
    assert peaks == pytest.approx([0.885, 0.74])


@pytest.mark.parametrize("curve", ["nmos_l0.13", "nmos_l1", "pmos_l0.13", "pmos_l1"])
@pytest.mark.parametrize("method", [ratio, integral_function])
def test_series_resistance_on_psp(method, curve):
    # 200 Ohm at source and drain may move the threshold by at most 10 mV, the level-3 bench's bound. With
    # the window at the gm peak the NMOS 0.13 um integral-function threshold moved by 46.2 mV (615.6 to
    # 569.4 mV) and the ratio threshold by 30.1 mV.
    vg, curves = series_curves()
    plain, resisted = curves[f"{curve}_0ohm"], curves[f"{curve}_200ohm"]
    assert method(vg, resisted, VD) == pytest.approx(method(vg, plain, VD), abs=10e-3)


# garbled and missing input, every method

CALLS = {
    "constant_current": lambda vg, id, vd: constant_current(vg, id, vd, 1.0),
    "linear_extrapolation": linear_extrapolation,
    "second_derivative": lambda vg, id, vd: second_derivative(vg, id, vd, 1.0),
    "ratio": ratio,
    "integral_function": integral_function,
}


def garbled():
    id = linear_region(VG)
    with_nan = id.copy()
    with_nan[150] = np.nan
    negative = id.copy()
    negative[10] = -1e-12
    infinite = id.copy()
    infinite[200] = np.inf
    return {
        "nan": (VG, with_nan, VD),
        "negative": (VG, negative, VD),
        "infinite": (VG, infinite, VD),
        "unequal": (VG[:-1], id, VD),
        "no current": (VG, None, VD),
        "no gate": (None, id, VD),
        "no drain bias": (VG, id, None),
        "negative drain bias": (VG, id, -VD),
        "descending": (VG[::-1], id[::-1], VD),
        "repeated gate": (np.concatenate([VG[:100], VG[99:-1]]), id, VD),
        "text": (VG, ["a"] * len(VG), VD),
        "2-D": (VG[None, :], id[None, :], VD),
        "one point": (VG[:1], id[:1], VD),
    }


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("case", list(garbled()))
def test_garbled_input_raises(method, case):
    with pytest.raises(ExtractionError):
        CALLS[method](*garbled()[case])


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("value", [0.0, 0.99e-14, -0.99e-14])
def test_current_within_the_resolution_is_taken(method, value):
    # A point far below threshold that reads zero or a few fA of either sign leaves every method as it was.
    id = linear_region(VG)
    changed = id.copy()
    changed[10] = value
    assert outcome(method, changed) == outcome(method, id)


def outcome(method, id):
    try:
        return CALLS[method](VG, id, VD)
    except ExtractionError as error:
        return str(error)


@pytest.mark.parametrize("method", METHODS)
def test_current_negative_past_the_resolution_raises(method):
    id = linear_region(VG)
    id[10] = -1.01e-14
    with pytest.raises(ExtractionError, match="drain current negative at Vg = 0.05 V"):
        CALLS[method](VG, id, VD)


# PMOS turned into magnitudes

def test_pmos_magnitudes_give_identical_thresholds():
    for vg, id in (read_curve(CASES / "nmos_l013_tt_25c_vd50m.csv"), (VG, linear_region(VG, series=1e3))):
        nmos = extract_all(vg, id, VD, 1 / 0.13)
        pmos = extract_all(np.abs(-vg), np.abs(-id), np.abs(-VD), 1 / 0.13)
        assert list(pmos) == list(METHODS)
        for method in METHODS:
            if isinstance(nmos[method], ExtractionError):
                assert str(pmos[method]) == str(nmos[method])
            else:
                assert pmos[method] == nmos[method]


def test_negative_pmos_curve_raises():
    vg, id = read_curve(CASES / "nmos_l013_tt_25c_vd50m.csv")
    for method in METHODS:
        with pytest.raises(ExtractionError):
            CALLS[method](-vg, -id, -VD)


# extract_all and spread

def test_extract_all_keeps_failures():
    vg, id = read_curve(CASES / "nmos_l013_tt_25c_vd50m_default_tolerance.csv")
    results = extract_all(vg, id, VD, 1 / 0.13)
    assert list(results) == list(METHODS)
    assert isinstance(results["second_derivative"], ExtractionError)
    assert results["constant_current"] == pytest.approx(0.4532, abs=1e-4)


def test_spread_in_both_orders():
    values = {"constant_current": 0.40, "ratio": 0.47, "linear_extrapolation": 0.43,
              "second_derivative": ExtractionError("two peaks")}
    assert spread(values) == pytest.approx(0.07)
    assert spread(dict(reversed(values.items()))) == pytest.approx(0.07)
    assert spread({"ratio": 0.40, "constant_current": 0.47}) == pytest.approx(0.07)


@pytest.mark.parametrize("values", [
    {"ratio": 0.4},
    {"ratio": 0.4, "constant_current": ExtractionError("failed")},
    {},
    None,
    {"ratio": 0.4, "constant_current": np.nan},
    {"ratio": 0.4, "constant_current": None},
    {"ratio": 0.4, "constant_current": "0.45"},
])
def test_spread_needs_two_numbers(values):
    with pytest.raises(ExtractionError):
        spread(values)


@pytest.mark.parametrize("method", METHODS)
def test_flat_curve_raises(method):
    with pytest.raises(ExtractionError):
        CALLS[method](VG, np.full(len(VG), 1e-6), VD)


@pytest.mark.parametrize("method, id, threshold_v", [
    (ratio, linear_region(VG), 0.45),
    (linear_extrapolation, from_transconductance(VG, PLATEAU), 0.4 - VD / 2),
])
def test_extrapolated_threshold_outside_the_sweep(method, id, threshold_v):
    for start, raises in ((threshold_v - 0.005, False), (threshold_v + 0.005, True)):
        kept = VG >= start - 1e-9
        if raises:
            with pytest.raises(ExtractionError, match="outside the sweep"):
                method(VG[kept], id[kept], VD)
        else:
            assert method(VG[kept], id[kept], VD) == pytest.approx(threshold_v, abs=1e-3)


# window search

OVERDRIVE = threshold.OVERDRIVE


def counted_fit(excess):
    # A stand-in fit whose excess over the window start is excess(Vg), counting its calls.
    calls = []

    def fit(k):
        calls.append(k)
        return excess(VG[k]) - OVERDRIVE + VG[k]
    return fit, calls


@pytest.mark.parametrize("peak", [0.3, 1.3])
def test_window_search_on_a_straight_excess_takes_few_fits(peak):
    # The threshold rises 0.6 V a volt of window start, so the fixed-point step alone closes 40% of the
    # distance a fit, and walking the grid from either side would take a dozen fits or more.
    fit, calls = counted_fit(lambda v: 0.4 * (0.8 - v))
    gm = -np.abs(VG - peak)
    assert threshold._anchored(VG, gm, fit, OVERDRIVE, "test") == pytest.approx(0.6, abs=1e-9)
    assert len(calls) <= 5


def test_window_search_stays_clear_of_a_change_near_the_end():
    # The excess hardly moves near the gm peak, so a free secant step would land in the last points, where the
    # excess turns positive again as the integral function's does, and report a window past the end.
    fit, calls = counted_fit(lambda v: 0.05 if v >= 1.45 else 0.02 * (1 - ((v - 0.3) / 0.5) ** 4))
    gm = -np.abs(VG - 0.3)
    assert threshold._anchored(VG, gm, fit, OVERDRIVE, "test") == pytest.approx(0.6, abs=1e-9)
    assert max(calls) < 290


def test_window_search_stays_clear_of_a_change_near_the_start():
    # The same from above, with the excess negative again in the first points of the sweep.
    fit, calls = counted_fit(lambda v: -0.05 if v <= 0.05 else -0.02 * (1 - ((1.3 - v) / 0.5) ** 4))
    gm = -np.abs(VG - 1.3)
    assert threshold._anchored(VG, gm, fit, OVERDRIVE, "test") == pytest.approx(0.6, abs=1e-9)
    assert min(calls) > 10


# the integral-function fit, all trial thresholds at once

def integral_problem():
    vg, id = read_curve(CASES / "nmos_l013_tt_25c_vd50m.csv")
    vmax, window = float(vg[-1]), slice(150, None)
    vgg = vmax - vg[::-1]
    resistance = VD / id[::-1]
    integral = (cumulative_trapezoid(vgg, resistance * vgg, initial=0)
                - cumulative_trapezoid(resistance * vgg, vgg, initial=0))[::-1]
    return threshold._IntegralFit(vgg[::-1][window], integral[window], vmax), vg[150]


def test_integral_costs_at_once_equal_one_at_a_time():
    problem, highest = integral_problem()
    trials = np.linspace(-1.0, highest - 1e-6, 81)
    one_at_a_time = [np.sum(problem.residual([value]) ** 2) for value in trials]
    assert problem.costs(trials) == pytest.approx(one_at_a_time, rel=1e-12)


@pytest.mark.parametrize("vt", [0.2, 0.5, 0.7])
def test_integral_jacobian_matches_a_central_difference(vt):
    problem, _ = integral_problem()
    step = 1e-6
    difference = (problem.residual([vt + step]) - problem.residual([vt - step])) / (2 * step)
    assert problem.jacobian([vt])[:, 0] == pytest.approx(difference, rel=1e-5, abs=1e-9)
