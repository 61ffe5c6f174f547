import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from damage import assign, at, cut, damaging_ngspice, remove, rewritten
from misses import miss

from caswing import plan as plan_module
from caswing.capacitance import (CAPACITANCE_RESOLUTION, KIND, QUANTITIES, Capacitance, capacitance_grid,
                                 capacitance_job, capacitance_path, check_capacitance, load_capacitance,
                                 operating_point_vector)
from caswing.kit import find_kit
from caswing.plan import Corner
from caswing.pool import RunError, run_counts
from caswing.selection import select
from caswing.stages import sweep as sweep_stage
from caswing.sweep import SweepError
from caswing.threshold import RESOLUTION

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"
TT = Corner("tt", "mos_tt", 25.0, 1.2)
NMOS_RECORD = "capacitance-sg13_lv_nmos-tt-25.npz"
PMOS_RECORD = "capacitance-sg13_lv_pmos-tt-25.npz"


def small_devices():
    plan = plan_module.load(SMALL)
    nmos, pmos = plan.devices
    return plan, nmos, pmos


# Instances and deck

def test_instances_and_held_out_marks():
    axes = capacitance_grid(plan_module.load())
    pairs = list(zip(axes.lengths.tolist(), axes.widths.tolist()))
    assert pairs == [(0.13, 1.0), (0.15, 1.0), (0.18, 1.0), (0.22, 1.0), (0.28, 1.0), (0.5, 1.0), (1.0, 1.0),
                     (2.0, 1.0), (5.0, 1.0), (10.0, 1.0), (0.13, 0.42), (0.13, 0.55), (0.13, 0.72), (0.13, 0.74),
                     (0.13, 0.84), (0.13, 1.12)]
    assert pairs.count((0.13, 1.0)) == 1
    assert [pair for pair, out in zip(pairs, axes.held_out) if out] == [(0.15, 1.0), (0.22, 1.0), (0.13, 0.84)]
    assert axes.vd.tolist() == [0, 0.3, 0.6, 1.2] and axes.vd_held_out.tolist() == [False, True, False, False]
    assert len(axes.vg) == 76 and axes.vg[0] == 0 and axes.vg[-1] == pytest.approx(1.5)
    assert np.allclose(np.diff(axes.vg), 0.02)
    assert axes.shape == (16, 4, 76)


def test_small_plan_places_the_shared_pair_once():
    axes = capacitance_grid(plan_module.load(SMALL))
    assert list(zip(axes.lengths.tolist(), axes.widths.tolist())) == [(0.13, 1.0), (0.5, 1.0), (1.0, 1.0),
                                                                        (0.13, 0.74), (0.13, 0.84)]
    assert axes.held_out.tolist() == [False, True, False, False, True]
    assert axes.vd_held_out.tolist() == [False, True, False]


def test_deck_steps_drain_and_gate():
    plan, nmos, pmos = small_devices()
    job = capacitance_job(plan, nmos, TT)
    assert job.name == "capacitance-sg13_lv_nmos-tt-25" and job.points == 16 * 3
    assert ".lib cornerMOSlv.lib mos_tt\n.temp 25\n" in job.deck and "set num_threads=1" in job.deck
    assert "bd d 0 V = V(sel) < 0.5 ? 0 : V(sel) < 1.5 ? 0.3 : 1.2" in job.deck
    assert "dc vg 0 1.5 0.1 vsel 0 2 1" in job.deck
    assert "x4 d g 0 0 sg13_lv_nmos w=0.84u l=0.13u ng=1" in job.deck and "x5 " not in job.deck
    assert job.vectors[:3] == ("v(d)", "@n.x0.nsg13_lv_nmos[cgg]", "@n.x0.nsg13_lv_nmos[cgs]")
    assert len(job.vectors) == 1 + 5 * len(QUANTITIES)

    deck = capacitance_job(plan, pmos, TT).deck
    assert "bd d 0 V = V(sel) < 0.5 ? -0 : V(sel) < 1.5 ? -0.3 : -1.2" in deck
    assert "dc vg 0 -1.5 -0.1 vsel 0 2 1" in deck
    assert "@n.x4.nsg13_lv_pmos[igd]" in deck


# Loader from the run's vectors

def base_values(shape) -> dict[str, np.ndarray]:
    values = {name: np.full(shape, 1e-15) for name in QUANTITIES}
    values["cgdol"] = np.full(shape, 1e-16)
    values["igs"] = np.full(shape, 1e-12)
    values["igd"] = np.full(shape, 1e-12)
    return values


