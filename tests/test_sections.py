import json
import re
import shutil
from itertools import permutations
from pathlib import Path

import numpy as np
import pytest

from caswing import sections
from caswing.cli import main
from caswing.findings import FindingError
from caswing.plan import Corner, Device
from caswing.sections import ORDER, Point, SectionsError, SectionsResult
from caswing.sweep import Sweep

SMALL = str(Path(__file__).parent / "cases" / "plan_small.toml")
NMOS = Device("sg13_lv_nmos", "n")
VG = np.round(np.arange(31) * 0.05, 10)
VD = np.array([0.05, 1.2])


def point(quantity, values):
    return Point("sg13_lv_nmos", quantity, 0.05, dict(values))


@pytest.mark.parametrize("names", list(permutations(ORDER)))
def test_order_in_any_insertion_order(names):
    thresholds = {"ff": 0.39, "tt": 0.45, "ss": 0.51}
    currents = {"ff": 4.9e-4, "tt": 4.0e-4, "ss": 3.2e-4}
    assert point("threshold", {name: thresholds[name] for name in names}).in_order
    assert point("on_current", {name: currents[name] for name in names}).in_order
    swapped = {"ff": 0.51, "tt": 0.45, "ss": 0.39}
    assert not point("threshold", {name: swapped[name] for name in names}).in_order
    assert not point("on_current", {name: thresholds[name] for name in names}).in_order


def test_equal_values_are_in_order():
    assert point("threshold", {"ff": 0.45, "tt": 0.45, "ss": 0.45}).in_order
    assert point("on_current", {"ff": 1e-4, "tt": 1e-4, "ss": 0.9e-4}).in_order


def test_count_over_points():
    points = (point("threshold", {"ff": 0.39, "tt": 0.45, "ss": 0.51}),
              point("threshold", {"ff": 0.46, "tt": 0.45, "ss": 0.51}),
              point("on_current", {"ff": 89.4e-6, "tt": 91.6e-6, "ss": 89.9e-6}),
              point("on_current", {"ff": 5e-4, "tt": 4e-4, "ss": 3e-4}))
    assert SectionsResult(25.0, points).order_faults == 2


def test_missing_corner_raises():
    with pytest.raises(FindingError, match="corner ss missing"):
        _ = point("threshold", {"ff": 0.39, "tt": 0.45}).in_order
    corners = (Corner("tt", "mos_tt", 25.0, 1.2), Corner("ff", "mos_ff", 25.0, 1.32))
    with pytest.raises(SectionsError, match="the plan has no corner ss"):
        sections.check_corners(corners, 25.0)
    corners += (Corner("ss", "mos_ss", 125.0, 1.08),)
    with pytest.raises(SectionsError, match="corner ss is not at the order temperature 25 C"):
        sections.check_corners(corners, 25.0)


def sweep_of(corner, vt, vg=VG, vd=VD):
    # Exponential below vt and linear above, so the constant-current threshold lands at vt.
    w_over_l = 1 / 0.13
    current = 100e-9 * w_over_l * np.where(vg < vt, 10 ** ((vg - vt) / 0.08), 1 + (vg - vt) * 100)
    curves = np.array([[[current * (1 + k) for k in range(len(vd))]]])
    return Sweep(kind="transfer", device=NMOS.name, polarity="n", corner=corner, section=f"mos_{corner}", temp=25.0,
                 vg=vg, vd=vd, vsb=np.zeros(1), lengths=np.array([0.13]), widths=np.array([1.0]),
                 held_out=np.zeros(1, bool), vd_held_out=np.zeros(len(vd), bool), vsb_held_out=np.zeros(1, bool),
                 id=curves, vth_psp=np.full_like(curves, 0.4))


def test_reference_points_by_hand():
    sweeps = {"ff": sweep_of("ff", 0.40), "tt": sweep_of("tt", 0.45), "ss": sweep_of("ss", 0.50)}
    points = sections.reference_points(NMOS, sweeps)
    assert [p.quantity for p in points] == ["threshold", "threshold", "on_current"]
    assert points[0].values["tt"] == pytest.approx(0.45, abs=1e-9)
    # On-current at Vg = Vd = 1.2 V: 100 nA x W/L x (1 + 0.75 x 100) x 2 for tt
    assert points[2].values["tt"] == pytest.approx(100e-9 / 0.13 * 76 * 2, rel=1e-9)
    assert SectionsResult(25.0, tuple(points)).order_faults == 0
    swapped = {"ff": sweeps["ss"], "tt": sweeps["tt"], "ss": sweeps["ff"]}
    assert SectionsResult(25.0, tuple(sections.reference_points(NMOS, swapped))).order_faults == 3


