import math

import numpy as np
import pytest

from caswing import model

# A card whose terms are all in play at the bias points below, with round values
VALUES = {
    "theta1": 0.3, "theta2": 0.1, "ec": 5.0, "a": 1.2, "ld": 0.02, "rds": 100.0, "dl": 0.02,
    "n0": 1.2, "a1": 2.0, "a2": 0.5, "l0": 0.5, "r0": 0.05, "r1": 0.0, "m": 1.0, "smoothing": 2.0,
    "v1": 0.8, "gamma": 0.3, "phi": 0.8, "knee": 0.5, "ngate": 0.2, "nwidth": 0.02, "nbody": 0.1, "kbody": 0.2,
    "wvth": 0.01, "wbeta": 0.0, "theta1l": 0.0, "theta2l": 0.0, "mobility_share": 0.5,
}
CARD = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4), values=VALUES)
VT = 1.380649e-23 * 298.15 / 1.602176634e-19


def by_hand(vgs: float, vds: float) -> dict:
    # L 1 um is a knot, so Vth0 = 0.40 V and mu0 Cox = 3e-4 A/V^2 there; W 1 um, Vsb 0 V.
    leff = 1.0 - 0.02
    vth = 0.40 + 0.01 / 1.0 - 0.05 / leff * 0.8 * (math.exp(-0.05 / 0.8) - math.exp(-vds / 0.8))
    slope = 2.0 * math.exp(-leff / 0.5)
    intercept = 1.2 + slope * 0.5
    below = VT * math.log(1 + math.exp((vth - vgs) / VT))
    n = (intercept + slope * vds) * (1 + 0.2 * below) * (1 + 0.02 / 1.0)
    g = n * VT
    vgte = g * math.log(1 + math.exp((vgs - vth) / g))
    field = leff * 5.0
    vdsat = field * (math.sqrt(1 + 2 * vgte / (1.2 * field)) - 1)
    knee = vdsat * (1 - math.exp(-vds / (2 * VT + 0.5 * vdsat)))
    vdsx = vds / math.sqrt(1 + (vds / knee) ** 2)
    charge = vgte - 0.6 * vdsx
    reduced = vgte - 0.5 * 0.6 * vdsx
    mobility = 1 / (1 + 0.3 * reduced + 0.1 * reduced ** 2)
    conductance = 3e-4 * mobility * 1.0 / leff * charge / (1 + vdsx / field) \
        * (1 + 0.02 / leff * math.log(1 + (vds - vdsx) / (0.02 * 5.0)))
    current = conductance * vdsx / (1 + 100.0 * conductance)
    return {"vth": vth, "n": n, "vgte": vgte, "vdsat": vdsat, "vdsx": vdsx, "current": current}


@pytest.mark.parametrize("vgs", [0.1, 0.4, 1.2], ids=["deep subthreshold", "threshold", "strong inversion"])
def test_current_against_a_hand_calculation(vgs):
    hand = by_hand(vgs, 0.6)
    terms = model.evaluate(CARD, vgs, 0.6, 0.0, 1.0, 1.0)
    for name, value in hand.items():
        assert float(getattr(terms, name)) == pytest.approx(value, rel=1e-9), name


def test_hand_calculation_is_where_it_should_be():
    # At the threshold bias the overdrive is g ln 2, and far below it the current falls by decades.
    at = by_hand(by_hand(0.4, 0.6)["vth"], 0.6)
    assert at["vgte"] == pytest.approx(at["n"] * VT * math.log(2), rel=1e-12)
    assert by_hand(0.1, 0.6)["current"] < 1e-3 * at["current"] < by_hand(1.2, 0.6)["current"]


def test_swing_slope_and_intercept_are_not_interchangeable():
    # n at Vds 0.6 V is intercept + slope * Vds = 1.5099. With the two exchanged it is 1.0862, which moves the
    # deep subthreshold current by more than a decade.
    decay = math.exp(-0.98 / 0.5)
    slope = 2.0 * decay
    intercept = 1.2 + slope * 0.5
    assert intercept + slope * 0.6 == pytest.approx(1.50989, abs=1e-5)
    assert slope + intercept * 0.6 == pytest.approx(1.08623, abs=1e-5)
    swapped = dict(VALUES, n0=slope, a1=intercept / decay, a2=0.0)
    card = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4), values=swapped)
    assert float(model.evaluate(card, 0.1, 0.6, 0.0, 1.0, 1.0).n) < \
        float(model.evaluate(CARD, 0.1, 0.6, 0.0, 1.0, 1.0).n)
    right = float(model.drain_current(CARD, 0.1, 0.6, 0.0, 1.0, 1.0))
    wrong = float(model.drain_current(card, 0.1, 0.6, 0.0, 1.0, 1.0))
    assert abs(math.log10(wrong / right)) > 1


