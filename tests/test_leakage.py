import dataclasses
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from caswing import leakage, leakage_fit, veriloga
from caswing import plan as plan_module
from caswing.cli import main
from caswing.leakage import Leakage, LeakageError
from caswing.leakage_fit import LeakageFitError
from caswing.plan import Corner, Device
from caswing.pool import RunError, parse_wrdata
from caswing.stages import leakage as leakage_stage

VAMS = Path(veriloga.SOURCE).parent / "caswing_leakage.vams"

# Round values near the fit of the NMOS at ss, 125 C
VALUES = {
    "edge_offset": 0.02,
    "bottom_diffusion": 2e-14, "bottom_generation": 4e-15, "bottom_knee": 0.4, "bottom_power": 0.75,
    "bottom_forward_diffusion": 2.5e-14, "bottom_forward_recombination": 1e-16,
    "sti_diffusion": 1e-14, "sti_generation": 1e-13, "sti_knee": 0.5, "sti_power": 0.5,
    "sti_forward_diffusion": 1e-14, "sti_forward_recombination": 1e-15,
    "gate_edge_diffusion": 1e-14, "gate_edge_generation": 4e-13, "gate_edge_knee": 0.9, "gate_edge_power": 0.9,
    "gate_edge_forward_diffusion": 1e-17, "gate_edge_forward_recombination": 3e-13,
    "overlap_scale": 2e-15, "overlap_saturation": 0.4, "overlap_linear": 6.8, "overlap_square": -1.1,
    "overlap_skew": 0.25, "overlap_kink": 0.1, "overlap_rounding": 0.1,
    "gidl_scale": 1e-6, "gidl_field": 25.0, "gidl_body": 0.086, "gidl_onset": -0.02,
}
COEFFICIENTS = Leakage.from_mapping(VALUES)
TEMP = 125.0
VT = 1.380649e-23 * (TEMP + 273.15) / 1.602176634e-19

SMALL = str(Path(__file__).parent / "cases" / "plan_small.toml")

NMOS = Device("sg13_lv_nmos", "n")
PMOS = Device("sg13_lv_pmos", "p")
TT = Corner("tt", "mos_tt", 25.0, 1.2)
SS = Corner("ss", "mos_ss", TEMP, 1.08)


# Coefficients

def test_names_agree_between_the_dataclass_the_list_and_the_verilog_a_file():
    assert tuple(field.name for field in dataclasses.fields(Leakage)) == tuple(leakage.PARAMETERS)
    declared = re.findall(r"^parameter real (\w+)", VAMS.read_text(), flags=re.M)
    assert declared == list(leakage.PARAMETERS)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("sti_knee"), "leakage coefficients lack sti_knee"),
    (lambda values: values.update(gidl_field=float("nan")), "leakage coefficient gidl_field is nan"),
    (lambda values: values.update(overlap_scale="1e-15"), "leakage coefficient overlap_scale: '1e-15' is not a"),
    (lambda values: values.update(bottom_knee=0.0), "leakage coefficient bottom_knee is 0.0, not positive"),
    (lambda values: values.update(junction_scale=1.0), "unknown leakage coefficient junction_scale"),
])
def test_missing_unknown_or_nan_coefficient_fails(change, message):
    values = dict(VALUES)
    change(values)
    with pytest.raises(LeakageError, match=re.escape(message)):
        Leakage.from_mapping(values)


def test_record_of_another_corner_or_temperature_fails(tmp_path):
    path = tmp_path / "ss.json"
    path.write_text(json.dumps({"corner": "ss", "temp_c": 125.0, "devices": {NMOS.name: {"coefficients": VALUES}}}))
    assert leakage.read_leakage(path, NMOS.name, "ss", 125.0) == COEFFICIENTS
    with pytest.raises(LeakageError, match=re.escape(f"{path}: key corner: 'ss' is not tt; run `caswing leakage`")):
        leakage.read_leakage(path, NMOS.name, "tt", 125.0)
    with pytest.raises(LeakageError, match=re.escape(f"{path}: key temp_c: 125.0 is not the corner's 25 C")):
        leakage.read_leakage(path, NMOS.name, "ss", 25.0)


