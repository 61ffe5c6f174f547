import shutil
from pathlib import Path

import numpy as np
import pytest

from damage import assign, cut, flipped, remove, rewritten, single_array
from ngspice_op import operating_point

from caswing import plan as plan_module
from caswing.cli import main
from caswing.kit import find_kit
from caswing.plan import Corner
from caswing.selection import select
from caswing.stages import sweep as sweep_stage
from caswing.sweep import (Sweep, SweepError, check_slice, grid, instance_sizes, level_expression, load_sweep,
                           read_arrays, sweep_job, sweep_path)

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"
TT = Corner("tt", "mos_tt", 25.0, 1.2)


def test_level_expression_picks_each_level():
    expression = level_expression([0.05, 0.6, 1.2])
    assert expression == "V(sel) < 0.5 ? 0.05 : V(sel) < 1.5 ? 0.6 : 1.2"
    assert level_expression([-0.05, -0.6]) == "V(sel) < 0.5 ? -0.05 : -0.6"


def fake_vectors(plan, device, currents, vth, kind="transfer"):
    # currents and vth by (instance, body bias, drain bias, gate), as the loader gives them
    axes = grid(plan, kind)
    sign = device.sign
    if kind == "output":
        vectors = {"scale": np.tile(sign * axes.vd, len(axes.vg)), "v(g)": np.repeat(sign * axes.vg, len(axes.vd))}
        for index in range(len(axes.lengths)):
            vectors[f"i(vm{index})"] = sign * currents[index, 0].T.ravel()
            vectors[f"@n.x{index}.n{device.name}[vth]"] = vth[index, 0].T.ravel()
        return vectors
    vectors = {"scale": np.tile(sign * axes.vg, len(axes.vd) * len(axes.vsb))}
    for index in range(len(axes.lengths)):
        vectors[f"i(bd{index})"] = -sign * currents[index].ravel()
        vectors[f"@n.x{index}.n{device.name}[vth]"] = vth[index].ravel()
    return vectors


def test_body_deck_steps_drain_within_body_bias():
    plan = plan_module.load(SMALL)
    nmos, pmos = plan.devices
    deck = sweep_job(plan, "body", nmos, TT).deck
    assert "bd0 d0 0 V = V(sel) < 0.5 ? 0.05 : V(sel) < 1.5 ? 1.2 : V(sel) < 2.5 ? 0.05 : V(sel) < 3.5 ? 1.2 : " \
           "V(sel) < 4.5 ? 0.05 : 1.2" in deck
    assert "bb b 0 V = V(sel) < 0.5 ? -0 : V(sel) < 1.5 ? -0 : V(sel) < 2.5 ? -0.45 : V(sel) < 3.5 ? -0.45 : " \
           "V(sel) < 4.5 ? -1.2 : -1.2" in deck
    assert "bb b 0 V = V(sel) < 0.5 ? 0 : V(sel) < 1.5 ? 0 : V(sel) < 2.5 ? 0.45" in sweep_job(plan, "body", pmos,
                                                                                                TT).deck
    assert "dc vg 0 1.5 0.05 vsel 0 5 1" in deck


@pytest.mark.parametrize("kind", ["width", "body", "output", "knots", "insets"])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_every_kind_loads_in_order(kind, polarity):
    plan = plan_module.load(SMALL)
    device = next(d for d in plan.devices if d.polarity == polarity)
    axes = grid(plan, kind)
    currents = np.arange(1, np.prod(axes.shape) + 1, dtype=float).reshape(axes.shape) * 1e-9
    vth = currents * 1e6
    sweep = load_sweep(plan, kind, device, TT, fake_vectors(plan, device, currents, vth, kind), "test")
    assert np.array_equal(sweep.id, currents) and np.allclose(sweep.vth_psp, vth)
    assert sweep.kind == kind and sweep.id.shape == axes.shape


