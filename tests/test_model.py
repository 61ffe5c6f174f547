import dataclasses
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from caswing import model

# A card whose terms are all in play at the bias points below, with round values
VALUES = {
    "theta1": 0.3, "theta2": 0.1, "ec": 5.0, "ld": 0.02, "rds": 100.0, "dl": 0.02,
    "n0": 1.2, "a1": 0.1, "a2": 0.5, "l0": 0.5, "r0": 0.05, "r1": 0.02, "m": 1.0, "smoothing": 2.0,
    "v1": 0.8, "gamma": 0.3, "phi": 0.8, "ngate": 0.2, "nwidth": 0.02, "nbody": 0.1, "kbody": 0.2,
    "wvth": 0.01, "wbeta": 0.0, "theta1l": 0.0, "theta2l": 0.0, "mobility_share": 0.5,
    "theta1body": 0.1, "coulomb": 1.5, "cbulk": 0.3, "dcharge": 0.2, "dwidth": 0.1, "v1body": 0.1,
}
VALUES |= {name: 0.0 for name in model.SURFACES} | {f"{name}_cells": VALUES[name] for name in model.TWINNED}
CARD = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4), values=VALUES)
VT = 1.380649e-23 * 298.15 / 1.602176634e-19

# Cells' length terms, one of each kind on each quantity, for the card below
CELL_VALUES = {"theta1_cells": 0.35, "cells_swing_1": 0.02, "cells_shift_s": -0.01, "cells_swing_d": 0.05,
               "cells_factor_w": -0.03, "cells_coulomb_ws": 0.2, "cells_field_ss": -0.1, "cells_factor_ws": 0.02,
               "cells_smoothing_sd": 0.3}
CELL_CARD = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4),
                       values=VALUES | CELL_VALUES)


def solve_charge(v: float) -> float:
    # Solved for ln q, which keeps the relative accuracy where q is far below 1
    return math.exp(brentq(lambda y: 2 * math.exp(y) + y - v, min(v, 0.0) - 1.0, max(v, 1.0), xtol=1e-15,
                           rtol=1e-15))