def fake_vectors(plan, device, values):
    # values by (instance, drain bias, gate), as PSP gives them
    axes = capacitance_grid(plan)
    sign = device.sign
    vectors = {"scale": np.tile(sign * axes.vg, len(axes.vd)), "v(d)": np.repeat(sign * axes.vd, len(axes.vg))}
    for index in range(len(axes.lengths)):
        for name in QUANTITIES:
            vectors[operating_point_vector(index, device, name)] = values[name][index].ravel().copy()
    return vectors


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_loader_keeps_order_and_gives_magnitudes(polarity):
    plan = plan_module.load(SMALL)
    device = next(d for d in plan.devices if d.polarity == polarity)
    axes = capacitance_grid(plan)
    values = {name: (np.arange(np.prod(axes.shape), dtype=float).reshape(axes.shape) + 1 + number) * 1e-17
              for number, name in enumerate(QUANTITIES)}
    record = load_capacitance(plan, device, TT, fake_vectors(plan, device, values), "test")
    for name in QUANTITIES:
        assert np.array_equal(getattr(record, name), values[name])
    assert record.vg[0] == 0 and record.vg[-1] == pytest.approx(1.5) and record.vd.tolist() == [0, 0.3, 1.2]
    assert record.polarity == polarity and record.cgg.shape == (5, 3, 16)


# Each capacitance sign check: a value just inside its limit loads, one just past it is refused by name and bias.
# The instance is L 0.5 um, W 1 um (index 1), at Vd 1.2 V (index 2) and Vg 0.7 V (index 7).
LIMITS = {
    "cgg": ("cgg", -0.99e-21, -1.01e-21),
    "cgs": ("cgs", -0.99e-21, -1.01e-21),
    "cgsol": ("cgsol", -0.99e-21, -1.01e-21),
    "cgdol": ("cgdol", -0.99e-21, -1.01e-21),
    "cjs": ("cjs", -0.99e-21, -1.01e-21),
    "cjd": ("cjd", -0.99e-21, -1.01e-21),
    "cgd + cgdol": ("cgd", -1e-16 - 0.99e-21, -1e-16 - 1.01e-21),
}


@pytest.mark.parametrize("what", LIMITS)
def test_loader_sign_limits(what):
    plan, nmos, _ = small_devices()
    name, inside, past = LIMITS[what]
    axes = capacitance_grid(plan)
    assert CAPACITANCE_RESOLUTION == 1e-21 and RESOLUTION == 1e-14
    values = base_values(axes.shape)
    values[name][1, 2, 7] = inside
    record = load_capacitance(plan, nmos, TT, fake_vectors(plan, nmos, values), "test")
    assert getattr(record, name)[1, 2, 7] == inside
    values[name][1, 2, 7] = past
    with pytest.raises(SweepError, match=rf"^test: sg13_lv_nmos L 0\.5 um W 1 um {what.replace('+', '[+]')} has "
                                         r"the wrong sign at Vd 1\.2 V, Vg 0\.7 V \(-1\.0\de-"):
        load_capacitance(plan, nmos, TT, fake_vectors(plan, nmos, values), "test")


def test_negative_intrinsic_cgd_within_its_overlap_loads():
    plan, nmos, _ = small_devices()
    values = base_values(capacitance_grid(plan).shape)
    values["cgd"][0, 2, 4] = -15e-18
    record = load_capacitance(plan, nmos, TT, fake_vectors(plan, nmos, values), "test")
    assert record.cgd[0, 2, 4] == -15e-18


@pytest.mark.parametrize("name", ["igd", "igs"])
def test_gate_current_is_held_to_its_sign_from_the_drain_voltage_up(name):
    plan, nmos, _ = small_devices()
    values = base_values(capacitance_grid(plan).shape)

    # Gate below the drain: a reverse current of any size loads.
    values[name][3, 2, 11] = -2e-12
    values[name][3, 1, 2] = -2e-12
    record = load_capacitance(plan, nmos, TT, fake_vectors(plan, nmos, values), "test")
    assert getattr(record, name)[3, 2, 11] == -2e-12

    # Gate at the drain voltage (0.3 V): held to the current resolution.
    values[name][3, 1, 3] = -0.99e-14
    load_capacitance(plan, nmos, TT, fake_vectors(plan, nmos, values), "test")
    values[name][3, 1, 3] = -1.01e-14
    with pytest.raises(SweepError, match=rf"^test: sg13_lv_nmos L 0\.13 um W 0\.74 um {name} has the wrong sign at "
                                         r"Vd 0\.3 V, Vg 0\.3 V"):
        load_capacitance(plan, nmos, TT, fake_vectors(plan, nmos, values), "test")