def test_record_with_a_nan_coefficient_fails_naming_it(tmp_path):
    record = {"devices": {NMOS.name: {"coefficients": VALUES | {"overlap_kink": float("nan")}}}}
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(record))
    with pytest.raises(LeakageError, match=re.escape(f"{path}: {NMOS.name}: leakage coefficient overlap_kink is nan")):
        leakage.read_leakage(path, NMOS.name)
    with pytest.raises(LeakageError, match=re.escape(f"{path}: no leakage coefficients of {PMOS.name}")):
        leakage.read_leakage(path, PMOS.name)
    with pytest.raises(LeakageError, match=re.escape(f"{path}: {NMOS.name}: leakage coefficient overlap_kink is nan")):
        leakage.read_record(path)
    path.write_text(json.dumps({"devices": [NMOS.name]}))
    with pytest.raises(LeakageError, match=re.escape(f"{path}: not a leakage record (no devices)")):
        leakage.read_record(path)
    path.write_text("{")
    with pytest.raises(LeakageError, match=re.escape(f"{path}: not a leakage record")):
        leakage.read_record(path)


# Forms

def density(vdb, diffusion, generation, knee, power, forward_diffusion, forward_recombination):
    if vdb >= 0:
        return diffusion * (1 - math.exp(-vdb / VT)) + generation * vdb / (vdb + knee) * (1 + vdb) ** power
    x = -vdb / VT
    slope = diffusion / VT + generation / knee
    return (slope * vdb - forward_diffusion * (math.exp(x) - 1 - x)
            - forward_recombination * (math.exp(x / 2) - 1 - x / 2))


def by_hand(vgd: float, vdb: float) -> dict:
    # W 1 um of one finger: AD 0.34 um², PD 2.68 um, gate edge 1.02 um, STI perimeter 1.66 um
    terms = {component: [VALUES[f"{component}_{term}"] for term in leakage.JUNCTION_TERMS]
             for component in leakage.JUNCTION_COMPONENTS}
    oxide = math.sqrt((vgd - 0.1) ** 2 + 0.01)
    overlap = -1.02 * 2e-15 * 0.4 * math.tanh(vgd / 0.4) * math.exp(6.8 * oxide - 1.1 * oxide ** 2 + 0.25 * vgd)
    gate_oxide = 0.05 * math.log(1 + math.exp((-0.02 - vgd) / 0.05))
    field = math.sqrt(gate_oxide ** 2 + (0.086 * vdb) ** 2 + 1e-6)
    gidl = 1.02 * 1e-6 * vdb * gate_oxide * field * math.exp(-25 / field)
    return {"bottom": 0.34 * density(vdb, *terms["bottom"]), "sti": 1.66 * density(vdb, *terms["sti"]),
            "gate_edge": 1.02 * density(vdb, *terms["gate_edge"]), "overlap": overlap, "gidl": gidl}


@pytest.mark.parametrize("vgd, vdb", [(-1.2, 1.0), (0.6, -0.3)])
def test_forms_on_a_hand_computed_point(vgd, vdb):
    area, perimeter = leakage.kit_drain_geometry(1.0)
    assert (float(area), float(perimeter)) == pytest.approx((0.34, 2.68), rel=1e-15)
    found = leakage.parts(COEFFICIENTS, leakage.thermal_voltage(TEMP), vgd, vdb, 1.0, area, perimeter)
    wanted = by_hand(vgd, vdb)
    for name, value in wanted.items():
        assert float(getattr(found, name)) == pytest.approx(value, rel=1e-12), name
    assert float(found.total) == pytest.approx(sum(wanted.values()), rel=1e-12)

    # The bench's magnitudes give the same drain current: Vgd = Vgs - Vds, Vdb = Vds + Vsb.
    vds = 0.7
    total = leakage.drain_leakage(COEFFICIENTS, VT, vgd + vds, vds, vdb - vds, 1.0, area, perimeter)
    assert float(total) == pytest.approx(sum(wanted.values()), rel=1e-12)


def test_kit_geometry_of_several_fingers():
    # The kit's totals for W 2 um: ng 2 gives AD 0.38 um² and PD 2.76 um, ng 3 gives AD 0.48 um² and PD 4.1067 um.
    assert np.allclose(leakage.kit_drain_geometry(2.0, 2), (0.38 / 2, 2.76 / 2), rtol=1e-12)
    assert np.allclose(leakage.kit_drain_geometry(2.0, 3), (0.48 / 3, 2 * (4 / 3 + 0.72) / 3), rtol=1e-12)


