import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from caswing import model

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "benchmarks" / "model_form"

sys.path.insert(0, str(FOLDER))
specification = importlib.util.spec_from_file_location("model_form", FOLDER / "model_form.py")
form = importlib.util.module_from_spec(specification)
specification.loader.exec_module(form)
charge_model = form.charge_model


def test_charge_solves_the_charge_sheet_relation():
    v = np.array([-40.0, -5.0, 0.0, 2.0, 30.0])
    q = charge_model.charge(v)
    assert np.allclose(2 * q + np.log(q), v, rtol=0, atol=1e-12)


def test_charge_below_its_floor_stays_finite():
    assert np.isfinite(np.log(charge_model.charge(-5000.0)))


def test_charge_at_zero_by_hand():
    # 2q + ln q = 0 at q = W(2) / 2 = 0.4263
    assert charge_model.charge(0.0) == pytest.approx(0.42630275, rel=1e-7)


def test_best_takes_the_least_worst_in_both_orders():
    good, bad = (2.0, 0.04), (1.0, 0.06)
    assert form.best([good, bad]) == good
    assert form.best([bad, good]) == good


def test_best_weighs_the_regions_against_their_bounds():
    # 5.5% is 1.1 bounds above, 0.052 decade is 1.04 bounds below
    assert form.best([(5.5, 0.0), (0.0, 0.052)]) == (0.0, 0.052)
    assert form.best([(0.0, 0.052), (5.5, 0.0)]) == (0.0, 0.052)


def test_best_of_nothing_fails():
    with pytest.raises(ValueError):
        form.best([])


def test_worst_picks_the_largest_error_in_each_region():
    class Points:
        current = np.array([1e-6, 1e-6, 1e-9, 1e-9])
        above = np.array([True, True, False, False])

        def bias(self):
            return (None,)

    form.FORMS["fixed"] = (lambda card, *bias: np.array([1.02e-6, 0.97e-6, 1.1e-9, 0.8e-9]), ())
    try:
        above, below = form.worst("fixed", None, Points())
    finally:
        del form.FORMS["fixed"]
    assert above == pytest.approx(3.0)
    assert below == pytest.approx(-math.log10(0.8))


def test_missing_sweep_fails(tmp_path):
    (tmp_path / "sweeps").mkdir()
    with pytest.raises(SystemExit, match="0 transfer sweeps"):
        form.load_points(tmp_path, "tt", "sg13_lv_nmos")


def test_charge_form_takes_the_shipped_card_with_its_own_terms():
    values = {name: 0.0 for name in model.SCALARS} | {
        "ec": 10.0, "ld": 0.01, "n0": 1.4, "l0": 0.1, "m": 1.0, "smoothing": 2.0, "v1": 0.8, "phi": 0.8,
        "a": 1.0, "cbulk": 0.2, "coulomb": 1.0, "dcharge": 0.2}
    values |= {name: values.get(name, 0.0) for name in charge_model.OWN}
    card = model.Card(25.0, (0.13, 0.26), (0.4, 0.4), (3e-4, 3e-4), values)
    current = charge_model.drain_current(card, [0.0, 0.4, 1.2], 0.6, 0.0, 0.13, 1.0)
    assert np.all(np.diff(current) > 0) and np.all(current > 0)


def test_split_terms_at_zero_give_the_charge_form():
    values = {name: 0.0 for name in model.SCALARS} | {
        "ec": 3.0, "ld": 0.01, "n0": 1.4, "l0": 0.1, "m": 1.0, "smoothing": 2.0, "v1": 0.8, "phi": 0.8,
        "a": 1.0, "cbulk": 0.2, "coulomb": 1.0, "dcharge": 0.2, "gamma": 0.2}
    values |= {name: values.get(name, 0.0) for name in charge_model.OWN}
    bias = ([0.2, 0.45, 1.2], [0.05, 1.2, 0.6], [0.0, 0.9, 0.45], 0.13, 1.0)
    plain = charge_model.drain_current(model.Card(25.0, (0.13, 0.26), (0.4, 0.4), (3e-4, 3e-4), values), *bias)
    split = values | {"saturation_sharp": 0.0, "bulk_share": 0.0, "bulk_gamma": 0.3}
    found = charge_model.drain_current(model.Card(25.0, (0.13, 0.26), (0.4, 0.4), (3e-4, 3e-4), split), *bias)
    assert np.array_equal(found, plain)

    # At the same critical field PSP's law, (1 + sqrt(1 + 2 x^2)) / 2, takes less off than 1 + x
    card = model.Card(25.0, (0.13, 0.26), (0.4, 0.4), (3e-4, 3e-4), values)
    sharp = model.Card(25.0, (0.13, 0.26), (0.4, 0.4), (3e-4, 3e-4), values | {"saturation_sharp": 1.0})
    strong = (1.2, 1.2, 0.0, 0.13, 1.0)
    assert charge_model.drain_current(sharp, *strong) > charge_model.drain_current(card, *strong)