def shifted(name, by):
    def change(vectors):
        vectors[name] = vectors[name] + by
    return change


def set_point(name, value):
    def change(vectors):
        vectors[name][5] = value
    return change


def removed(name):
    def change(vectors):
        del vectors[name]
    return change


def shortened(name):
    def change(vectors):
        vectors[name] = vectors[name][:-1]
    return change


LOADER_INPUTS = {
    "gate scale just inside": (shifted("scale", 0.9e-9), None),
    "gate scale just past": (shifted("scale", 1.1e-9), "gate sweep is not 0 to 1.5 V in 0.1 V steps"),
    "drain just inside": (shifted("v(d)", -0.9e-9), None),
    "drain just past": (shifted("v(d)", -1.1e-9), "drain steps are not the plan's 0, 0.3, 1.2 V"),
    "vector missing": (removed("@n.x2.nsg13_lv_nmos[cjd]"), r"the run lacks the vector @n\.x2\.nsg13_lv_nmos\[cjd\]"),
    "vector short": (shortened("@n.x0.nsg13_lv_nmos[cgg]"),
                     r"@n\.x0\.nsg13_lv_nmos\[cgg\] has shape \(47,\), expected \(48,\)"),
    "drain vector short": (shortened("v(d)"), r"v\(d\) has shape \(47,\), expected \(48,\)"),
    "vector not finite": (set_point("@n.x1.nsg13_lv_nmos[igs]", np.nan),
                          r"@n\.x1\.nsg13_lv_nmos\[igs\] holds a value that is not finite"),
    "vector infinite": (set_point("@n.x4.nsg13_lv_nmos[cgg]", np.inf),
                        r"@n\.x4\.nsg13_lv_nmos\[cgg\] holds a value that is not finite"),
}


@pytest.mark.parametrize("case", LOADER_INPUTS)
def test_loader_inputs(case):
    plan, nmos, _ = small_devices()
    change, message = LOADER_INPUTS[case]
    vectors = fake_vectors(plan, nmos, base_values(capacitance_grid(plan).shape))
    change(vectors)
    if message is None:
        load_capacitance(plan, nmos, TT, vectors, "test")
    else:
        with pytest.raises(SweepError, match=f"^test: {message}"):
            load_capacitance(plan, nmos, TT, vectors, "test")


# Records of the small plan's run

def test_stage_writes_a_record_a_device_and_sign_off_corner(small_build):
    names = sorted(path.name for path in (small_build / "sweeps").glob("capacitance-*"))
    assert names == ["capacitance-sg13_lv_nmos-ff--40.npz", "capacitance-sg13_lv_nmos-ss-125.npz",
                     "capacitance-sg13_lv_nmos-tt-25.npz", "capacitance-sg13_lv_pmos-ff--40.npz",
                     "capacitance-sg13_lv_pmos-ss-125.npz", "capacitance-sg13_lv_pmos-tt-25.npz"]
    plan, nmos, _ = small_devices()
    assert capacitance_path(small_build, nmos, TT) == small_build / "sweeps" / NMOS_RECORD


def test_good_record_reads(small_build):
    record = Capacitance.load(small_build / "sweeps" / NMOS_RECORD)
    assert record.device == "sg13_lv_nmos" and record.corner == "tt" and record.section == "mos_tt"
    assert record.temp == 25.0 and record.cgg.shape == (5, 3, 16)
    assert record.held_out.tolist() == [False, True, False, False, True]
    plan, nmos, _ = small_devices()
    check_capacitance(record, plan, nmos, TT, small_build / "sweeps" / NMOS_RECORD)


def test_pmos_record_holds_magnitudes(small_build):
    record = Capacitance.load(small_build / "sweeps" / PMOS_RECORD)
    assert record.polarity == "p"
    assert record.vg[0] == 0 and record.vg[-1] == pytest.approx(1.5) and record.vd.tolist() == [0, 0.3, 1.2]

    # At |Vg| 1.5 V the gate currents of every instance flow in the normal direction, and the gate
    # capacitance is that of an inverted channel.
    long = record.index(1, 1)
    assert np.all(record.igs[:, :, -1] > 1e-12) and np.all(record.igd[:, 0, -1] > 1e-12)
    assert np.all(record.cgg > 0) and record.cgg[long, 0, -1] > 5 * record.cgg[long, 0, 0]