def test_kit_geometry_takes_a_finger_count_for_each_width():
    # One array of widths and finger counts gives each pair the geometry of its own count.
    widths, fingers = np.array([1.0, 2.0, 2.0, 5.92]), np.array([1, 2, 3, 8])
    area, perimeter = leakage.kit_drain_geometry(widths, fingers)
    source_area, source_perimeter = leakage.kit_source_geometry(widths, fingers)
    for index, (width, count) in enumerate(zip(widths, fingers)):
        assert (area[index], perimeter[index]) == leakage.kit_drain_geometry(width, int(count))
        assert (source_area[index], source_perimeter[index]) == leakage.kit_source_geometry(width, int(count))


def test_drain_leakage_of_area_zero_is_the_kits_drain():
    # Zero area and perimeter at a point mean the kit's drain for the instance's width and fingers, as the module
    # takes ad=0, and a point with its own drain keeps it.
    from caswing import model
    vgs, vds, vsb = np.array([0.0, 0.0, 0.1]), np.array([1.2, 0.6, 1.0]), np.array([0.0, 0.45, 0.9])
    width, fingers = np.array([0.74, 0.74, 1.12]), np.array([1, 3, 8])
    kit = model.leakage_current(COEFFICIENTS, TEMP, vgs, vds, vsb, width, fingers)
    area, perimeter = leakage.kit_drain_geometry(width * fingers, fingers)
    given = model.leakage_current(COEFFICIENTS, TEMP, vgs, vds, vsb, width, fingers, area * fingers,
                                  perimeter * fingers)
    zero = model.leakage_current(COEFFICIENTS, TEMP, vgs, vds, vsb, width, fingers, np.zeros(3), np.zeros(3))
    assert np.array_equal(zero, kit)
    assert np.allclose(given, kit, rtol=1e-12, atol=0)

    # A point with a drain of its own, and one finger with the kit's drain given as zero
    own = model.leakage_current(COEFFICIENTS, TEMP, vgs, vds, vsb, width, fingers, np.array([0.0, 0.9, 0.0]),
                                np.array([0.0, 6.0, 0.0]))
    assert own[0] == kit[0] and own[2] == kit[2] and own[1] != kit[1]
    alone = model.leakage_current(COEFFICIENTS, TEMP, vgs[1], vds[1], vsb[1], 0.74, 3, 0.9, 6.0)
    assert own[1] == pytest.approx(float(alone), rel=1e-15)
    assert model.leakage_current(COEFFICIENTS, TEMP, 0.0, 1.2, 0.0, 0.74, 1, 0.0, 0.0) == \
        model.leakage_current(COEFFICIENTS, TEMP, 0.0, 1.2, 0.0, 0.74)


@pytest.mark.parametrize("component", leakage.JUNCTION_COMPONENTS)
def test_junction_and_its_slope_are_continuous_through_zero(component):
    terms = COEFFICIENTS.junction_terms(component)
    step = 1e-7
    below, at, above = leakage.junction_density(np.array([-step, 0.0, step]), VT, *terms)
    assert at == 0
    slope = terms[0] / VT + terms[1] / terms[2]
    # Either side's difference quotient is off the slope at 0 V by its curvature times the step, below 1e-4 here.
    assert (at - below) / step == pytest.approx(slope, rel=1e-4)
    assert (above - at) / step == pytest.approx(slope, rel=1e-4)

    # The diode exponential's straight continuation far into forward bias joins it with its slope.
    edge = -leakage.FORWARD_EXPONENT_LIMIT * VT
    values = leakage.junction_density(np.array([edge - 1e-6, edge, edge + 1e-6]), VT, *terms)
    assert (values[1] - values[0]) / 1e-6 == pytest.approx((values[2] - values[1]) / 1e-6, rel=1e-4)
    assert np.all(np.isfinite(leakage.junction_density(np.array([-20.0, -5.0, 5.0]), VT, *terms)))


# The fit's input

