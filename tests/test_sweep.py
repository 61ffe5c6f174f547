from pathlib import Path

import numpy as np
import pytest

from ngspice_op import operating_point

from caswing import plan as plan_module
from caswing.kit import find_kit
from caswing.plan import Corner
from caswing.selection import select
from caswing.stages import sweep as sweep_stage
from caswing.sweep import SweepError, TransferSweep, drain_expression, load_transfer, sweep_path

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"
TT = Corner("tt", "mos_tt", 25.0, 1.2)


def test_drain_expression_picks_each_level():
    expression = drain_expression([0.05, 0.6, 1.2])
    assert expression == "V(sel) < 0.5 ? 0.05 : V(sel) < 1.5 ? 0.6 : 1.2"
    assert drain_expression([-0.05, -0.6]) == "V(sel) < 0.5 ? -0.05 : -0.6"


def fake_vectors(plan, device, currents, vth):
    sweep = plan.transfer
    sign = device.sign
    vg = np.arange(sweep.vg_points) * sweep.vg_step
    vectors = {"scale": np.tile(sign * vg, len(sweep.vd))}
    for index in range(len(sweep.lengths)):
        vectors[f"i(bd{index})"] = -sign * currents[index].ravel()
        vectors[f"@n.x{index}.n{device.name}[vth]"] = vth[index].ravel()
    return vectors


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_loader_gives_magnitudes_in_order(polarity):
    plan = plan_module.load(SMALL)
    device = next(d for d in plan.devices if d.polarity == polarity)
    corner = TT
    shape = (len(plan.transfer.lengths), len(plan.transfer.vd), plan.transfer.vg_points)
    currents = np.arange(1, np.prod(shape) + 1, dtype=float).reshape(shape) * 1e-9
    vth = np.full(shape, 0.4) + np.arange(shape[0])[:, None, None] * 0.01
    sweep = load_transfer(plan, device, corner, fake_vectors(plan, device, currents, vth), "test")
    assert np.array_equal(sweep.id, currents)
    assert np.allclose(sweep.vth_psp, vth)
    assert sweep.vg[0] == 0 and sweep.vg[-1] == pytest.approx(1.5)
    assert list(sweep.held_out) == [False, True, False]


def test_loader_refuses_wrong_sign_and_gate_scale():
    plan = plan_module.load(SMALL)
    device, corner = plan.devices[0], TT
    shape = (len(plan.transfer.lengths), len(plan.transfer.vd), plan.transfer.vg_points)
    currents = np.full(shape, 1e-6)
    currents[1, 2, 7] = -1e-12
    vectors = fake_vectors(plan, device, currents, np.zeros(shape))
    with pytest.raises(SweepError, match="L 0.5 um drain current has the wrong sign.*Vd 1.2 V, Vg 0.35 V"):
        load_transfer(plan, device, corner, vectors, "test")
    vectors = fake_vectors(plan, device, np.full(shape, 1e-6), np.zeros(shape))
    vectors["scale"] = -vectors["scale"]
    with pytest.raises(SweepError, match="gate sweep"):
        load_transfer(plan, device, corner, vectors, "test")


def test_saved_sweep_garbled_fails(tmp_path):
    path = tmp_path / "sweep.npz"
    path.write_bytes(b"not a numpy file")
    with pytest.raises(SweepError, match="sweep.npz"):
        TransferSweep.load(path)


def test_sweep_matches_operating_point(tmp_path):
    plan = plan_module.load(SMALL)
    sweep_stage.run(plan, tmp_path / "build", select(plan, find_kit()), jobs=2)
    nmos, pmos = plan.devices
    corner = TT

    sweep = TransferSweep.load(sweep_path(tmp_path / "build", nmos, corner))
    index = int(np.flatnonzero(np.isclose(sweep.vg, 0.8))[0])
    expected, vth = operating_point(tmp_path / "nmos", "sg13_lv_nmos", 0.13, 0.6, 0.8)
    assert expected > 0
    assert sweep.id[sweep.index(0.13), 1, index] == pytest.approx(expected, rel=1e-3)
    assert sweep.vth_psp[sweep.index(0.13), 1, index] == pytest.approx(vth, rel=1e-3)

    sweep = TransferSweep.load(sweep_path(tmp_path / "build", pmos, corner))
    index = int(np.flatnonzero(np.isclose(sweep.vg, 0.45))[0])
    expected, vth = operating_point(tmp_path / "pmos", "sg13_lv_pmos", 1, -1.2, -0.45)
    assert expected < 0
    assert sweep.id[sweep.index(1), 2, index] == pytest.approx(-expected, rel=1e-3)
    assert vth > 0
    assert sweep.vth_psp[sweep.index(1), 2, index] == pytest.approx(vth, rel=1e-3)