def by_hand(vgs: float, vds: float, vsb: float = 0.0, length: float = 1.0, width: float = 1.0,
            cells: dict | None = None, drain_knots: tuple = (0.0, 0.0)) -> dict:
    # L 1 um and 0.1 um are knots, so Vth0 and mu0 Cox are the knot values there and the cells' taper is 0 or 1.
    # Drain_knots gives ndrain and dibl at L 1 um, which the scalars' set alone takes.
    vth0, kp, taper = {1.0: (0.40, 3e-4, 0.0), 0.1: (0.45, 2e-4, 1.0)}[length]
    ndrain, dibl = drain_knots if taper == 0 else (0.0, 0.0)
    p = VALUES | (cells or {})
    w, d = 1 / width - 1.0, vds / 1.2
    root = math.sqrt(0.8 + vsb)
    s = root - math.sqrt(0.8)
    basis = {"1": 1.0, "w": w, "s": s, "d": d, "ww": w * w, "ss": s * s, "dd": d * d, "ws": w * s, "wd": w * d,
             "sd": s * d}
    term = {target: taper * sum(value * basis[name.split("_")[2]] for name, value in p.items()
                                if name.startswith(f"cells_{target}_"))
            for target in ("shift", "swing", "factor", "coulomb", "field", "smoothing")}
    leff = length - 0.02
    sigma = (0.05 + 0.02 * s) / leff * (1 + 0.1 / width) * math.exp(dibl)
    v1 = 0.8 * (1 + 0.1 * s)
    drain = sigma * v1 * math.log((1 + vds / v1) / (1 + 0.05 / v1))
    static = vth0 + 0.01 / width + 0.3 * s + term["shift"]
    n_bias = (1.2 + 0.1 * math.exp(-leff / 0.5) * (0.5 + vds)) / (1 + 0.1 * s) * (1 + 0.02 / width) \
        * math.exp(term["swing"]) * math.exp(ndrain * (vds - 0.05) / 1.2)

    def swing(vth):
        return n_bias * (1 + 0.2 * VT * math.log1p(math.exp((vth - vgs) / VT)))

    vth = static - drain
    qs = solve_charge((vgs - vth) / (swing(vth) * VT))
    vth = static - drain / (1 + 0.2 * qs)
    n = swing(vth)
    qs = solve_charge((vgs - vth) / (n * VT))
    lam = 2 * VT / (leff * 5.0 * math.exp(term["field"]))
    qdsat = qs - (2 * qs + 1) / (1 + math.sqrt(1 + lam * (2 * qs + 1)))
    # The positive part of qdsat over 1% of qs, in logarithms, as it underflows far below threshold
    spread = 0.01 * qs
    ratio = qdsat / spread
    ln_qdsat = math.log(spread) + (ratio if ratio < -40 else math.log(math.log1p(math.exp(ratio))))
    vdsat = VT * (2 * (qs - math.exp(ln_qdsat)) + math.log(qs) - ln_qdsat)
    smoothing = 2.0 * math.exp(term["smoothing"])
    vdsx = vds / (1 + (vds / vdsat) ** smoothing) ** (1 / smoothing)
    qd = solve_charge((vgs - vth) / (n * VT) - vdsx / VT)
    reduced = 2 * n * VT * (qs - 0.5 * 0.5 * (qs - qd))
    theta1 = taper * p["theta1_cells"] + (1 - taper) * 0.3 + 0.1 * s
    coulomb = 1.5 * math.exp(term["coulomb"]) * (0.3 * root / (0.3 * root + reduced)) ** 2
    mobility = 1 / (1 + theta1 * reduced + 0.1 * reduced ** 2 + coulomb)
    factor = kp * math.exp(term["factor"]) * mobility * width / leff / (1 + 0.2 * s)
    modulation = 1 + 0.02 / leff * math.log(1 + (vds - vdsx) / (0.02 * 5.0))
    channel = factor * 2 * n * VT ** 2 * (qs ** 2 + qs - qd ** 2 - qd) / (1 + lam * (qs - qd)) * modulation
    current = channel / (1 + 100.0 / width * channel / vdsx)
    return {"vth": vth, "n": n, "qs": qs, "qd": qd, "vdsat": vdsat, "vdsx": vdsx, "current": current}


@pytest.mark.parametrize("vgs", [0.1, 0.4, 1.2], ids=["deep subthreshold", "threshold", "strong inversion"])
def test_current_against_a_hand_calculation(vgs):
    hand = by_hand(vgs, 0.6)
    terms = model.evaluate(CARD, vgs, 0.6, 0.0, 1.0, 1.0)
    for name, value in hand.items():
        assert float(getattr(terms, name)) == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("vgs", [0.2, 0.5, 1.2], ids=["subthreshold", "threshold", "strong inversion"])
def test_cells_length_terms_against_a_hand_calculation(vgs):
    # At the first knot the taper is 1; width, body and drain bias all away from their reference.
    hand = by_hand(vgs, 0.9, vsb=0.45, length=0.1, width=0.42, cells=CELL_VALUES)
    terms = model.evaluate(CELL_CARD, vgs, 0.9, 0.45, 0.1, 0.42)
    for name, value in hand.items():
        assert float(getattr(terms, name)) == pytest.approx(value, rel=1e-9), name


@pytest.mark.parametrize("name", ["cells_shift_s", "cells_swing_d", "cells_factor_w", "cells_coulomb_ws",
                                  "cells_field_ss", "cells_smoothing_sd", "theta1_cells"])
def test_each_kind_of_cells_length_term_moves_the_current(name):
    card = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4),
                      values=VALUES | {name: CELL_VALUES[name]})
    ratio = model.drain_current(card, [0.2, 0.5, 1.2], 0.9, 0.45, 0.1, 0.42) / \
        model.drain_current(CARD, [0.2, 0.5, 1.2], 0.9, 0.45, 0.1, 0.42)
    assert np.max(np.abs(ratio - 1)) > 1e-3