def psp_vectors(plan, device: Device) -> dict[str, np.ndarray]:
    """PSP outputs of a leakage deck as the pool gives them, made from the forms with the test coefficients."""
    axes = leakage_fit.leakage_grid(plan)
    sign = device.sign
    vdb, vgd = np.meshgrid(axes.vdb, axes.vgd, indexing="ij")
    vectors = {"scale": sign * vgd.ravel(), "v(b)": -sign * vdb.ravel()}
    area, perimeter = leakage.kit_drain_geometry(axes.widths)
    for index, width in enumerate(axes.widths):
        found = leakage.parts(COEFFICIENTS, VT, vgd, vdb, width, area[index], perimeter[index])
        outputs = {"ids": 0 * vgd, "iavl": 0 * vgd, "igidl": found.gidl, "igcd": 1e-3 * found.overlap,
                   "igd": -found.overlap + 1e-3 * found.overlap, "ijd": -found.junction, "ijdbot": -found.bottom,
                   "ijdsti": -found.sti, "ijdgat": -found.gate_edge,
                   "weff": (width + VALUES["edge_offset"]) * 1e-6 + 0 * vgd}
        outputs["ide"] = outputs["igidl"] - outputs["ijd"] - outputs["igd"]
        vectors[f"i(vd{index})"] = (-sign * outputs["ide"]).ravel()
        for name in leakage_fit.OUTPUTS:
            vectors[leakage_fit.output_vector(index, device, name)] = np.asarray(outputs[name], float).ravel()
    return vectors


@pytest.fixture(scope="module")
def plan():
    return plan_module.load()


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_fit_input_reads_as_the_parts(plan, device):
    sweep = leakage_fit.load_parts(plan, device, TT, psp_vectors(plan, device), "deck")
    assert sweep.edge_offset == VALUES["edge_offset"]
    area, perimeter = leakage.kit_drain_geometry(sweep.widths[-1])
    found = leakage.parts(COEFFICIENTS, VT, sweep.vgd[10], sweep.vdb[40], sweep.widths[-1], area, perimeter)
    assert sweep.overlap[-1, 40, 10] == pytest.approx(float(found.overlap), rel=1e-12)
    assert sweep.gate_edge[-1, 40, 10] == pytest.approx(float(found.gate_edge), rel=1e-12)


@pytest.mark.parametrize("damage, message", [
    (lambda vectors, name: vectors.pop(name), "deck: the run lacks the vector {name}"),
    (lambda vectors, name: vectors[name].__setitem__(7, np.nan), "deck: {name} holds a value that is not finite"),
    (lambda vectors, name: vectors.__setitem__(name, vectors[name][::-1].copy()),
     "deck: sg13_lv_nmos W 0.74 um: ijd against ijdbot + ijdsti + ijdgat differ at Vdb -0.5 V, Vgd -1.6 V"),
])
def test_missing_or_garbled_psp_output_fails(plan, damage, message):
    vectors = psp_vectors(plan, NMOS)
    name = leakage_fit.output_vector(1, NMOS, "ijdsti")
    damage(vectors, name)
    with pytest.raises(LeakageFitError, match=re.escape(message.format(name=name))):
        leakage_fit.load_parts(plan, NMOS, TT, vectors, "deck")


def test_fit_reproduces_its_own_forms(plan):
    sweep = leakage_fit.load_parts(plan, PMOS, SS, psp_vectors(plan, PMOS), "deck")
    found, points = leakage_fit.fit_parts(sweep)
    assert points["bottom"] == 3 * 66 and points["overlap"] == 3 * 56 * 160
    for forward in (False, True):
        for name, error in leakage_fit.errors(sweep, found, forward=forward, floor=0.0).items():
            assert error["worst_dec"] < 1e-4, (name, forward, error)


def test_garbled_column_of_the_run_output_fails(plan, tmp_path):
    job = leakage_fit.leakage_job(plan, NMOS, TT)
    vectors = psp_vectors(plan, NMOS)
    table = np.column_stack([vectors["scale"]] + [vectors[name] for name in job.vectors])
    path = tmp_path / "out.txt"
    header = " ".join(["v-sweep", *job.vectors])
    np.savetxt(path, table, fmt="%.9e", header=header, comments="")
    assert set(parse_wrdata(path, job.vectors, job.points)) == {"scale", *job.vectors}

    # A column of another name, and a field that is not a number
    path.write_text(path.read_text().replace("[ijdsti]", "[ijdsdi]", 1))
    with pytest.raises(RunError, match=r"header names .*\[ijdsdi\].*, expected"):
        parse_wrdata(path, job.vectors, job.points)
    lines = path.read_text().replace("[ijdsdi]", "[ijdsti]", 1).splitlines()
    fields = lines[5].split()
    fields[3] = "1.2.3e-15"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError, match="line 6 is not numeric"):
        parse_wrdata(path, job.vectors, job.points)