def test_held_out_marks():
    plan = plan_module.load(SMALL)
    assert list(grid(plan, "width").held_out) == [False, True, False]
    body = grid(plan, "body")
    assert list(body.vsb) == [0, 0.45, 1.2] and list(body.vsb_held_out) == [False, True, False]
    assert list(body.held_out) == [False]
    # The width sweep's held-out 0.84 um is a cell width too, and stays out of the fit in the body sweep.
    shipped_body = grid(plan_module.load(), "body")
    assert [w for w, out in zip(shipped_body.widths, shipped_body.held_out) if out] == [0.84]
    output = grid(plan, "output")
    held = output.vd[output.vd_held_out]
    assert list(np.round(held, 3)) == [0.2, 0.25, 0.3, 0.35, 0.4, 0.8, 0.85, 0.9, 0.95, 1.0]
    shipped = plan_module.load()
    assert list(grid(shipped, "transfer").vd_held_out) == [False, True, False, True, False, False]
    assert grid(shipped, "output").vd_held_out.sum() == 42


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_loader_gives_magnitudes_in_order(polarity):
    plan = plan_module.load(SMALL)
    device = next(d for d in plan.devices if d.polarity == polarity)
    corner = TT
    shape = (len(plan.transfer.lengths), 1, len(plan.transfer.vd), plan.transfer.vg_points)
    currents = np.arange(1, np.prod(shape) + 1, dtype=float).reshape(shape) * 1e-9
    vth = np.full(shape, 0.4) + np.arange(shape[0])[:, None, None, None] * 0.01
    sweep = load_sweep(plan, "transfer", device, corner, fake_vectors(plan, device, currents, vth), "test")
    assert np.array_equal(sweep.id, currents)
    assert np.allclose(sweep.vth_psp, vth)
    assert sweep.vg[0] == 0 and sweep.vg[-1] == pytest.approx(1.5)
    assert list(sweep.held_out) == [False, True, False]


def test_loader_refuses_wrong_sign_and_gate_scale():
    plan = plan_module.load(SMALL)
    device, corner = plan.devices[0], TT
    shape = (len(plan.transfer.lengths), 1, len(plan.transfer.vd), plan.transfer.vg_points)
    currents = np.full(shape, 1e-6)
    currents[1, 0, 2, 7] = -1e-12
    vectors = fake_vectors(plan, device, currents, np.zeros(shape))
    with pytest.raises(SweepError, match="L 0.5 um W 1 um drain current has the wrong sign.*Vd 1.2 V, Vg 0.35 V"):
        load_sweep(plan, "transfer", device, corner, vectors, "test")
    # A compiled model's sweep keeps the sign, for the bench to judge.
    kept = load_sweep(plan, "transfer", device, corner, vectors, "test", check_sign=False)
    assert kept.id[1, 0, 2, 7] == -1e-12
    currents[1, 0, 2, 7] = -0.99e-14
    sweep = load_sweep(plan, "transfer", device, corner, fake_vectors(plan, device, currents, np.zeros(shape)), "test")
    assert sweep.id[1, 0, 2, 7] == -0.99e-14
    vectors = fake_vectors(plan, device, np.full(shape, 1e-6), np.zeros(shape))
    vectors["scale"] = -vectors["scale"]
    with pytest.raises(SweepError, match="gate sweep"):
        load_sweep(plan, "transfer", device, corner, vectors, "test")


def test_output_loader_refuses_a_wrong_gate_step():
    plan = plan_module.load(SMALL)
    device = plan.devices[0]
    axes = grid(plan, "output")
    vectors = fake_vectors(plan, device, np.full(axes.shape, 1e-6), np.zeros(axes.shape), "output")
    vectors["v(g)"] = vectors["v(g)"] * 1.01
    with pytest.raises(SweepError, match="gate steps are not the plan's 0.3 to 1.5 V"):
        load_sweep(plan, "output", device, TT, vectors, "test")