# Drain knots of opposite sense at the two knots
DRAIN_CARD = dataclasses.replace(CELL_CARD, ndrain=(0.04, -0.05), dibl=(0.06, -0.08))


@pytest.mark.parametrize("vgs", [0.1, 0.4, 1.2], ids=["deep subthreshold", "threshold", "strong inversion"])
def test_drain_knots_against_a_hand_calculation(vgs):
    hand = by_hand(vgs, 1.2, drain_knots=(-0.05, -0.08))
    terms = model.evaluate(dataclasses.replace(CARD, ndrain=(0.04, -0.05), dibl=(0.06, -0.08)), vgs, 1.2, 0.0, 1.0,
                           1.0)
    for name, value in hand.items():
        assert float(getattr(terms, name)) == pytest.approx(value, rel=1e-9), name
    # Each term alone moves the current below threshold, and neither moves the cells' length set at the first knot.
    for name in ("ndrain", "dibl"):
        alone = dataclasses.replace(CARD, **{name: (0.0, -0.05)})
        assert abs(float(model.drain_current(alone, 0.1, 1.2, 0.0, 1.0, 1.0) / model.drain_current(
            CARD, 0.1, 1.2, 0.0, 1.0, 1.0)) - 1) > 1e-3
    assert model.drain_current(DRAIN_CARD, [0.2, 0.5], 0.9, 0.45, 0.1, 0.42) == pytest.approx(
        model.drain_current(CELL_CARD, [0.2, 0.5], 0.9, 0.45, 0.1, 0.42), rel=1e-15)


def test_cells_length_terms_fade_out_by_the_second_knot():
    at_knot = model.drain_current(CELL_CARD, 0.6, 0.9, 0.45, 1.0, 0.42)
    assert float(at_knot) == pytest.approx(float(model.drain_current(CARD, 0.6, 0.9, 0.45, 1.0, 0.42)), rel=1e-12)
    taper = model.cell_taper((0.1, 0.2, 1.0), np.array([0.1, 0.12, 0.15, 0.19, 0.2, 0.5, 1.0]))
    assert taper[0] == 1 and np.all(np.diff(taper[:5]) < 0) and np.all(taper[4:] == 0)


def test_hand_calculation_is_where_it_should_be():
    # Far below threshold the current falls by decades, and the charge solves its relation down to its floor,
    # where it is held.
    assert by_hand(0.1, 0.6)["current"] < 1e-3 * by_hand(0.4, 0.6)["current"] < by_hand(1.2, 0.6)["current"]
    v = np.array([-99.999, -30.0, -1.0, 0.0, 1.0, 30.0, 500.0])
    q = model.charge(v)
    assert 2 * q + np.log(q) == pytest.approx(v, rel=1e-12, abs=1e-12)
    assert model.charge([-100.001, -500.0]) == pytest.approx(model.charge(-100.0), rel=1e-15)


def test_swing_slope_and_intercept_are_not_interchangeable():
    # n at Vds 0.6 V is intercept + slope * Vds = 1.2155. With the two exchanged it is 0.7383, which moves the
    # deep subthreshold current by more than a decade.
    decay = math.exp(-0.98 / 0.5)
    slope = 0.1 * decay
    intercept = 1.2 + slope * 0.5
    assert intercept + slope * 0.6 == pytest.approx(1.21549, abs=1e-5)
    assert slope + intercept * 0.6 == pytest.approx(0.73831, abs=1e-5)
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
    # The strong-inversion current goes as 1/n, so it falls with Vds wherever Eq. (8) raises n faster than the
    # drain term and channel-length modulation raise the current. The card's n rises by 0.014 per volt.
    vds = np.linspace(0, 1.5, 151)
    current = model.drain_current(CARD, 0.8, vds, 0.0, 1.0, 1.0)
    assert current[0] == 0 and np.all(np.diff(current) > 0)