def test_deck_sweeps_the_plan_grid(plan):
    job = leakage_fit.leakage_job(plan, PMOS, TT)
    axes = leakage_fit.leakage_grid(plan)
    assert job.points == 161 * 67 and list(axes.widths) == [0.42, 0.74, 1.12] and axes.length == 0.13
    assert "dc vg 1.6 -1.6 -0.02 vb -0.5 2.8 0.05" in job.deck
    assert job.deck.count("sg13_lv_pmos w=") == 3 and "set num_threads=1" in job.deck

    # The test plan's one cell width is placed once, on its coarse steps.
    small = plan_module.load(SMALL)
    job = leakage_fit.leakage_job(small, NMOS, TT)
    assert job.points == 33 * 34 and job.deck.count("sg13_lv_nmos w=0.74u l=0.13u ng=1") == 1
    assert "dc vg -1.6 1.6 0.1 vb 0.5 -2.8 -0.1" in job.deck


# Verilog-A against Python

PROBE = """`include "disciplines.vams"

module leakage_probe(d, g, b);
    inout d, g, b;
    electrical d, g, b;
    parameter real tfit = 25 from (-273.15:inf);
    (*type="instance"*) parameter real w = 1 from (0:inf);
    (*type="instance"*) parameter integer ng = 1 from [1:inf);
    (*type="instance"*) parameter real ad = 0 from [0:inf);
    (*type="instance"*) parameter real pd = 0 from [0:inf);

    `include "caswing_leakage.vams"

    real vt, width, area, perimeter;

    analog begin
        vt = 1.380649e-23 * (tfit + 273.15) / 1.602176634e-19;

        // One finger; without ad, the kit's drain of one finger
        width = w / ng;
        area = ad > 0 ? ad / ng : leakage_kit_area(w, ng);
        perimeter = ad > 0 ? pd / ng : leakage_kit_perimeter(w, ng);
        I(d, b) <+ ng * (`LEAKAGE_JUNCTION(V(d, b), vt, width, area, perimeter) + `LEAKAGE_GIDL(V(g, d), V(d, b), width));
        I(d, g) <+ ng * `LEAKAGE_OVERLAP(V(g, d), width);
    end
endmodule
"""

# Width (um), fingers, Vgd and Vdb (V): reverse and forward drain-bulk bias, forward beyond the exponential's
# limit, both signs of Vgd, and Vgd 0 V, where the overlap current is zero. Instances of two and three fingers
# take the kit's drain geometry; the others are given the kit's AD and PD.
POINTS = [
    (0.42, 1, -1.5, 2.7), (0.42, 1, -1.2, 1.5), (0.42, 1, -0.6, 0.3), (0.42, 1, -0.05, 0.05), (0.42, 1, 0.0, 1.2),
    (0.42, 1, 0.3, 0.6), (0.42, 1, 1.2, 0.02), (0.74, 1, -1.5, 1.0), (0.74, 1, -0.9, -0.1), (0.74, 1, 0.9, -0.3),
    (0.74, 1, 1.5, -0.5), (0.74, 1, -0.3, -0.01), (0.74, 1, 0.6, 0.0), (1.12, 1, -1.5, -1.6), (1.12, 1, -1.3, 2.0),
    (1.12, 1, -0.7, 0.9), (1.12, 1, 0.05, 0.2), (1.12, 1, 0.7, 2.7), (1.12, 1, 1.5, 1.5), (1.12, 1, -1.0, 0.0),
    (2.24, 2, -1.4, 2.4), (2.0, 3, 0.4, -0.2),
]