def test_saved_sweep_garbled_fails(tmp_path):
    path = tmp_path / "sweep.npz"
    path.write_bytes(b"not a numpy file")
    with pytest.raises(SweepError, match="sweep.npz"):
        Sweep.load(path)


def test_sweep_matches_operating_point(tmp_path):
    plan = plan_module.load(SMALL)
    sweep_stage.run(plan, tmp_path / "build", select(plan, find_kit(), corners=["tt"]), jobs=2)
    nmos, pmos = plan.devices
    corner = TT

    sweep = Sweep.load(sweep_path(tmp_path / "build", "transfer", nmos, corner))
    index = int(np.flatnonzero(np.isclose(sweep.vg, 0.8))[0])
    expected, vth = operating_point(tmp_path / "nmos", "sg13_lv_nmos", 0.13, 0.6, 0.8)
    assert expected > 0
    assert sweep.id[sweep.index(0.13), 0, 1, index] == pytest.approx(expected, rel=1e-3)
    assert sweep.vth_psp[sweep.index(0.13), 0, 1, index] == pytest.approx(vth, rel=1e-3)

    sweep = Sweep.load(sweep_path(tmp_path / "build", "transfer", pmos, corner))
    index = int(np.flatnonzero(np.isclose(sweep.vg, 0.45))[0])
    expected, vth = operating_point(tmp_path / "pmos", "sg13_lv_pmos", 1, -1.2, -0.45)
    assert expected < 0
    assert sweep.id[sweep.index(1), 0, 2, index] == pytest.approx(-expected, rel=1e-3)
    assert vth > 0
    assert sweep.vth_psp[sweep.index(1), 0, 2, index] == pytest.approx(vth, rel=1e-3)

    # Body sweep: PMOS with its bulk 0.45 V above the source
    sweep = Sweep.load(sweep_path(tmp_path / "build", "body", pmos, corner))
    index = int(np.flatnonzero(np.isclose(sweep.vg, 0.6))[0])
    expected, vth = operating_point(tmp_path / "body", "sg13_lv_pmos", 0.13, -1.2, -0.6, width=0.74, vb=0.45)
    assert sweep.id[sweep.index(0.13, 0.74), 1, 1, index] == pytest.approx(-expected, rel=1e-3)
    assert sweep.vth_psp[sweep.index(0.13, 0.74), 1, 1, index] == pytest.approx(vth, rel=1e-3)

    # Cells' sweep: the NMOS of three fingers at 0.3 V drain, 0.6 V body bias and 0.6 V gate, over its fingers
    sweep = Sweep.load(sweep_path(tmp_path / "build", "cells", nmos, corner))
    index = int(np.flatnonzero(np.isclose(sweep.vg, 0.6))[0])
    size = "w=2.22u l=0.13u ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06"
    expected, _ = operating_point(tmp_path / "cells", "sg13_lv_nmos", 0.13, 0.3, 0.6, vb=-0.6, size=size)
    assert list(sweep.fingers) == [1, 1, 3] and sweep.widths[2] == pytest.approx(0.74)
    assert sweep.id[2, 1, 0, index] == pytest.approx(expected, rel=1e-3)

    # Insets' sweep: the PMOS at the length inset from the knot of 1 um, at 0.15 V drain and 0.6 V gate
    sweep = Sweep.load(sweep_path(tmp_path / "build", "insets", pmos, corner))
    index = int(np.flatnonzero(np.isclose(sweep.vg, 0.6))[0])
    expected, _ = operating_point(tmp_path / "insets", "sg13_lv_pmos", 0.9804, -0.15, -0.6)
    assert list(sweep.lengths) == [0.1326, 0.9804] and sweep.vd[1] == 0.15
    assert sweep.id[1, 0, 1, index] == pytest.approx(-expected, rel=1e-3)

    # Output sweep: NMOS at 0.35 V drain, 0.9 V gate
    sweep = Sweep.load(sweep_path(tmp_path / "build", "output", nmos, corner))
    drain = int(np.flatnonzero(np.isclose(sweep.vd, 0.35))[0])
    gate = int(np.flatnonzero(np.isclose(sweep.vg, 0.9))[0])
    expected, _ = operating_point(tmp_path / "output", "sg13_lv_nmos", 0.5, 0.35, 0.9)
    assert sweep.id[sweep.index(0.5), 0, drain, gate] == pytest.approx(expected, rel=1e-3)


