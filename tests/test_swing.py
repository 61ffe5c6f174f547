import math

import numpy as np
import pytest

from caswing.swing import dibl, swing
from caswing.threshold import ExtractionError

VG = np.round(np.arange(301) * 0.005, 10)
THERMAL_25C = 1.380649e-23 * 298.15 / 1.602176634e-19


def exponential(vg, v0, slope):
    return 1e-7 * 10 ** ((vg - v0) / slope)


def test_known_slope():
    slope = 1.3 * math.log(10) * THERMAL_25C
    s, n = swing(VG, exponential(VG, 0.4, slope), 0.4, 25)
    assert s == pytest.approx(slope, rel=1e-3)
    assert n == pytest.approx(1.3, rel=1e-3)


def test_temperature_enters_n():
    slope = 1.3 * math.log(10) * THERMAL_25C
    _, n = swing(VG, exponential(VG, 0.4, slope), 0.4, 125)
    assert n == pytest.approx(1.3 * 298.15 / 398.15, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.07, 0.09), (0.09, 0.07)])
def test_least_swing_in_both_orders(first, second):
    # Two exponential pieces meeting at 0.3 V.
    id = np.where(VG < 0.3, exponential(VG, 0.3, first), exponential(VG, 0.3, second))
    s, _ = swing(VG, id, 0.6, 25)
    assert s == pytest.approx(0.07, rel=1e-6)


def test_five_points_above_the_floor():
    # The current passes the 10 pA floor between 0.200 and 0.205 V.
    id = 1e-11 * 10 ** ((VG - 0.2025) / 0.08)
    assert swing(VG, id, 0.226, 25)[0] == pytest.approx(0.08, rel=1e-6)
    with pytest.raises(ExtractionError, match="4 points"):
        swing(VG, id, 0.224, 25)


def test_flat_current_raises():
    with pytest.raises(ExtractionError, match="does not rise"):
        swing(VG, np.full(len(VG), 1e-9), 0.5, 25)


@pytest.mark.parametrize("case", ["nan", "negative", "unequal", "none", "vth nan", "vth none", "temperature",
                                  "descending"])
def test_garbled_swing_input(case):
    id = exponential(VG, 0.4, 0.08)
    arguments = {"vg": VG, "id": id, "vth": 0.4, "temp_c": 25}
    if case == "nan":
        arguments["id"] = np.where(VG == 0.2, np.nan, id)
    elif case == "negative":
        arguments["id"] = np.where(VG == 0.2, -1e-9, id)
    elif case == "unequal":
        arguments["vg"] = VG[:-1]
    elif case == "none":
        arguments["id"] = None
    elif case == "vth nan":
        arguments["vth"] = np.nan
    elif case == "vth none":
        arguments["vth"] = None
    elif case == "temperature":
        arguments["temp_c"] = -300
    elif case == "descending":
        arguments["vg"], arguments["id"] = VG[::-1], id[::-1]
    with pytest.raises(ExtractionError):
        swing(**arguments)


def test_dibl():
    result = dibl([0.05, 0.3, 0.6], [0.45, 0.42, 0.40])
    assert result == pytest.approx([0.03 / 0.25, 0.05 / 0.55])


@pytest.mark.parametrize("vd, vth", [
    ([0.05, 0.3], [0.45]),
    ([0.05], [0.45]),
    ([0.05, np.nan], [0.45, 0.42]),
    ([0.05, 0.3], [0.45, np.inf]),
    ([0.3, 0.05], [0.42, 0.45]),
    ([0.05, 0.05], [0.45, 0.42]),
    ([-0.05, -0.3], [0.45, 0.42]),
    (None, [0.45, 0.42]),
    ([0.05, 0.3], None),
])
def test_garbled_dibl_input(vd, vth):
    with pytest.raises(ExtractionError):
        dibl(vd, vth)


@pytest.mark.parametrize("value, taken", [(-0.99e-14, True), (0.0, True), (-1.01e-14, False)])
def test_current_within_the_resolution(value, taken):
    # Below the 10 pA floor a point of a few fA of either sign is not judged, and past -10 fA it is refused.
    slope = 0.08
    id = exponential(VG, 0.4, slope)
    id[0] = value
    if taken:
        assert swing(VG, id, 0.4, 25)[0] == pytest.approx(swing(VG, exponential(VG, 0.4, slope), 0.4, 25)[0])
    else:
        with pytest.raises(ExtractionError, match="drain current negative"):
            swing(VG, id, 0.4, 25)