def test_card_refuses_a_missing_parameter_and_bad_knots():
    with pytest.raises(model.ModelError, match="card lacks dcharge"):
        model.Card(25.0, (0.1, 1.0), (0.45, 0.4), (2e-4, 3e-4), {k: v for k, v in VALUES.items() if k != "dcharge"})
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
    # Vth falls with drain bias, by less at each step, as Vth0 - sigma v1 ln((1 + Vds / v1) / (1 + 0.05 / v1))
    # with sigma = r0 / Leff^m, whose slope is sigma / (1 + Vds / v1).
    # The width and charge terms of the drain term are held at zero here.
    card = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4),
                      values=VALUES | {"dwidth": 0.0, "dcharge": 0.0})
    vds = np.array([0.05, 0.3, 0.6, 0.9, 1.2, 1.5, 50.0])
    vth = model.evaluate(card, 1.0, vds, 0.0, 1.0, 1.0).vth
    assert vth[0] == pytest.approx(0.41, abs=1e-12)
    steps = -np.diff(vth[:-1])
    assert np.all(steps > 0) and np.all(np.diff(steps) < 0)
    assert vth[-1] == pytest.approx(0.41 - 0.05 / 0.98 * 0.8 * math.log((1 + 50 / 0.8) / (1 + 0.05 / 0.8)), abs=1e-9)


def test_body_term_raises_the_threshold_and_lowers_n_and_the_current_factor():
    # Vth rises by gamma (sqrt(phi + Vsb) - sqrt(phi)), and n and the current factor fall by
    # 1 + nbody and 1 + kbody times the same root difference.
    # The body terms of the drain term and the charge term are held at zero here.
    card = model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4),
                      values=VALUES | {"r1": 0.0, "v1body": 0.0, "dcharge": 0.0})
    root = math.sqrt(0.8 + 0.9) - math.sqrt(0.8)
    zero = model.evaluate(card, 1.0, 0.6, 0.0, 1.0, 1.0)
    biased = model.evaluate(card, 1.0, 0.6, 0.9, 1.0, 1.0)
    assert float(biased.vth - zero.vth) == pytest.approx(0.3 * root, abs=1e-12)
    low = model.evaluate(card, 0.0, 0.6, np.array([0.0, 0.9]), 1.0, 1.0)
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


# Output conductance over the cells' reach

WIDTHS = (0.42, 1.0)


def falling_card() -> model.Card:
    # n rising by 0.28 a volt with Vds at L 1 um turns the strong-inversion current down, as it goes as 1/n.
    return model.Card(temp_c=25.0, lengths=(0.1, 1.0), vth0=(0.45, 0.40), kp=(2e-4, 3e-4),
                      values=VALUES | {"a1": 2.0})


def test_output_fall_is_nil_where_the_current_rises_with_vds():
    assert model.output_fall(CARD, 1.0, WIDTHS, 1.2, 0.9, 1e-11) == model.Fall(0.0)


def test_output_fall_finds_the_fall_and_where_it_lies():
    card = falling_card()
    found = model.output_fall(card, 1.0, WIDTHS, 1.2, 0.9, 1e-11)
    assert found.fall > 0.01
    # The same fall from the curve it names, by its own running maximum
    top = 1.2 - found.vsb
    vds = np.linspace(0.0, top, int(round(top / model.REACH_DRAIN_STEP)) + 1)[1:]
    current = model.drain_current(card, found.vgs, vds, found.vsb, 1.0, found.width)
    at = np.flatnonzero(np.isclose(vds, found.vds))[0]
    assert found.fall == pytest.approx(current[:at + 1].max() / current[at] - 1, rel=1e-12)
    assert found.vgs + found.vsb <= 1.2 + 1e-9 and found.vds + found.vsb <= 1.2 + 1e-9