NMOS_SWEEP = "transfer-sg13_lv_nmos-tt-25.npz"


@pytest.fixture
def sweeps(small_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(small_build / "sweeps", build / "sweeps")
    return build


DAMAGED_SWEEPS = {
    "cut one byte short": (cut(lambda size: size - 1), "cannot read sweep (File is not a zip file)"),
    "cut in half": (cut(lambda size: size // 2), "cannot read sweep (File is not a zip file)"),
    "cut to 100 bytes": (cut(lambda size: 100), "cannot read sweep (File is not a zip file)"),
    "empty": (cut(lambda size: 0), "cannot read sweep (not a zip archive of arrays)"),
    "not a zip": (lambda path: path.write_bytes(b"device,corner\n"),
                  "cannot read sweep (not a zip archive of arrays)"),
    "one byte flipped": (flipped, "cannot read sweep (Bad CRC-32 for file 'id.npy')"),
    "a single array": (single_array, "cannot read sweep (not a zip archive of arrays)"),
    "array missing": (rewritten(remove("id")), "sweep lacks the array id"),
    "unknown array": (rewritten(assign("vdd", lambda a: np.array(1.2))), "sweep holds the unknown array vdd"),
    "id short of a drain bias": (rewritten(assign("id", lambda a: a["id"][:, :, :2])),
                                 "id has shape (3, 1, 2, 31), expected (3, 1, 3, 31)"),
    "vth_psp short of a length": (rewritten(assign("vth_psp", lambda a: a["vth_psp"][:2])),
                                  "vth_psp has shape (2, 1, 3, 31), expected (3, 1, 3, 31)"),
    "vd_held_out long by a bias": (rewritten(assign("vd_held_out", lambda a: np.append(a["vd_held_out"], True))),
                                   "vd_held_out has shape (4,), expected (3,)"),
    "kind unknown": (rewritten(assign("kind", lambda a: np.array("sideways"))), "kind 'sideways' is not a sweep kind"),
    "widths short of a length": (rewritten(assign("widths", lambda a: a["widths"][:2])),
                                 "widths has shape (2,), expected (3,)"),
    "held_out long by a length": (rewritten(assign("held_out", lambda a: np.append(a["held_out"], True))),
                                  "held_out has shape (4,), expected (3,)"),
    "vg of two dimensions": (rewritten(assign("vg", lambda a: a["vg"][None])),
                             "vg has shape (1, 31), expected a non-empty list of values"),
    "lengths empty": (rewritten(assign("lengths", lambda a: np.zeros(0))),
                      "lengths has shape (0,), expected a non-empty list of values"),
    "temp as a list": (rewritten(assign("temp", lambda a: a["temp"][None])), "temp has shape (1,), expected ()"),
    "vg as integers": (rewritten(assign("vg", lambda a: np.arange(31))), "vg has dtype int64, expected float"),
    "held_out as numbers": (rewritten(assign("held_out", lambda a: a["held_out"].astype(float))),
                            "held_out has dtype float64, expected bool"),
    "device as a number": (rewritten(assign("device", lambda a: np.array(1.0))),
                           "device has dtype float64, expected text"),
    "id as text": (rewritten(assign("id", lambda a: a["id"].astype(str))), "id has dtype <U"),
    "corner empty": (rewritten(assign("corner", lambda a: np.array(""))), "corner is empty"),
    "polarity unknown": (rewritten(assign("polarity", lambda a: np.array("q"))), "polarity 'q' is not n or p"),
    "id not finite": (rewritten(assign("id", lambda a: np.where(a["id"] > 1e-6, np.nan, a["id"]))),
                      "id holds a value that is not finite"),
    "id negative": (rewritten(assign("id", lambda a: -a["id"])), "id holds a current of the wrong sign"),
    "vg descending": (rewritten(assign("vg", lambda a: a["vg"][::-1].copy())), "vg is not strictly ascending"),
    "vd not positive": (rewritten(assign("vd", lambda a: a["vd"] - 0.05)),
                        "vd is not positive and strictly ascending"),
    "fingers missing": (rewritten(remove("fingers")), "sweep lacks the array fingers"),
    "fingers as numbers": (rewritten(assign("fingers", lambda a: a["fingers"].astype(float))),
                           "fingers has dtype float64, expected integer"),
    "fingers of none": (rewritten(assign("fingers", lambda a: a["fingers"] - 1)), "fingers holds a count under 1"),
    "fingers short of a length": (rewritten(assign("fingers", lambda a: a["fingers"][:2])),
                                  "fingers has shape (2,), expected (3,)"),
    "drain_area negative": (rewritten(assign("drain_area", lambda a: a["drain_area"] - 0.1)),
                            "drain_area holds a negative value"),
    "source_perimeter not finite": (rewritten(assign("source_perimeter", lambda a: a["source_perimeter"] + np.inf)),
                                    "source_perimeter holds a value that is not finite"),
    "drain_perimeter as text": (rewritten(assign("drain_perimeter", lambda a: a["drain_perimeter"].astype(str))),
                                "drain_perimeter has dtype <U"),
    "drain area alone": (rewritten(assign("drain_area", lambda a: a["drain_area"] + 0.2)),
                         "an instance gives some of its drain and source geometry and not the rest"),
}


@pytest.mark.parametrize("damage", DAMAGED_SWEEPS)
def test_damaged_sweep_refused(sweeps, damage):
    change, message = DAMAGED_SWEEPS[damage]
    path = sweeps / "sweeps" / NMOS_SWEEP
    change(path)
    with pytest.raises(SweepError) as raised:
        Sweep.load(path)
    assert str(raised.value).startswith(f"{path}: {message}")


@pytest.mark.parametrize("damage", DAMAGED_SWEEPS)
def test_extract_refuses_damaged_sweep(sweeps, error_line, damage):
    change, message = DAMAGED_SWEEPS[damage]
    path = sweeps / "sweeps" / NMOS_SWEEP
    change(path)
    assert main(["extract", "--plan", str(SMALL), "--build", str(sweeps)]) == 1
    assert error_line().startswith(f"{path}: {message}")
    assert not (sweeps / "extract").exists()


def test_good_sweep_reads(small_build):
    sweep = Sweep.load(small_build / "sweeps" / NMOS_SWEEP)
    assert sweep.id.shape == (3, 1, 3, 31) and sweep.polarity == "n" and sweep.temp == 25.0
    names = ["kind", "device", "polarity", "corner", "section", "temp", "vg", "vd", "vsb", "lengths", "widths",
             "fingers", "drain_area", "drain_perimeter", "source_area", "source_perimeter", "held_out", "vd_held_out",
             "vsb_held_out", "id", "vth_psp"]
    assert set(read_arrays(small_build / "sweeps" / NMOS_SWEEP, names)) == set(names)


@pytest.mark.parametrize("plan_text, message", [
    (lambda text: text.replace("lengths_held_out = [0.5]", "lengths_held_out = [0.4]"), "sweep lengths differs"),
    (lambda text: text.replace("vd = [0.05, 0.6, 1.2]", "vd = [0.05, 0.6, 1.3]"), "sweep vd differs"),
    (lambda text: text.replace("vg_step = 0.05", "vg_step = 0.025"), "sweep vg differs"),
    (lambda text: text.replace("width = 1.0", "width = 2.0"), "sweep widths differs"),
    (lambda text: text.replace("vd_held_out = [[0.2, 0.4], [0.8, 1.0]]", "vd_held_out = [[0.5, 0.7]]"),
     "sweep vd_held_out differs"),
    (lambda text: text.replace("temp = 25\nvdd = 1.2", "temp = 27\nvdd = 1.2"), "sweep has temp 25.0, the plan 27.0"),
])
def test_extract_refuses_a_sweep_of_another_plan(sweeps, tmp_path, error_line, plan_text, message):
    changed = tmp_path / "changed.toml"
    changed.write_text(plan_text(SMALL.read_text()))
    assert changed.read_text() != SMALL.read_text()
    if "temp = 27" in changed.read_text():
        # The sweep file is named by its temperature, so the one of 25 C is put where the plan looks.
        (sweeps / "sweeps" / NMOS_SWEEP).rename(sweeps / "sweeps" / NMOS_SWEEP.replace("-25.npz", "-27.npz"))
    assert main(["extract", "--plan", str(changed), "--build", str(sweeps), "--device", "sg13_lv_nmos"]) == 1
    assert message in error_line()
    assert not (sweeps / "extract").exists()


# The cells' sweep

def test_cells_deck_steps_drain_within_body_bias_with_the_netlist_lines():
    plan = plan_module.load(SMALL)
    nmos, pmos = plan.devices
    job = sweep_job(plan, "cells", nmos, TT)
    assert "bd2 d2 0 V = V(sel) < 0.5 ? 0.3 : V(sel) < 1.5 ? 1.2 : V(sel) < 2.5 ? 0.3 : 1.2" in job.deck
    assert "bb b 0 V = V(sel) < 0.5 ? -0 : V(sel) < 1.5 ? -0 : V(sel) < 2.5 ? -0.6 : -0.6" in job.deck
    assert "dc vg 0 1.5 0.05 vsel 0 3 1" in job.deck
    assert [line.split(" ", 6)[6] for line in job.deck.splitlines() if line.startswith("x")] == [
        "w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06",
        "w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06",
        "w=2.22u l=0.13u ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06"]
    assert job.points == 31 * 4
    assert "sg13_lv_pmos w=2.22u" in sweep_job(plan, "cells", pmos, TT).deck


def test_cells_deck_of_the_shipped_plan_holds_every_line():
    plan = plan_module.load()
    axes = grid(plan, "cells")
    sizes = instance_sizes(axes)
    assert len(sizes) == 12
    assert "w=5.92u l=0.13u ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05" in sizes
    assert "w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06" in sizes
    assert list(axes.vd_held_out) == [False] * 13 and not axes.vsb_held_out.any() and axes.held_out.all()

    # The other kinds keep their one finger and the kit's geometry, so their decks are those of before.
    assert instance_sizes(grid(plan, "body"))[0] == "w=0.42u l=0.13u ng=1"


def cells_sweep(plan, device):
    axes = grid(plan, "cells")
    currents = np.arange(1, np.prod(axes.shape) + 1, dtype=float).reshape(axes.shape) * 1e-9
    return load_sweep(plan, "cells", device, TT, fake_vectors(plan, device, currents, currents * 1e6, "cells"),
                      "test")


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_cells_sweep_round_trip(tmp_path, polarity):
    plan = plan_module.load(SMALL)
    device = next(d for d in plan.devices if d.polarity == polarity)
    sweep = cells_sweep(plan, device)
    path = tmp_path / "cells.npz"
    sweep.save(path)
    loaded = Sweep.load(path)
    check_slice(loaded, plan, "cells", device, TT, path)
    assert list(loaded.fingers) == [1, 1, 3] and loaded.fingers.dtype.kind == "i"
    assert loaded.drain_area == pytest.approx([0.1428, 0.2516, 0.5328])
    assert loaded.source_perimeter == pytest.approx([1.52, 2.16, 4.4])
    assert np.array_equal(loaded.id, sweep.id)


@pytest.mark.parametrize("damage, message", [
    (assign("fingers", lambda a: a["fingers"].astype(float)), "fingers has dtype float64, expected integer"),
    (assign("fingers", lambda a: np.array([1, 1, 0])), "fingers holds a count under 1"),
    (assign("drain_area", lambda a: a["drain_area"][:2]), "drain_area has shape (2,), expected (3,)"),
    (assign("source_area", lambda a: np.array([0.1428, 0.2516, -0.5328])), "source_area holds a negative value"),
    (assign("drain_perimeter", lambda a: np.array([1.52, 0.0, 4.4])),
     "an instance gives some of its drain and source geometry and not the rest"),
], ids=["fingers as numbers", "fingers of none", "area short", "area negative", "perimeter missing"])
def test_garbled_cells_sweep_fails(tmp_path, damage, message):
    plan = plan_module.load(SMALL)
    path = tmp_path / "cells.npz"
    cells_sweep(plan, plan.devices[0]).save(path)
    rewritten(damage)(path)
    with pytest.raises(SweepError) as raised:
        Sweep.load(path)
    assert str(raised.value) == f"{path}: {message}"


@pytest.mark.parametrize("kind, old, new, message", [
    ("cells", "w = 2.22, ng = 3", "w = 1.48, ng = 2", "sweep fingers differs"),
    ("cells", "ad = 5.328e-13", "ad = 5.329e-13", "sweep drain_area differs"),
    ("cells", "ps = 4.4e-6}", "ps = 4.5e-6}", "sweep source_perimeter differs"),
    ("insets", "inset = 0.02", "inset = 0.03", "sweep lengths differs"),
    ("insets", "vd = [0.05, 0.15, 0.3, 1.2]", "vd = [0.05, 0.15, 0.45, 1.2]", "sweep vd differs"),
    ("knots", "vd = [0.05, 0.6, 1.2]", "vd = [0.05, 0.3, 0.6, 1.2]", "sweep vd differs"),
], ids=["cells fingers", "cells drain area", "cells source perimeter", "insets inset", "insets drain bias",
        "knots transfer drain bias"])
def test_held_out_sweep_of_another_plan_refused(tmp_path, kind, old, new, message):
    plan = plan_module.load(SMALL)
    path = tmp_path / f"{kind}.npz"
    (cells_sweep(plan, plan.devices[0]) if kind == "cells" else knots_sweep(plan, plan.devices[0], kind)).save(path)
    changed = tmp_path / "changed.toml"
    assert SMALL.read_text().count(old) == 1
    changed.write_text(SMALL.read_text().replace(old, new))
    with pytest.raises(SweepError, match=message):
        check_slice(Sweep.load(path), plan_module.load(changed), kind, plan.devices[0], TT, path)


# The knots' and insets' sweeps

def test_knots_and_insets_grids_of_the_shipped_plan():
    plan = plan_module.load()
    knots, insets = grid(plan, "knots"), grid(plan, "insets")
    assert list(knots.lengths) == [0.13, 0.15, 0.18, 0.22, 0.28, 0.35, 0.5, 0.7, 1, 1.4, 2, 3, 5, 7, 10]
    assert list(insets.lengths) == [0.1326, 0.1765, 0.1836, 0.2745, 0.2856, 0.4902, 0.51, 0.9804, 1.02, 1.9608, 2.04,
                                    4.902, 5.1, 9.8039]

    # Both ends of the first and of the last interval lie inside it.
    assert list(insets.lengths[:2]) == [0.1326, 0.1765] and list(insets.lengths[-2:]) == [5.1, 9.8039]

    # At the transfer lengths the drain biases that the transfer sweep lacks, and at the inset lengths every one
    assert list(knots.vd) == [0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45]
    assert list(insets.vd) == [0.05, 0.1, 0.15, 0.45, 0.75, 1.05, 1.35, 1.45, 1.5]

    # The transfer's held-out lengths at the drain biases that it lacks, 0.15 um at 0.1 V among them
    assert set(plan.transfer.lengths_held_out) <= set(knots.lengths) and 0.1 in knots.vd
    for axes in (knots, insets):
        assert axes.held_out.all() and not axes.vd_held_out.any()
        assert list(axes.vsb) == [0] and list(axes.vsb_held_out) == [False]
        assert np.all(axes.widths == plan.transfer.width) and np.all(axes.fingers == 1)
        assert not axes.drain_area.any() and not axes.source_perimeter.any()
        assert list(axes.vg) == list(grid(plan, "transfer").vg)
    assert instance_sizes(knots)[:2] == ["w=1u l=0.13u ng=1", "w=1u l=0.15u ng=1"]
    assert instance_sizes(insets)[-2:] == ["w=1u l=5.1u ng=1", "w=1u l=9.8039u ng=1"]


def test_knots_and_insets_decks_step_the_drain_at_every_length():
    plan = plan_module.load(SMALL)
    nmos, pmos = plan.devices
    knots, insets = (sweep_job(plan, kind, nmos, TT) for kind in ("knots", "insets"))
    assert "bd1 d1 0 V = V(sel) < 0.5 ? 0.15 : 0.3" in knots.deck
    assert "bd1 d1 0 V = V(sel) < 0.5 ? 0.05 : V(sel) < 1.5 ? 0.15 : V(sel) < 2.5 ? 0.3 : 1.2" in insets.deck
    assert "dc vg 0 1.5 0.05 vsel 0 1 1" in knots.deck and "dc vg 0 1.5 0.05 vsel 0 3 1" in insets.deck
    assert [line.split(" ", 6)[6] for line in knots.deck.splitlines() if line.startswith("x")] == [
        "w=1u l=0.13u ng=1", "w=1u l=0.5u ng=1", "w=1u l=1u ng=1"]
    assert [line.split(" ", 6)[6] for line in insets.deck.splitlines() if line.startswith("x")] == [
        "w=1u l=0.1326u ng=1", "w=1u l=0.9804u ng=1"]
    assert (knots.points, insets.points) == (31 * 2, 31 * 4)
    assert "bd0 d0 0 V = V(sel) < 0.5 ? -0.05 : V(sel) < 1.5 ? -0.15" in sweep_job(plan, "insets", pmos, TT).deck


@pytest.mark.parametrize("kind", ["knots", "insets"])
def test_knots_and_insets_decks_run_once_a_signoff_slice(kind):
    plan = plan_module.load()
    selection = select(plan, find_kit())
    assert sweep_stage.planned_runs(plan, selection, (kind,)) == 6
    assert [(one, corner.name, corner.temp) for one, corner, _ in selection.sweeps((kind,))] == [
        (kind, name, temp) for name, temp in (("tt", 25), ("ff", -40), ("ss", 125)) for _ in range(2)]


def knots_sweep(plan, device, kind="insets"):
    axes = grid(plan, kind)
    currents = np.arange(1, np.prod(axes.shape) + 1, dtype=float).reshape(axes.shape) * 1e-9
    return load_sweep(plan, kind, device, TT, fake_vectors(plan, device, currents, currents * 1e6, kind), "test")


@pytest.mark.parametrize("kind, lengths, vd", [("knots", [0.13, 0.5, 1.0], [0.15, 0.3]),
                                               ("insets", [0.1326, 0.9804], [0.05, 0.15, 0.3, 1.2])])
def test_knots_and_insets_sweeps_round_trip(tmp_path, kind, lengths, vd):
    plan = plan_module.load(SMALL)
    sweep = knots_sweep(plan, plan.devices[1], kind)
    path = tmp_path / f"{kind}.npz"
    sweep.save(path)
    loaded = Sweep.load(path)
    check_slice(loaded, plan, kind, plan.devices[1], TT, path)
    assert list(loaded.lengths) == lengths and list(loaded.vd) == vd
    assert loaded.held_out.all() and not loaded.vd_held_out.any()
    assert np.array_equal(loaded.id, sweep.id)