def ac_capacitances(folder: Path, device: str, length: float, width: float, vg: float, vd: float) -> dict:
    """Gate capacitance to all terminals, to the drain and to the source, from the gate current of an .ac run."""
    kit = find_kit()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    size = f"w={width}u l={length}u ng=1"
    (folder / "ac.sp").write_text(
        f"* gate capacitance by ac\n.lib cornerMOSlv.lib mos_tt\n.temp 25\n"
        f".option gmin=1e-15 abstol=1e-14 reltol=1e-5\n"
        f"vg1 g1 0 dc {vg} ac 1\nvd1 d1 0 dc {vd}\nx1 d1 g1 0 0 {device} {size}\n"
        f"vg2 g2 0 dc {vg}\nvd2 d2 0 dc {vd} ac 1\nx2 d2 g2 0 0 {device} {size}\n"
        f"vg3 g3 0 dc {vg}\nvd3 d3 0 dc {vd}\nvs3 s3 0 dc 0 ac 1\nx3 d3 g3 s3 0 {device} {size}\n"
        f".control\nset num_threads=1\nac lin 1 1e6 1e6\nlet omega = 2*pi*1e6\n"
        f"let gate = -imag(i(vg1))/omega\nlet drain = imag(i(vg2))/omega\nlet source = imag(i(vg3))/omega\n"
        f"print gate\nprint drain\nprint source\n.endc\n.end\n"
    )
    output = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=kit.env(), capture_output=True, text=True,
                            check=True).stdout
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("gate", "drain", "source"):
            values[name.strip()] = float(value)
    assert set(values) == {"gate", "drain", "source"}, output
    return values


@pytest.fixture(scope="module")
def ac_points(small_build, tmp_path_factory):
    # The .ac figures and the saved values for L 1 um, W 1 um at tt, Vg 1.2 V, and Vd 0 and 1.2 V, by device
    folder = tmp_path_factory.mktemp("ac")
    points = {}
    for device, record_name, sign in (("sg13_lv_nmos", NMOS_RECORD, 1), ("sg13_lv_pmos", PMOS_RECORD, -1)):
        record = Capacitance.load(small_build / "sweeps" / record_name)
        index = record.index(1, 1)
        gate = int(np.flatnonzero(np.isclose(record.vg, 1.2))[0])
        for vd in (0, 1.2):
            drain = int(np.flatnonzero(np.isclose(record.vd, vd))[0])
            ac = ac_capacitances(folder / f"{device}-{vd:g}", device, 1, 1, sign * 1.2, sign * vd)
            saved = {name: getattr(record, name)[index, drain, gate] for name in QUANTITIES}
            points[device, vd] = ac, saved
    return points


@pytest.mark.parametrize("device", [
    "sg13_lv_nmos",
    pytest.param("sg13_lv_pmos", marks=miss(
        "miss:capacitance_pmos_gate_bulk_overlap",
        "the .ac gate capacitance of the PMOS (L 1 um, W 1 um, tt, Vg -1.2 V) is 12.35372 fF at Vd 0 and "
        "9.262906 fF at Vd -1.2 V, 21.8 aF above cgg + cgsol + cgdol (12.33191 and 9.241097 fF) at both; PSP "
        "reports no gate-bulk overlap value, and the NMOS matches to 1e-6")),
])
@pytest.mark.parametrize("vd", [0, 1.2])
def test_ac_gate_capacitance_is_cgg_and_the_overlaps(ac_points, device, vd):
    # At 1 MHz the imaginary gate current over 2 pi f is the gate's capacitance. It matches cgg plus both
    # overlaps and lies over 5 % above cgg alone, so PSP's cgg leaves the overlaps out.
    ac, saved = ac_points[device, vd]
    assert ac["gate"] > 1.05 * saved["cgg"]
    assert ac["gate"] == pytest.approx(saved["cgg"] + saved["cgsol"] + saved["cgdol"], rel=1e-4, abs=0)


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("vd", [0, 1.2])
def test_ac_drain_and_source_capacitance(ac_points, device, vd):
    # The gate current with the drain or the source driven gives the gate's capacitance to that terminal,
    # intrinsic and overlap together. At Vd 1.2 V the source side holds over five times the drain side, so
    # an exchange of cgs and cgd shows.
    ac, saved = ac_points[device, vd]
    assert ac["drain"] == pytest.approx(saved["cgd"] + saved["cgdol"], rel=1e-4, abs=0)
    assert ac["source"] == pytest.approx(saved["cgs"] + saved["cgsol"], rel=1e-4, abs=0)
    if vd == 1.2:
        assert ac["source"] > 5 * ac["drain"]