def test_verilog_a_forms_equal_the_python_forms(tmp_path):
    source = tmp_path / "leakage_probe.va"
    source.write_text(PROBE)
    osdi = tmp_path / "leakage_probe.osdi"
    done = subprocess.run([shutil.which("openvaf") or "openvaf", *veriloga.OPENVAF_OPTIONS, "-I", str(VAMS.parent),
                           str(source), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0 and osdi.is_file(), done.stderr + done.stdout

    card = " ".join(f"{name}={value!r}" for name, value in VALUES.items())
    lines = ["* leakage probe", f".model probe leakage_probe tfit={TEMP!r} {card}"]
    for k, (width, fingers, vgd, vdb) in enumerate(POINTS):
        area, perimeter = (float(value) for value in leakage.kit_drain_geometry(width))
        geometry = f" ad={area!r} pd={perimeter!r}" if fingers == 1 else ""
        lines += [f"vd{k} d{k} 0 0", f"vg{k} g{k} 0 {vgd!r}", f"vb{k} b{k} 0 {-vdb!r}",
                  f"n{k} d{k} g{k} b{k} probe w={width!r} ng={fingers}{geometry}"]
    prints = "".join(f"print i(vd{k}) i(vg{k}) i(vb{k})\n" for k in range(len(POINTS)))
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + f"\n.control\npre_osdi {osdi}\nset num_threads=1\nset numdgt=15\nop\n"
                    + prints + ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    currents = {name: float(value) for name, value in
                re.findall(r"^\s*(i\(v[dgb]\d+\)) = (\S+)", done.stdout, flags=re.M)}
    assert len(currents) == 3 * len(POINTS), done.stdout + done.stderr

    # Currents into the device are the negatives of the sources' currents. The drain current is held to the
    # sum of its parts' magnitudes, since the overlap current can cancel the others.
    for k, (width, fingers, vgd, vdb) in enumerate(POINTS):
        area, perimeter = leakage.kit_drain_geometry(width, fingers)
        found = leakage.parts(COEFFICIENTS, leakage.thermal_voltage(TEMP), vgd, vdb, width / fingers, area, perimeter)
        bulk = fingers * float(found.junction + found.gidl)
        overlap = fingers * float(found.overlap)
        assert -currents[f"i(vb{k})"] == pytest.approx(-bulk, rel=1e-3, abs=1e-30), (k, POINTS[k])
        assert -currents[f"i(vg{k})"] == pytest.approx(-overlap, rel=1e-3, abs=1e-30), (k, POINTS[k])
        drain = -currents[f"i(vd{k})"]
        assert abs(drain - fingers * float(found.total)) <= 1e-3 * (abs(bulk) + abs(overlap)), (k, POINTS[k])


# The stage

def test_stage_writes_a_record_a_corner(small_build):
    for corner, temp in (("tt", 25.0), ("ff", -40.0), ("ss", 125.0)):
        path = small_build / "leakage" / f"{corner}.json"
        data = leakage.read_record(path)
        assert (data["corner"], data["temp_c"], sorted(data["devices"])) == (corner, temp, [NMOS.name, PMOS.name])
        for device in (NMOS, PMOS):
            entry = data["devices"][device.name]
            assert entry["fit"]["widths"] == [0.74] and entry["fit"]["vgd"] == [-1.6, 1.6, 0.1]
            assert entry["errors"]["total"]["worst_dec"] < 0.02, (corner, device)
            assert leakage.read_leakage(path, device.name, corner, temp).edge_offset == pytest.approx(
                0.02 if device is NMOS else -0.03, abs=1e-3)


@pytest.fixture
def build(small_build, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(small_build, copy)
    return copy


def test_one_device_keeps_the_other_in_its_record(build):
    path = build / "leakage" / "tt.json"
    before = path.read_text()
    assert main(["leakage", "--plan", SMALL, "--build", str(build), "--corner", "tt", "--device", NMOS.name]) == 0
    assert path.read_text() == before

    # A record that no longer reads is made afresh with the selected device.
    path.write_text("{")
    assert main(["leakage", "--plan", SMALL, "--build", str(build), "--corner", "tt", "--device", NMOS.name]) == 0
    assert list(leakage.read_record(path)["devices"]) == [NMOS.name]


def test_garbled_run_output_stops_the_stage(build, capsys, monkeypatch):
    # The run of the NMOS deck at tt comes back with a value that is not a number.
    name = leakage_fit.output_vector(0, NMOS, "ijdsti")
    real = leakage_stage.run_jobs

    def garbled(jobs, **options):
        results = real(jobs, **options)
        results[jobs[0].name][name][3] = np.nan
        return results

    monkeypatch.setattr(leakage_stage, "run_jobs", garbled)
    before = (build / "leakage" / "tt.json").read_text()
    assert main(["leakage", "--plan", SMALL, "--build", str(build), "--corner", "tt", "--device", NMOS.name]) == 1
    job = leakage_fit.leakage_job(plan_module.load(SMALL), NMOS, TT)
    said = capsys.readouterr().err.splitlines()
    assert said[-1] == f"caswing: error: deck {job.name}: {name} holds a value that is not finite"
    assert (build / "leakage" / "tt.json").read_text() == before
