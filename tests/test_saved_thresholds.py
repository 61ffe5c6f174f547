from pathlib import Path

import numpy as np
import pytest

from caswing.threshold import METHODS, ExtractionError, extract_all

CASES = Path(__file__).parent / "cases"
CURVES = CASES / "tt_25c_vd50m_reference_curves.csv"
REFERENCE = CASES / "tt_25c_vd50m_reference_thresholds.csv"
VD = 0.05

# The fit was made faster without moving the thresholds of the shipped plan by more than this.
TOLERANCE_V = 0.01e-3


def table(path: Path) -> tuple[list[str], list[list[str]]]:
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return lines[0].split(","), [line.split(",") for line in lines[1:]]


def curves() -> tuple[np.ndarray, dict[str, np.ndarray]]:
    names, rows = table(CURVES)
    values = np.array(rows, dtype=float)
    return values[:, 0], dict(zip(names[1:], values[:, 1:].T))


def reference() -> dict[str, tuple[float, dict[str, str]]]:
    names, rows = table(REFERENCE)
    assert names == ["curve", "w_over_l", *METHODS]
    return {row[0]: (float(row[1]), dict(zip(METHODS, row[2:], strict=True))) for row in rows}


NAMES = list(reference())


def test_reference_holds_both_devices_short_and_long_width_and_body():
    vg, saved = curves()
    assert list(saved) == NAMES
    assert NAMES == [f"{device}_{curve}" for device in ("nmos", "pmos")
                     for curve in ("transfer_l0.13", "transfer_l10", "width_w0.42", "body_w0.42_vsb1.2")]
    assert vg[0] == 0 and vg[-1] == 1.5 and len(vg) == 301
    assert all(value != "failed" for _, values in reference().values() for value in values.values())


@pytest.mark.parametrize("name", NAMES)
def test_thresholds_within_10_uv_of_the_reference(name):
    vg, saved = curves()
    w_over_l, expected = reference()[name]
    results = extract_all(vg, saved[name], VD, w_over_l)
    for method in METHODS:
        assert not isinstance(results[method], ExtractionError), f"{method}: {results[method]}"
        assert abs(results[method] - float(expected[method])) <= TOLERANCE_V, method
