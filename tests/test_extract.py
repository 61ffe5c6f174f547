import numpy as np
import pytest

from caswing import extract, threshold
from caswing.sweep import Sweep

VG = np.round(np.arange(301) * 0.005, 10)
VD = np.array([0.05, 0.6, 1.2])
SLOPE = 0.080


def exponential(vt, w_over_l):
    # Id = 100 nA x W/L at Vg = vt, so the constant-current threshold is vt exactly.
    return threshold.CURRENT_PER_SQUARE * w_over_l * 10 ** ((VG - vt) / SLOPE)


def sweep_of(curves, length=0.13):
    current = np.array([[curves]])
    return Sweep(
        kind="transfer", device="sg13_lv_nmos", polarity="n", corner="tt", section="mos_tt", temp=25.0, vg=VG,
        vd=VD, vsb=np.zeros(1), lengths=np.array([length]), widths=np.array([1.0]), held_out=np.array([False]),
        vd_held_out=np.zeros(len(VD), bool), vsb_held_out=np.zeros(1, bool), id=current,
        vth_psp=np.full_like(current, 0.45))


def test_dibl_from_each_bias():
    # By hand: (450 - 420.025) mV / (0.6 - 0.05) V = 54.5 mV/V and (450 - 400.5) mV / (1.2 - 0.05) V = 43.04 mV/V.
    w_over_l = 1 / 0.13
    row = extract.extract_curves(sweep_of([exponential(vt, w_over_l) for vt in (0.45, 0.420025, 0.4005)]))[0]
    assert float(row["constant_current_vd0p6_v"]) == pytest.approx(0.4200, abs=1e-4)
    assert float(row["dibl_vd0p6_mv_per_v"]) == pytest.approx(54.5, abs=0.05)
    assert float(row["dibl_vd1p2_mv_per_v"]) == pytest.approx(43.0, abs=0.05)
    assert "dibl" not in row["failed"]


def test_dibl_of_a_failed_bias_reads_failed():
    # At 1.2 V the current stops a decade short of 100 nA x W/L, so that threshold fails, and only its
    # DIBL column may read failed.
    w_over_l = 1 / 0.13
    short = np.minimum(exponential(0.4005, w_over_l), 0.1 * threshold.CURRENT_PER_SQUARE * w_over_l)
    row = extract.extract_curves(sweep_of([exponential(0.45, w_over_l), exponential(0.420025, w_over_l), short]))[0]
    assert float(row["dibl_vd0p6_mv_per_v"]) == pytest.approx(54.5, abs=0.05)
    assert row["constant_current_vd1p2_v"] == extract.FAILED
    assert row["dibl_vd1p2_mv_per_v"] == extract.FAILED
    assert "dibl at 1.2 V: no constant-current threshold at 1.2 V" in row["failed"]
    assert "dibl at 0.6 V" not in row["failed"]


def test_dibl_of_a_failed_first_bias_reads_failed_everywhere():
    w_over_l = 1 / 0.13
    short = np.minimum(exponential(0.45, w_over_l), 0.1 * threshold.CURRENT_PER_SQUARE * w_over_l)
    row = extract.extract_curves(sweep_of([short, exponential(0.420025, w_over_l), exponential(0.4005, w_over_l)]))[0]
    assert row["constant_current_vd0p6_v"] != extract.FAILED
    for tag in ("0p6", "1p2"):
        assert row[f"dibl_vd{tag}_mv_per_v"] == extract.FAILED
    assert "dibl at 0.6 V: no constant-current threshold at 0.05 V" in row["failed"]