# Saved records

@pytest.fixture
def records(small_build, tmp_path):
    build = tmp_path / "build"
    (build / "sweeps").mkdir(parents=True)
    for name in (NMOS_RECORD, PMOS_RECORD):
        shutil.copy(small_build / "sweeps" / name, build / "sweeps" / name)
    return build


DAMAGED_RECORDS = {
    "cut in half": (cut(lambda size: size // 2), "cannot read sweep (File is not a zip file)"),
    "empty": (cut(lambda size: 0), "cannot read sweep (not a zip archive of arrays)"),
    "not a zip": (lambda path: path.write_bytes(b"cgg,cgs\n"), "cannot read sweep (not a zip archive of arrays)"),
    "array missing": (rewritten(remove("cgd")), "sweep lacks the array cgd"),
    "unknown array": (rewritten(assign("cgb", lambda a: a["cgg"])), "sweep holds the unknown array cgb"),
    "cgg short of a drain bias": (rewritten(assign("cgg", lambda a: a["cgg"][:, :2])),
                                  "cgg has shape (5, 2, 16), expected (5, 3, 16)"),
    "igd short of an instance": (rewritten(assign("igd", lambda a: a["igd"][:4])),
                                 "igd has shape (4, 3, 16), expected (5, 3, 16)"),
    "widths short of an instance": (rewritten(assign("widths", lambda a: a["widths"][:4])),
                                    "widths has shape (4,), expected (5,)"),
    "held_out long by an instance": (rewritten(assign("held_out", lambda a: np.append(a["held_out"], True))),
                                     "held_out has shape (6,), expected (5,)"),
    "vd_held_out short": (rewritten(assign("vd_held_out", lambda a: a["vd_held_out"][:2])),
                          "vd_held_out has shape (2,), expected (3,)"),
    "vg of two dimensions": (rewritten(assign("vg", lambda a: a["vg"][None])),
                             "vg has shape (1, 16), expected a non-empty list of values"),
    "temp as a list": (rewritten(assign("temp", lambda a: a["temp"][None])), "temp has shape (1,), expected ()"),
    "vg as integers": (rewritten(assign("vg", lambda a: np.arange(16))), "vg has dtype int64, expected float"),
    "held_out as numbers": (rewritten(assign("held_out", lambda a: a["held_out"].astype(float))),
                            "held_out has dtype float64, expected bool"),
    "device as a number": (rewritten(assign("device", lambda a: np.array(1.0))),
                           "device has dtype float64, expected text"),
    "cjs as text": (rewritten(assign("cjs", lambda a: a["cjs"].astype(str))), "cjs has dtype <U"),
    "corner empty": (rewritten(assign("corner", lambda a: np.array(""))), "corner is empty"),
    "polarity unknown": (rewritten(assign("polarity", lambda a: np.array("q"))), "polarity 'q' is not n or p"),
    "igs not finite": (rewritten(at("igs", (2, 1, 5), np.nan)), "igs holds a value that is not finite"),
    "cgsol infinite": (rewritten(at("cgsol", (0, 0, 0), np.inf)), "cgsol holds a value that is not finite"),
    "vg below zero": (rewritten(assign("vg", lambda a: a["vg"] - 0.05)),
                      "vg is not zero or positive and strictly ascending"),
    "vg descending": (rewritten(assign("vg", lambda a: a["vg"][::-1].copy())),
                      "vg is not zero or positive and strictly ascending"),
    "vd repeated": (rewritten(at("vd", 1, 0.0)), "vd is not zero or positive and strictly ascending"),
    "length zero": (rewritten(at("lengths", 2, 0.0)), "lengths holds a length that is not positive"),
    "width negative": (rewritten(at("widths", 3, -0.74)), "widths holds a width that is not positive"),
    "pair placed twice": (rewritten(at("widths", 3, 1.0)), "the device of L 0.13 um, W 1 um is placed twice"),
    "cgg just past zero": (rewritten(at("cgg", (1, 2, 7), -1.01e-21)),
                           "sg13_lv_nmos L 0.5 um W 1 um cgg has the wrong sign at Vd 1.2 V, Vg 0.7 V"),
    "cjd negative": (rewritten(assign("cjd", lambda a: -a["cjd"])),
                     "sg13_lv_nmos L 0.13 um W 1 um cjd has the wrong sign at Vd 0 V, Vg 0 V"),
    "cgd below its overlap": (rewritten(assign("cgd", lambda a: -a["cgdol"] - 1.01e-21)),
                              "sg13_lv_nmos L 0.13 um W 1 um cgd + cgdol has the wrong sign at Vd 0 V, Vg 0 V"),
    "igs just past zero": (rewritten(at("igs", (4, 0, 3), -1.01e-14)),
                           "sg13_lv_nmos L 0.13 um W 0.84 um igs has the wrong sign at Vd 0 V, Vg 0.3 V"),
    "igd just past zero at the drain voltage": (
        rewritten(at("igd", (2, 1, 3), -1.01e-14)),
        "sg13_lv_nmos L 1 um W 1 um igd has the wrong sign at Vd 0.3 V, Vg 0.3 V"),
}


@pytest.mark.parametrize("damage", DAMAGED_RECORDS)
def test_damaged_record_refused(records, damage):
    change, message = DAMAGED_RECORDS[damage]
    path = records / "sweeps" / NMOS_RECORD
    change(path)
    with pytest.raises(SweepError) as raised:
        Capacitance.load(path)
    assert str(raised.value).startswith(f"{path}: {message}")


@pytest.mark.parametrize("name, index, value", [("cgg", (1, 2, 7), -0.99e-21), ("igs", (4, 0, 3), -0.99e-14),
                                                ("igd", (2, 1, 3), -0.99e-14), ("igd", (2, 2, 3), -1e-12)])
def test_record_just_inside_a_limit_reads(records, name, index, value):
    path = records / "sweeps" / NMOS_RECORD
    rewritten(at(name, index, value))(path)
    assert getattr(Capacitance.load(path), name)[index] == value


def test_missing_record_refused(tmp_path):
    with pytest.raises(SweepError, match=f"{tmp_path / 'none.npz'}: cannot read sweep"):
        Capacitance.load(tmp_path / "none.npz")


def in_capacitance_table(old, new):
    def change(text):
        head, table = text.split("[capacitance]")
        assert old in table
        return head + "[capacitance]" + table.replace(old, new)
    return change


@pytest.mark.parametrize("change, message", [
    (in_capacitance_table("lengths_held_out = [0.5]", "lengths_held_out = [0.4]"), "capacitance sweep lengths differs"),
    (in_capacitance_table("vd = [0, 0.3, 1.2]", "vd = [0, 0.6, 1.2]"), "capacitance sweep vd differs"),
    (in_capacitance_table("vg_step = 0.1", "vg_step = 0.05"), "capacitance sweep vg differs"),
    (lambda text: text.replace("vg_stop = 1.5\nvg_step = 0.05", "vg_stop = 1.4\nvg_step = 0.05"),
     "capacitance sweep vg differs"),
    (in_capacitance_table("widths = [0.74, 0.84, 1.0]", "widths = [0.72, 0.84, 1.0]"),
     "capacitance sweep widths differs"),
    (in_capacitance_table("widths_held_out = [0.84]", "widths_held_out = [0.74]"),
     "capacitance sweep held_out differs"),
    (lambda text: text.replace("vd_held_out = [[0.2, 0.4], [0.8, 1.0]]", "vd_held_out = [[0.5, 0.7]]"),
     "capacitance sweep vd_held_out differs"),
    (lambda text: text.replace("temp = 25\nvdd = 1.2", "temp = 27\nvdd = 1.2"),
     "capacitance sweep has temp 25.0, the plan 27.0"),
])
def test_record_of_another_plan_refused(records, tmp_path, change, message):
    changed = tmp_path / "changed.toml"
    changed.write_text(change(SMALL.read_text()))
    assert changed.read_text() != SMALL.read_text()
    plan = plan_module.load(changed)
    corner, = [corner for corner in plan_module.corners(plan, find_kit()) if corner.name == "tt"]
    path = records / "sweeps" / NMOS_RECORD
    with pytest.raises(SweepError, match=f"^{path}: {message}.*run `caswing sweep` again"):
        check_capacitance(Capacitance.load(path), plan, plan.devices[0], corner, path)


def test_record_of_another_device_or_corner_refused(records):
    plan, nmos, pmos = small_devices()
    path = records / "sweeps" / PMOS_RECORD
    with pytest.raises(SweepError, match="capacitance sweep has device sg13_lv_pmos, the plan sg13_lv_nmos"):
        check_capacitance(Capacitance.load(path), plan, nmos, TT, path)
    with pytest.raises(SweepError, match="capacitance sweep has corner tt, the plan ss"):
        check_capacitance(Capacitance.load(path), plan, pmos, Corner("ss", "mos_tt", 25.0, 1.08), path)


# The stage

def nmos_at_tt(plan):
    return select(plan, find_kit(name=plan.kit), corners=["tt"], devices=["sg13_lv_nmos"])


def test_stage_shares_the_pool_and_hits_the_cache(tmp_path):
    plan, nmos, _ = small_devices()
    build = tmp_path / "build"
    before = run_counts()
    first = sweep_stage.run(plan, build, nmos_at_tt(plan), jobs=2, kinds=("transfer", KIND))
    assert [path.name for path in first] == ["transfer-sg13_lv_nmos-tt-25.npz", NMOS_RECORD]
    assert (build / "progress.txt").read_text() == "sweep: decks 2 done, 0 cached, 0 failed of 2\n"
    assert run_counts()["runs"] == before["runs"] + 2
    record = Capacitance.load(build / "sweeps" / NMOS_RECORD)

    (build / "sweeps" / NMOS_RECORD).unlink()
    sweep_stage.run(plan, build, nmos_at_tt(plan), jobs=2, kinds=("transfer", KIND))
    assert (build / "progress.txt").read_text() == "sweep: decks 2 done, 2 cached, 0 failed of 2\n"
    assert run_counts()["runs"] == before["runs"] + 2
    again = Capacitance.load(build / "sweeps" / NMOS_RECORD)
    for name in QUANTITIES:
        assert np.array_equal(getattr(again, name), getattr(record, name))


def test_cache_entry_with_a_short_vector_is_run_again(tmp_path):
    plan, nmos, _ = small_devices()
    build = tmp_path / "build"
    before = run_counts()
    sweep_stage.run(plan, build, nmos_at_tt(plan), jobs=1, kinds=(KIND,))
    record = Capacitance.load(build / "sweeps" / NMOS_RECORD)
    entry, = (build / "cache").iterdir()
    with np.load(entry) as stored:
        names, columns = stored["names"], stored["columns"]
    with entry.open("wb") as handle:
        np.savez(handle, names=names, columns=columns[:, :-1])

    sweep_stage.run(plan, build, nmos_at_tt(plan), jobs=1, kinds=(KIND,))
    assert run_counts()["runs"] == before["runs"] + 2
    assert run_counts()["discarded"] == before["discarded"] + 1
    assert np.load(entry)["columns"].shape == columns.shape
    assert np.array_equal(Capacitance.load(build / "sweeps" / NMOS_RECORD).cgg, record.cgg)


GARBLED_OUTPUTS = {
    "row missing": ("$d", "47 rows, expected 48"),
    "vector short by a field": ("3s/ +[^ ]+ *$/ /", "line 3 has 46 fields, expected 47"),
    "field not numeric": ("3s/[^ ]+ *$/x /", "line 3 is not numeric"),
    "field NaN": ("3s/[^ ]+ *$/nan /", r"line 3 holds nan in @n\.x4\.nsg13_lv_nmos\[igd\]"),
}


@pytest.mark.parametrize("garble", GARBLED_OUTPUTS)
def test_garbled_output_fails_the_stage(tmp_path, monkeypatch, garble):
    script, message = GARBLED_OUTPUTS[garble]
    folder = damaging_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")

    plan, _, _ = small_devices()
    build = tmp_path / "build"
    with pytest.raises(RunError, match=rf"1 deck\(s\) failed, stage stopped:\n.*/deck\.sp: .*/out\.txt: {message} "
                                       r"\(log .*/ngspice\.log\)"):
        sweep_stage.run(plan, build, nmos_at_tt(plan), jobs=1, kinds=(KIND,))
    assert not (build / "sweeps").exists()
    assert list((build / "cache").iterdir()) == []