def test_output_fall_takes_the_worst_width_in_either_order():
    card = falling_card()
    forward = model.output_fall(card, 1.0, WIDTHS, 1.2, 0.9, 1e-11)
    backward = model.output_fall(card, 1.0, WIDTHS[::-1], 1.2, 0.9, 1e-11)
    alone = [model.output_fall(card, 1.0, (width,), 1.2, 0.9, 1e-11) for width in WIDTHS]
    assert alone[0].fall != alone[1].fall
    assert forward == backward == max(alone, key=lambda fall: fall.fall)


def test_output_fall_leaves_out_currents_under_the_floor():
    card = falling_card()
    found = model.output_fall(card, 1.0, WIDTHS, 1.2, 0.9, 1e-11)
    top = 1.2 - found.vsb
    vds = np.linspace(0.0, top, int(round(top / model.REACH_DRAIN_STEP)) + 1)[1:]
    current = model.drain_current(card, found.vgs, vds, found.vsb, 1.0, found.width)
    at = np.flatnonzero(np.isclose(vds, found.vds))[0]
    # A floor just over the falling point's current leaves it out, and just under keeps it.
    assert model.output_fall(card, 1.0, (found.width,), 1.2, 0.9, current[at] * 1.0001).fall < found.fall
    assert model.output_fall(card, 1.0, (found.width,), 1.2, 0.9, current[at] * 0.9999).fall == found.fall


@pytest.mark.parametrize("vdd, vsb_max, floor, widths", [
    (0.0, 0.0, 1e-11, WIDTHS), (1.2, 1.2, 1e-11, WIDTHS), (1.2, 0.9, 0.0, WIDTHS), (1.2, 0.9, 1e-11, ()),
    (math.nan, 0.9, 1e-11, WIDTHS)])
def test_output_fall_refuses_a_reach_that_is_not_one(vdd, vsb_max, floor, widths):
    with pytest.raises(model.ModelError, match="no cells' reach"):
        model.output_fall(CARD, 1.0, widths, vdd, vsb_max, floor)


def test_between_the_first_knots_the_logarithms_of_both_sets_currents_blend():
    vgs = np.array([0.2, 0.5, 1.2])

    def bias(length):
        return vgs, np.full(3, 0.9), np.full(3, 0.45), np.full(3, length), np.full(3, 0.42)

    share = float(model.cell_taper(CELL_CARD.lengths, 0.3))
    assert 0.1 < share < 0.9
    cells = model._channel(CELL_CARD, *bias(0.3), np.ones(3)).current
    scalars = model._channel(CELL_CARD, *bias(0.3), np.zeros(3)).current
    assert np.all(np.abs(np.log(cells / scalars)) > 1e-3)
    found = model.drain_current(CELL_CARD, *bias(0.3))
    assert found == pytest.approx(cells ** share * scalars ** (1 - share), rel=1e-12)
    # On the knots each set stands alone.
    assert model.drain_current(CELL_CARD, *bias(0.1)) == pytest.approx(
        model._channel(CELL_CARD, *bias(0.1), np.ones(3)).current, rel=1e-15)
    assert model.drain_current(CELL_CARD, *bias(1.0)) == pytest.approx(
        model._channel(CELL_CARD, *bias(1.0), np.zeros(3)).current, rel=1e-15)


# Derivatives for the fit

# Bias points on both knots, below and above threshold, with source-bulk bias and at two widths
JACOBIAN_BIASES = tuple(np.array(values, float) for values in zip(*[
    (vgs, vds, vsb, length, width)
    for vgs in (0.2, 0.45, 0.9, 1.4) for vds in (0.05, 0.6, 1.2) for vsb in (0.0, 0.6)
    for length, width in ((0.1, 0.42), (0.1, 1.0), (1.0, 1.0))]))
KNOT_NAMES = tuple(f"{name}_{k}" for name in model.KNOTTED for k in range(2))


