import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from caswing import model

# Falling then rising on the plan's fit lengths, whose steps in log L are uneven
LENGTHS = (0.13, 0.18, 0.28, 0.5, 1.0, 2.0, 5.0, 10.0)
VTH0 = (0.455, 0.398, 0.332, 0.279, 0.262, 0.266, 0.281, 0.290)

# A slight first rise before a steep one sets the first end slope to zero, and a slight last fall after a
# steep rise holds the last end slope to three times its secant.
ENDS = ((0.13, 0.5, 0.55, 0.6, 10.0), (0.30, 0.31, 0.40, 0.46, 0.45))

TWO = ((0.13, 10.0), (0.455, 0.184))

TABLES = {"falling_rising": (LENGTHS, VTH0), "end_conditions": ENDS, "two_knots": TWO}


def inside(lengths, fraction):
    # One length in every interval, the last included, at a given fraction of the step in log L
    lengths = np.array(lengths)
    return lengths[:-1] ** (1 - fraction) * lengths[1:] ** fraction


def test_tables_hold_unequal_values():
    for lengths, values in TABLES.values():
        assert len(set(values)) == len(values)
    steps = np.diff(np.log(LENGTHS))
    assert steps.max() - steps.min() > 0.3
    assert np.argmin(VTH0) not in (0, len(VTH0) - 1)


@pytest.mark.parametrize("table", TABLES)
def test_agrees_with_scipy_inside_every_interval_and_on_the_knots(table):
    lengths, values = TABLES[table]
    reference = PchipInterpolator(np.log(lengths), values)
    at = np.concatenate([inside(lengths, 0.5), inside(lengths, 0.2), inside(lengths, 0.9), lengths])
    found = model.pchip(lengths, values, at)
    assert len(found) == 3 * (len(lengths) - 1) + len(lengths)
    np.testing.assert_allclose(found, reference(np.log(at)), rtol=0, atol=1e-12)


@pytest.mark.parametrize("table", TABLES)
def test_slopes_agree_with_scipy(table):
    lengths, values = TABLES[table]
    x = np.log(lengths)
    np.testing.assert_allclose(model.pchip_slopes(x, np.array(values)),
                               PchipInterpolator(x, values).derivative()(x), rtol=0, atol=1e-12)


def test_end_conditions_are_taken():
    slopes = model.pchip_slopes(np.log(ENDS[0]), np.array(ENDS[1]))
    last_secant = (ENDS[1][-1] - ENDS[1][-2]) / np.log(ENDS[0][-1] / ENDS[0][-2])
    assert slopes[0] == 0.0
    assert slopes[-1] == pytest.approx(3 * last_secant, rel=1e-12)


@pytest.mark.parametrize("table", TABLES)
def test_knots_return_their_values_exactly(table):
    lengths, values = TABLES[table]
    assert model.pchip(lengths, values, lengths).tolist() == list(values)
    assert float(model.pchip(lengths, values, lengths[0])) == values[0]
    assert float(model.pchip(lengths, values, lengths[-1])) == values[-1]


def test_two_knots_are_a_straight_line_in_log_length():
    middle = float(model.pchip(*TWO, np.sqrt(TWO[0][0] * TWO[0][1])))
    assert middle == pytest.approx((TWO[1][0] + TWO[1][1]) / 2, abs=1e-12)


@pytest.mark.parametrize("low, high", [(0.28, 0.5), (2.0, 5.0), (0.5, 1.0), (1.0, 2.0)])
def test_monotone_between_knots_where_the_data_are(low, high):
    # The last two intervals meet the minimum at 1 um, where the slope is zero.
    between = np.geomspace(low, high, 201)
    found = model.pchip(LENGTHS, VTH0, between)
    first, last = VTH0[LENGTHS.index(low)], VTH0[LENGTHS.index(high)]
    steps = np.sign(last - first) * np.diff(found)
    assert np.all(steps >= 0)
    assert np.all((found >= min(first, last)) & (found <= max(first, last)))


@pytest.mark.parametrize("table", TABLES)
def test_a_rounding_step_outside_an_end_knot_is_on_it(table):
    lengths, values = TABLES[table]
    assert float(model.pchip(lengths, values, lengths[0] * (1 - 1e-12))) == values[0]
    assert float(model.pchip(lengths, values, lengths[-1] * (1 + 1e-12))) == values[-1]


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("side", ["short", "long"])
@pytest.mark.parametrize("step", [1e-8, 0.1])
def test_a_length_outside_the_table_raises(table, side, step):
    lengths, values = TABLES[table]
    length = lengths[0] * (1 - step) if side == "short" else lengths[-1] * (1 + step)
    with pytest.raises(model.ModelError, match=f"length {length:g} um"):
        model.pchip(lengths, values, length)
    with pytest.raises(model.ModelError, match=f"length {length:g} um"):
        model.pchip(lengths, values, np.array([lengths[1], length]))