def test_on_bias_off_the_grid_raises():
    vg = np.round(np.arange(31) * 0.05 + 0.01, 10)
    sweeps = {name: sweep_of(name, 0.45, vg=vg) for name in ORDER}
    with pytest.raises(SectionsError, match="no gate voltage of 1.2 V"):
        sections.reference_points(NMOS, sweeps)
    sweeps = {name: sweep_of(name, 0.45, vd=np.array([0.05, 1.1])) for name in ORDER}
    with pytest.raises(SectionsError, match="no drain bias of 1.2 V"):
        sections.reference_points(NMOS, sweeps)


def test_failed_threshold_fails_the_bench():
    sweeps = {name: sweep_of(name, 0.45) for name in ORDER}
    sweeps["ss"] = sweep_of("ss", 2.0)
    with pytest.raises(SectionsError, match="sg13_lv_nmos ss: no constant-current threshold at Vd 0.05 V"):
        sections.reference_points(NMOS, sweeps)


def test_results_round_trip_and_garbled(tmp_path):
    path = tmp_path / "sections.json"
    result = SectionsResult(25.0, (point("threshold", {"ff": 0.39, "tt": 0.45, "ss": 0.51}),
                                   point("on_current", {"ff": 1e-4, "tt": 2e-4, "ss": 3e-4})))
    sections.write_results(path, result)
    assert sections.read_results(path) == result
    data = json.loads(path.read_text())

    data["order_faults"] = 0
    path.write_text(json.dumps(data))
    with pytest.raises(SectionsError, match="order_faults 0 does not follow from the points"):
        sections.read_results(path)
    data["order_faults"] = 1
    data["points"][0]["values"].pop("ss")
    path.write_text(json.dumps(data))
    with pytest.raises(SectionsError, match="point 1 is not"):
        sections.read_results(path)
    path.write_text("{")
    with pytest.raises(SectionsError, match="not a sections result"):
        sections.read_results(path)
    with pytest.raises(SectionsError, match="cannot read"):
        sections.read_results(tmp_path / "absent.json")


def test_report_currents_by_hand(small_build):
    # Three currents read from the bench's table, put in order by hand, give the bench's count.
    result = sections.read_results(small_build / "bench" / "sections.json")
    on = next(p for p in result.points if p.device == "sg13_lv_nmos" and p.quantity == "on_current")
    ff, tt, ss = (on.values[name] for name in ORDER)
    assert ff > tt > ss
    assert result.order_faults == sum(not p.in_order for p in result.points) == 0

    # The same currents from the sweep files of the three sections at 25 C
    for name, value in zip(ORDER, (ff, tt, ss)):
        sweep = Sweep.load(small_build / "sweeps" / f"transfer-sg13_lv_nmos-{name}-25.npz")
        gate = int(np.flatnonzero(np.isclose(sweep.vg, 1.2))[0])
        drain = int(np.flatnonzero(np.isclose(sweep.vd, 1.2))[0])
        assert sweep.id[sweep.index(0.13), 0, drain, gate] == value


def test_bench_prints_its_figure_from_a_shared_cache(small_build, tmp_path, capsys):
    # A bench in a build folder of its own, as signoff runs it, finds the decks in the cache of another. That
    # cache is a copy of the session's, since a deck that missed would be added to it.
    shutil.copytree(small_build / "cache", tmp_path / "cache")
    assert main(["bench", "sections", "--plan", SMALL, "--build", str(tmp_path / "build"),
                 "--cache", str(tmp_path / "cache")]) == 0
    captured = capsys.readouterr()
    assert "order_faults = 0" in captured.out.splitlines()
    assert "sections: decks 6 done, 6 cached, 0 failed of 6" in captured.err
    assert not (tmp_path / "build" / "cache").exists()