def moved_card(card: model.Card, name: str, step: float, tied: bool) -> model.Card:
    head, _, index = name.rpartition("_")
    if head in model.KNOTTED and index.isdigit():
        knots = list(getattr(card, head))
        knots[int(index)] += step
        return dataclasses.replace(card, **{head: tuple(knots)})
    values = dict(card.values)
    values[name] += step
    if tied and name in model.TWINNED:
        values[f"{name}_cells"] += step
    return dataclasses.replace(card, values=values)


def central_difference(card: model.Card, name: str, tied: bool, biases) -> np.ndarray:
    head, _, index = name.rpartition("_")
    size = getattr(card, head)[int(index)] if head in model.KNOTTED else card.values[name]
    step = 1e-5 * max(abs(size), 1e-3 if name.startswith("kp") else 1.0)
    up, down = (np.log(model.drain_current(moved_card(card, name, sign * step, tied), *biases)) for sign in (1, -1))
    return (up - down) / (2 * step)


@pytest.mark.parametrize("tied", [False, True])
def test_every_derivative_agrees_with_a_central_difference(tied):
    # Both knots, so that the cells' length set and the scalars' are each in play at some points.
    card = DRAIN_CARD
    names = tuple(model.SCALARS) + KNOT_NAMES
    sensitivities = model.Sensitivities(card, *JACOBIAN_BIASES)
    found = sensitivities.jacobian(names, tied)
    assert np.allclose(sensitivities.log_current, np.log(model.drain_current(card, *JACOBIAN_BIASES)), rtol=0,
                       atol=1e-12)
    worst = []
    for column, name in enumerate(names):
        expected = central_difference(card, name, tied, JACOBIAN_BIASES)
        size = max(np.abs(expected).max(), 1e-6)
        worst.append((np.abs(found[:, column] - expected).max() / size, name))
    assert max(worst) <= (1e-4, ""), sorted(worst)[-5:]


def test_a_scalar_acts_on_the_scalars_set_and_its_twin_on_the_cells_length_set():
    sensitivities = model.Sensitivities(CELL_CARD, *JACOBIAN_BIASES)
    cells = JACOBIAN_BIASES[3] == 0.1
    scalar, twin = sensitivities.jacobian(("theta1", "theta1_cells")).T
    assert np.all(scalar[cells] == 0) and np.all(scalar[~cells] != 0)
    assert np.all(twin[~cells] == 0) and np.all(twin[cells] != 0)
    tied = sensitivities.jacobian(("theta1",), tied=True)[:, 0]
    assert np.array_equal(tied, scalar + twin)


def test_a_jacobian_costs_a_few_evaluations_whatever_its_parameters():
    sensitivities = model.Sensitivities(CELL_CARD, *JACOBIAN_BIASES)
    sensitivities.jacobian(tuple(model.CELLS) + tuple(model.PAPER) + tuple(model.OWN))
    # One evaluation, five probes and one step each of dl, phi, ngate and dcharge
    assert sensitivities.evaluations == 10


def test_points_between_the_first_knots_or_an_unknown_name_are_refused():
    with pytest.raises(model.ModelError, match="between the first two knots"):
        model.Sensitivities(CELL_CARD, 0.8, 0.6, 0.0, 0.3, 1.0)
    with pytest.raises(model.ModelError, match="no parameter 'theta3'"):
        model.Sensitivities(CELL_CARD, 0.8, 0.6, 0.0, 1.0, 1.0).jacobian(("theta3",))


def test_softplus_and_the_charge_against_their_exact_forms():
    x = np.array([-745.0, -40.0, -30.0, -1e-3, 0.0, 2.0, 40.0, 700.0])
    assert np.allclose(model.softplus(x), np.logaddexp(0.0, x), rtol=0, atol=2.3e-16)
    for v in (-100.0, -30.5, -29.5, -4.1, 0.0, 7.36, 60.0):
        assert model.charge(v) == pytest.approx(solve_charge(v), rel=2e-15)