def test_factor_of_two_in_current_factor_is_seen():
    doubled = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(4e-4, 6e-4), values=VALUES)
    ratio = model.drain_current(doubled, 1.2, 0.6, 0.0, 1.0, 1.0) / model.drain_current(CARD, 1.2, 0.6, 0.0, 1.0, 1.0)
    assert 1.5 < float(ratio) < 2.0


def test_current_is_zero_at_zero_drain_bias_and_rises_with_it():
    vds = np.linspace(0, 1.5, 151)
    current = model.drain_current(CARD, 0.8, vds, 0.0, 1.0, 1.0)
    assert current[0] == 0 and np.all(np.diff(current) > 0)


def test_card_refuses_a_missing_parameter_and_bad_knots():
    with pytest.raises(model.ModelError, match="card lacks knee"):
        model.Card(25.0, (0.1, 1.0), (0.45, 0.4), (2e-4, 3e-4), {k: v for k, v in VALUES.items() if k != "knee"})
    with pytest.raises(model.ModelError, match="not positive and strictly ascending"):
        model.Card(25.0, (1.0, 0.1), (0.45, 0.4), (2e-4, 3e-4), VALUES)
    with pytest.raises(model.ModelError, match="current factor is not positive"):
        model.Card(25.0, (0.1, 1.0), (0.45, 0.4), (2e-4, 0.0), VALUES)
    with pytest.raises(model.ModelError, match="at least two"):
        model.Card(25.0, (0.1,), (0.45,), (2e-4,), VALUES)


def test_every_parameter_is_named_as_the_papers_or_our_own():
    assert set(model.PAPER).isdisjoint(model.OWN)
    assert set(model.SCALARS) == set(VALUES)
    assert {"v1", "gamma", "wvth", "wbeta"} <= set(model.OWN)
    assert set(model.KNOTS) == set(model.KNOTTED)


def test_drain_term_saturates_and_is_zero_at_the_reference_bias():
    # Design review R7: Vth falls with drain bias, by less at each step, towards
    # Vth0 - sigma v1 exp(-0.05 / v1) with sigma = r0 / Leff^m.
    vds = np.array([0.05, 0.3, 0.6, 0.9, 1.2, 1.5, 50.0])
    vth = model.evaluate(CARD, 1.0, vds, 0.0, 1.0, 1.0).vth
    assert vth[0] == pytest.approx(0.41, abs=1e-12)
    steps = -np.diff(vth[:-1])
    assert np.all(steps > 0) and np.all(np.diff(steps) < 0)
    assert vth[-1] == pytest.approx(0.41 - 0.05 / 0.98 * 0.8 * math.exp(-0.05 / 0.8), abs=1e-9)


def test_body_term_raises_the_threshold_and_lowers_n_and_the_current_factor():
    # Design review R11: Vth rises by gamma (sqrt(phi + Vsb) - sqrt(phi)), and n and the current factor fall by
    # 1 + nbody and 1 + kbody times the same root difference.
    root = math.sqrt(0.8 + 0.9) - math.sqrt(0.8)
    zero = model.evaluate(CARD, 1.0, 0.6, 0.0, 1.0, 1.0)
    biased = model.evaluate(CARD, 1.0, 0.6, 0.9, 1.0, 1.0)
    assert float(biased.vth - zero.vth) == pytest.approx(0.3 * root, abs=1e-12)
    low = model.evaluate(CARD, 0.0, 0.6, np.array([0.0, 0.9]), 1.0, 1.0)
    below_zero = VT * math.log1p(math.exp((float(low.vth[0]) - 0.0) / VT))
    below_biased = VT * math.log1p(math.exp((float(low.vth[1]) - 0.0) / VT))
    ratio = float(low.n[1] / low.n[0])
    gate = (1 + 0.2 * below_biased) / (1 + 0.2 * below_zero)
    assert ratio == pytest.approx(gate / (1 + 0.1 * root), rel=1e-12)


@pytest.mark.parametrize("vds", [0.05, 1.2])
def test_current_falls_all_the_way_below_threshold(vds):
    # An off device of a cell sees Vgs down to minus the supply, where the gate term must not turn the current up.
    values = dict(VALUES, ngate=1.2)
    card = model.Card(temp_c=125.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4), values=values)
    vgs = np.linspace(0.45, -2.0, 491)
    current = model.drain_current(card, vgs, vds, 0.0, 0.13, 0.42)
    assert np.all(np.diff(current) < 0)
