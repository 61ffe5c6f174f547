import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from caswing import fit, model, veriloga
from caswing import leakage as leakage_forms
from caswing.leakage import Leakage
from caswing.cli import main

CASES = Path(__file__).parent / "cases"

# A made-up fit record of corner tt at 60 C, with values near those of a fit; the PMOS Vth0 has a minimum at
# knot 6. It predates the charge form, whose terms record_data adds.
RECORD = CASES / "veriloga" / "record.json"
SMALL = str(CASES / "plan_small.toml")

# A made-up leakage record of the same corner and temperature, with values near those of the fit at ss
LEAKAGE = CASES / "veriloga" / "leakage.json"
VAMS = veriloga.SOURCE.parent / "caswing_leakage.vams"

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
SIGN = {NMOS: 1, PMOS: -1}


def card_values(text: str, name: str) -> dict:
    """The parameters of one .model card of a card file, from its text."""
    lines = text.splitlines()
    start = lines.index(f".model {name} caswing_mos")
    values = {}
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        for word in line[2:].split():
            key, value = word.split("=")
            values[key] = float(value)
    return values


# Terms of the charge form that the record lacks, near those of a fit. The swing terms are replaced too, since
# the charge form's n is about half the old form's.
CHARGE_TERMS = {
    NMOS: {"theta1body": 0.14, "coulomb": 1.5, "cbulk": 0.19, "dcharge": 0.08, "dwidth": -0.05, "v1body": -0.14,
           "n0": 1.16, "a1": 0.034, "ngate": 0.16},
    PMOS: {"theta1body": 0.1, "coulomb": 0.8, "cbulk": 0.25, "dcharge": 0.05, "dwidth": 0.02, "v1body": 0.1,
           "n0": 1.08, "a1": 0.02, "ngate": 0.2},
}

# Cells' length terms, every coefficient nonzero: a scale for each quantity times a weight for each basis. The
# weights of the width bases are small, since 1/W - 1 reaches 5.7 at the narrowest width.
CELL_SCALES = {"shift": 0.02, "swing": -0.05, "factor": 0.08, "coulomb": -0.3, "field": 0.2, "smoothing": 0.1}
CELL_WEIGHTS = {"1": 1.0, "w": 0.2, "s": -0.5, "d": 0.6, "ww": -0.03, "ss": 0.4, "dd": -0.5, "ws": 0.1, "wd": -0.15,
                "sd": 0.3}
CELLS = {device: {name: sign * CELL_SCALES[name.split("_")[1]] * CELL_WEIGHTS[name.split("_")[2]]
                  for name in model.SURFACES}
         for device, sign in ((NMOS, 1.0), (PMOS, -0.5))}

# Each cells' length value a tenth above its scalar, or 0.01 where the scalar is zero
TWIN_SCALE = 1.1
TWIN_OFFSET = 0.01


def record_data() -> dict:
    """The made-up fit record with the charge form's terms and the cells' length terms, and without the
    parameters that the model no longer has."""
    data = json.loads(RECORD.read_text())
    for device, entry in data["devices"].items():
        parameters = {name: value for name, value in entry["parameters"].items() if name in model.SCALARS}
        for name, value in (CHARGE_TERMS[device] | CELLS[device]).items():
            source, about = model.describe(name)
            parameters[name] = {"value": value, "stderr": None, "source": source, "about": about}
        for name in model.TWINNED:
            value = parameters[name]["value"]
            source, about = model.describe(f"{name}_cells")
            parameters[f"{name}_cells"] = {"value": value * TWIN_SCALE if value else TWIN_OFFSET, "stderr": None,
                                           "source": source, "about": about}
        entry["parameters"] = parameters
    return data


def edited_record(tmp_path, edit, source: Path = RECORD) -> Path:
    data = record_data() if source == RECORD else json.loads(source.read_text())
    edit(data)
    path = tmp_path / source.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def unchanged(data):
    pass


def at_ss(data):
    # The made-up records as if of corner ss at 125 C
    data["corner"], data["temp_c"] = "ss", 125.0
    for entry in data["devices"].values():
        entry["temp_c"] = 125.0


@pytest.fixture(scope="session")
def compiled(tmp_path_factory):
    """The module compiled once for the whole test run, beside the cards of the made-up records at tt and ss."""
    folder = tmp_path_factory.mktemp("va")
    veriloga.compile_module(veriloga.SOURCE, folder)
    veriloga.write_cards(edited_record(tmp_path_factory.mktemp("tt"), unchanged), LEAKAGE, folder)
    ss_records = tmp_path_factory.mktemp("ss")
    veriloga.write_cards(edited_record(ss_records, at_ss), edited_record(ss_records, at_ss, LEAKAGE), folder)
    return folder


def records(corner: str = "tt") -> tuple[dict, dict]:
    """The fit and leakage records of the compiled cards, as data."""
    data = [record_data(), json.loads(LEAKAGE.read_text())]
    if corner == "ss":
        for one in data:
            at_ss(one)
    return data[0], data[1]


def coefficients(device: str, corner: str = "tt"):
    fit_data, leakage_data = records(corner)
    return fit.card_of(RECORD, fit_data, device), Leakage.from_mapping(
        leakage_data["devices"][device]["coefficients"])


def simulate(folder: Path, name: str, body: str, corner: str = "tt", terminal: str = "d") -> tuple[dict, str]:
    """Currents into one terminal (the drains by default), by label, of one ngspice operating point on the
    compiled module and the cards."""
    (folder / name).mkdir()
    deck = folder / name / "deck.sp"
    labels = re.findall(rf"^v{terminal}(\w+) ", body, flags=re.M)
    deck.write_text(f"* {name}\n.include {veriloga.card_path(folder, corner)}\n{body}\n.control\n"
                    f"pre_osdi {veriloga.osdi_path(folder)}\nset num_threads=1\nset numdgt=15\nop\n"
                    + "".join(f"print i(v{terminal}{label})\n" for label in labels) + ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(rf"i\(v{terminal}(\w+)\) = (\S+)", line.strip())
        if found:
            values[found.group(1)] = -float(found.group(2))
    return values, done.stdout + done.stderr


def instance(label: str, device: str, length: float, width: float, vd, vg, vs, vb, extra: str = "",
             corner: str = "tt") -> str:
    """Four sources and one instance; the drain current is read from the drain source."""
    return (f"vd{label} d{label} 0 {vd!r}\nvg{label} g{label} 0 {vg!r}\nvs{label} s{label} 0 {vs!r}\n"
            f"vb{label} b{label} 0 {vb!r}\n"
            f"n{label} d{label} g{label} s{label} b{label} {veriloga.model_name(device, corner)} "
            f"w={width!r}u l={length!r}u{extra}\n")


def expected(card: model.Card, leakage, device: str, length, width, vd, vg, vs, vb, fingers: int = 1, area=None,
             perimeter=None) -> float:
    """model.py's current into the drain terminal, channel and leakage, for an instance of total width WIDTH."""
    sign = SIGN[device]
    return sign * float(model.terminal_current(card, leakage, sign * (vg - vs), sign * (vd - vs), sign * (vs - vb),
                                               length, width / fingers, fingers, area, perimeter))


# Device, length (um), width (um) and the terminal voltages d, g, s, b: both types, both signs of Vds, below
# and above threshold, with source-bulk bias, at knot lengths (0.13, 0.5, 1, 10) and between them. The cells'
# length terms are full at the first knot, 0.13 um, tapered between it and the second, 0.18 um, and gone beyond.
POINTS = [
    (NMOS, 0.13, 1.0, 1.2, 1.2, 0.0, 0.0),
    (NMOS, 0.13, 0.42, 0.05, 0.9, 0.0, 0.0),
    (NMOS, 0.13, 0.42, 0.6, 0.15, 0.0, -0.6),
    (NMOS, 0.15, 2.0, 1.0, 0.8, 0.3, 0.0),
    (NMOS, 0.16, 1.0, 0.0, 1.0, 0.7, 0.0),
    (NMOS, 0.5, 0.5, 0.3, 0.2, 0.9, -0.4),
    (NMOS, 1.0, 1.0, 0.8, 0.25, 0.1, -0.5),
    (NMOS, 3.0, 5.0, 1.2, 0.6, 0.0, -0.9),
    (NMOS, 10.0, 1.0, -0.4, 0.1, 0.0, -0.2),
    (NMOS, 0.2, 0.15, 0.4, 1.3, 0.45, 0.0),
    (PMOS, 0.13, 1.0, -1.2, -1.2, 0.0, 0.0),
    (PMOS, 0.13, 0.42, -0.05, -0.9, 0.0, 0.0),
    (PMOS, 0.13, 0.42, -0.6, -0.15, 0.0, 0.6),
    (PMOS, 0.15, 2.0, 0.2, 0.5, 1.2, 1.2),
    (PMOS, 0.17, 1.0, 1.2, 0.1, 0.4, 1.2),
    (PMOS, 0.5, 0.5, -0.3, -0.2, -0.9, 0.4),
    (PMOS, 1.0, 1.0, -0.8, -0.2, -0.1, 0.5),
    (PMOS, 3.0, 5.0, -1.2, -0.7, 0.0, 0.9),
    (PMOS, 10.0, 1.0, 0.3, -0.1, 0.0, 0.2),
    (PMOS, 0.2, 0.15, -0.4, -1.3, -0.45, 0.0),
]

# Points at ss (125 C) far below threshold, where the drain leakage carries more than 90% of the current. One
# instance gives AD and PD (in um^2 and um) and one has two fingers; the others take the kit's drain of one
# finger.
LEAKAGE_POINTS = [
    (NMOS, 10.0, 1.0, 1.2, -0.3, 0.0, -0.9, {}),
    (NMOS, 10.0, 0.42, 1.2, -0.3, 0.0, -0.9, {}),
    (NMOS, 10.0, 1.0, 0.6, -0.3, 0.0, -0.9, {"area": 0.5, "perimeter": 3.0}),
    (PMOS, 0.13, 1.0, 1.15, 1.5, 1.2, 2.1, {}),
    (PMOS, 1.0, 0.42, -1.2, 0.0, 0.0, 0.9, {}),
    (PMOS, 10.0, 1.0, -0.6, 0.1, 0.0, 0.0, {}),
    (PMOS, 10.0, 1.0, -1.2, 0.3, 0.0, 0.9, {"area": 0.5, "perimeter": 3.0}),
    (PMOS, 1.0, 2.0, -0.6, 0.3, 0.0, 0.9, {"fingers": 2}),
]


def geometry(given: dict) -> str:
    """The instance parameters of a point's geometry, AD in square metres and PD in metres."""
    words = {"fingers": "ng={}", "area": "ad={}p", "perimeter": "pd={}u"}
    return "".join(f" {words[name].format(value)}" for name, value in given.items())


# Cards

def test_card_by_hand(tmp_path):
    path = veriloga.write_cards(edited_record(tmp_path, unchanged), LEAKAGE, tmp_path)
    assert path == tmp_path / "tt.mod"
    text = path.read_text()
    nmos = card_values(text, "caswing_sg13_lv_nmos_tt")
    pmos = card_values(text, "caswing_sg13_lv_pmos_tt")

    # Type, temperature and knot count
    assert (nmos["type"], pmos["type"]) == (1, -1)
    assert nmos["tfit"] == pmos["tfit"] == 60
    assert nmos["knots"] == 8

    # A knot, scalars of the paper, the charge form and the cells' length terms, and the length exponent m under
    # its card name. Every scalar of the model is on the card, and none that it no longer has.
    assert (nmos["length3"], nmos["vth0_3"], nmos["kp3"]) == (0.5, 0.26, 2.6e-4)
    assert nmos["theta1"] == -0.58 and pmos["rds"] == 805
    assert nmos["dcharge"] == 0.08 and pmos["cells_field_ws"] == -0.5 * 0.2 * 0.1
    assert pmos["lexp"] == 2.65 and "m" not in pmos
    assert {veriloga.card_name(name) for name in model.SCALARS} <= set(nmos)
    assert not {"a", "knee"} & set(nmos)

    # Leakage coefficients under their own names
    assert nmos["gidl_field"] == 24.8 and pmos["gate_edge_generation"] == 1.06e-10
    assert pmos["edge_offset"] == -0.03

    # Knot slopes: zero at the PMOS minimum of Vth0, and the secant slope in ln L at both ends of two knots.
    # The taper's first slope is the three-point end slope of Fritsch and Carlson, and its second zero.
    assert pmos["vth0_slope6"] == 0
    first, second = math.log(0.18 / 0.13), math.log(0.28 / 0.18)
    assert nmos["taper_slope0"] == pytest.approx(-(2 * first + second) / (first + second) / first, rel=1e-12)
    assert nmos["taper_slope1"] == 0
    two = card_values(veriloga.write_cards(edited_record(tmp_path, two_knots), LEAKAGE, tmp_path / "two").read_text(),
                      "caswing_sg13_lv_nmos_tt")
    secant = (0.37 - 0.43) / math.log(0.18 / 0.13)
    assert two["knots"] == 2
    assert two["vth0_slope0"] == pytest.approx(secant, rel=1e-12)
    assert two["vth0_slope1"] == pytest.approx(secant, rel=1e-12)
    assert two["taper_slope0"] == two["taper_slope1"] == pytest.approx(-1 / first, rel=1e-12)


def two_knots(data):
    for entry in data["devices"].values():
        entry["lengths"] = entry["lengths"][:2]
        entry["knots"] = {name: values[:2] for name, values in entry["knots"].items()}


def knots(count: int):
    def edit(data):
        for entry in data["devices"].values():
            entry["lengths"] = [round(0.13 * 1.6 ** k, 6) for k in range(count)]
            entry["knots"] = {"vth0": [{"value": 0.45 - 0.02 * k, "stderr": None} for k in range(count)],
                              "kp": [{"value": 1e-4 * (1 + 0.1 * k), "stderr": None} for k in range(count)],
                              "ndrain": [{"value": -0.01 * k, "stderr": None} for k in range(count)],
                              "dibl": [{"value": 0.01 * (-1) ** k, "stderr": None} for k in range(count)]}
    return edit


def test_more_knots_than_the_module_holds_fail(tmp_path):
    record = edited_record(tmp_path, knots(13))
    with pytest.raises(veriloga.VerilogAError, match=re.escape(f"{record}: 13 knot lengths; the module holds at "
                                                               "most 12")):
        veriloga.write_cards(record, LEAKAGE, tmp_path / "va")


def test_model_name_and_paths():
    assert veriloga.model_name("sg13_lv_nmos", "ff") == "caswing_sg13_lv_nmos_ff"
    assert veriloga.card_path(Path("va"), "ss") == Path("va/ss.mod")
    assert veriloga.osdi_path(Path("va")) == Path("va/caswing_mos.osdi")


@pytest.mark.parametrize("edit, key", [
    (lambda data: data["devices"][NMOS]["parameters"].pop("gamma"), "devices.sg13_lv_nmos.parameters.gamma.value"),
    (lambda data: data["devices"][PMOS]["parameters"]["a1"].update(value=float("nan")),
     "devices.sg13_lv_pmos.parameters.a1.value"),
    (lambda data: data["devices"][NMOS]["parameters"].pop("dcharge"),
     "devices.sg13_lv_nmos.parameters.dcharge.value"),
    (lambda data: data["devices"][PMOS]["parameters"]["cells_swing_wd"].update(value=float("nan")),
     "devices.sg13_lv_pmos.parameters.cells_swing_wd.value"),
    (lambda data: data["devices"][NMOS]["knots"]["vth0"][2].update(value=float("nan")),
     "devices.sg13_lv_nmos.knots.vth0[2].value"),
    (lambda data: data["devices"][PMOS].pop("temp_c"), "devices.sg13_lv_pmos.temp_c"),
    (lambda data: data["devices"][NMOS].update(polarity="x"), "devices.sg13_lv_nmos.polarity"),
    (lambda data: data.update(corner=None), "corner"),
])
def test_missing_or_garbled_parameter_fails(tmp_path, edit, key):
    record = edited_record(tmp_path, edit)
    with pytest.raises(veriloga.VerilogAError, match=re.escape(f"{record}: key {key}:")):
        veriloga.write_cards(record, LEAKAGE, tmp_path / "va")
    assert not (tmp_path / "va").exists()


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["devices"][PMOS]["coefficients"].pop("gidl_onset"),
     f"{PMOS}: leakage coefficients lack gidl_onset"),
    (lambda data: data["devices"][NMOS]["coefficients"].update(overlap_linear=float("nan")),
     f"{NMOS}: leakage coefficient overlap_linear is nan"),
    (lambda data: data["devices"][NMOS]["coefficients"].update(overlap_rounding=-0.1),
     f"{NMOS}: leakage coefficient overlap_rounding is -0.1, not positive"),
    (lambda data: data["devices"].pop(PMOS), f"no leakage coefficients of {PMOS}"),
    (lambda data: data.update(corner="ss"), "key corner: 'ss' is not tt"),
    (lambda data: data.update(temp_c=25.0), "key temp_c: 25.0 is not the corner's 60 C"),
])
def test_missing_or_garbled_leakage_fails(tmp_path, edit, message):
    leakage = edited_record(tmp_path, edit, LEAKAGE)
    with pytest.raises(veriloga.VerilogAError, match=re.escape(f"{leakage}: {message}")):
        veriloga.write_cards(edited_record(tmp_path, unchanged), leakage, tmp_path / "va")
    assert not (tmp_path / "va").exists()


def test_record_of_another_corner_or_without_a_device_fails(tmp_path):
    record = edited_record(tmp_path, unchanged)
    with pytest.raises(veriloga.VerilogAError, match="a fit of tt, not of ss"):
        veriloga.write_cards(record, LEAKAGE, tmp_path, corner="ss")
    with pytest.raises(veriloga.VerilogAError, match="no fit of sg13_lv_hv_nmos"):
        veriloga.write_cards(record, LEAKAGE, tmp_path, devices=[NMOS, "sg13_lv_hv_nmos"])
    with pytest.raises(veriloga.VerilogAError, match="cannot read"):
        veriloga.write_cards(tmp_path / "absent.json", LEAKAGE, tmp_path)
    with pytest.raises(veriloga.VerilogAError, match=re.escape(f"{tmp_path / 'absent.json'}: cannot read")):
        veriloga.write_cards(record, tmp_path / "absent.json", tmp_path)
    assert not (tmp_path / "tt.mod").exists()


def test_card_and_module_parameters_agree():
    card, leakage = coefficients(NMOS)
    parameters = veriloga.card_parameters(card, "n") | veriloga.leakage_parameters(leakage)
    veriloga.check_card(veriloga.SOURCE, parameters)

    # A new term on the card that the module lacks, and a module parameter missing from the card
    with pytest.raises(veriloga.VerilogAError, match="declares no parameter vth_new of the card"):
        veriloga.check_card(veriloga.SOURCE, parameters | {"vth_new": 0.1})
    for name in ("gamma", "gidl_field"):
        with pytest.raises(veriloga.VerilogAError, match=f"parameter {name} is not on the card"):
            veriloga.check_card(veriloga.SOURCE, {key: value for key, value in parameters.items() if key != name})

    # The leakage coefficients are declared in the included file, and the channel's and leakage's names differ.
    model_parameters, instance = veriloga.declared(veriloga.module_text(veriloga.SOURCE))
    assert instance == set(veriloga.INSTANCE) and "m" not in model_parameters | instance
    assert {f"vth0_slope{k}" for k in range(veriloga.KNOTS_MAX)} <= model_parameters
    leakage_names = set(veriloga.leakage_parameters(leakage))
    assert leakage_names <= model_parameters and not leakage_names & set(veriloga.card_parameters(card, "n"))
    assert not leakage_names & veriloga.declared(veriloga.SOURCE.read_text())[0]


# Compilation

def test_compile_is_kept_for_the_same_text(compiled):
    before = veriloga.osdi_path(compiled).read_bytes()
    osdi, seconds = veriloga.compile_module(veriloga.SOURCE, compiled)
    assert seconds is None and osdi.read_bytes() == before


@pytest.mark.parametrize("change", ["module text", "included file", "compiled file"])
def test_compile_again_for_other_text_or_a_damaged_file(tmp_path, compiled, change):
    osdi = shutil.copy(veriloga.osdi_path(compiled), tmp_path)
    shutil.copy(veriloga.osdi_path(compiled).with_suffix(".osdi.json"), tmp_path)
    source = tmp_path / "caswing_mos.va"
    source.write_text(veriloga.SOURCE.read_text() + ("// one more line\n" if change == "module text" else ""))
    (tmp_path / VAMS.name).write_text(VAMS.read_text() + ("// one more line\n" if change == "included file" else ""))
    if change == "compiled file":
        Path(osdi).write_bytes(Path(osdi).read_bytes()[:1000])
    _, seconds = veriloga.compile_module(source, tmp_path)
    assert seconds is not None


def test_compile_is_kept_for_a_copy_of_the_same_texts(tmp_path, compiled):
    for path in (veriloga.osdi_path(compiled), veriloga.osdi_path(compiled).with_suffix(".osdi.json"),
                 veriloga.SOURCE, VAMS):
        shutil.copy(path, tmp_path)
    _, seconds = veriloga.compile_module(tmp_path / veriloga.SOURCE.name, tmp_path)
    assert seconds is None


def test_compile_error_names_the_file(tmp_path):
    source = tmp_path / "caswing_mos.va"
    source.write_text(veriloga.SOURCE.read_text().replace("vt = `BOLTZMANN", "vt = undeclared_name * `BOLTZMANN"))
    shutil.copy(VAMS, tmp_path)
    with pytest.raises(veriloga.VerilogAError, match=re.escape(f"{source}: openvaf failed") + ".*undeclared_name"):
        veriloga.compile_module(source, tmp_path / "va")
    assert not veriloga.osdi_path(tmp_path / "va").exists()


def test_missing_included_file_fails_naming_it(tmp_path):
    source = tmp_path / "caswing_mos.va"
    shutil.copy(veriloga.SOURCE, source)
    message = re.escape(f"{source}: cannot read the included file {tmp_path / VAMS.name}")
    with pytest.raises(veriloga.VerilogAError, match=message):
        veriloga.compile_module(source, tmp_path / "va")
    card, leakage = coefficients(NMOS)
    with pytest.raises(veriloga.VerilogAError, match=message):
        veriloga.check_card(source, veriloga.card_parameters(card, "n") | veriloga.leakage_parameters(leakage))
    assert not veriloga.osdi_path(tmp_path / "va").exists()


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(veriloga.VerilogAError, match=re.escape(f"{veriloga.SOURCE}: openvaf not found")):
        veriloga.compile_module(veriloga.SOURCE, tmp_path / "va")


# Python against the compiled module

def test_model_against_compiled_module(compiled):
    cards = {device: coefficients(device) for device in (NMOS, PMOS)}

    # The card's temperature is 60 C and ngspice runs at its own 27 C, which the module must not take.
    body = "".join(instance(str(k), *point) for k, point in enumerate(POINTS))
    currents, said = simulate(compiled, "points", body)
    assert len(currents) == len(POINTS), said

    errors = []
    for k, point in enumerate(POINTS):
        want = expected(*cards[point[0]], *point)
        assert math.copysign(1, currents[str(k)]) == math.copysign(1, want), (point, currents[str(k)], want)
        errors.append(abs(currents[str(k)] / want - 1))
    assert max(errors) < 1e-3, dict(zip(range(len(POINTS)), errors))

    # Below and above threshold at both signs of Vds, for both types
    magnitudes = [abs(currents[str(k)]) for k in range(len(POINTS))]
    for device in (NMOS, PMOS):
        for forward in (True, False):
            chosen = [magnitude for point, magnitude in zip(POINTS, magnitudes)
                      if point[0] == device and (SIGN[device] * (point[3] - point[5]) > 0) == forward]
            assert min(chosen) < 1e-8 < 1e-5 < max(chosen), (device, forward, chosen)


def only_factor_term(value: float, count: int):
    """A record edit that leaves the current factor's width term alone of the cells' length terms, at VALUE, keeps
    the first COUNT knots, and sets Rds to zero."""
    def edit(data):
        if count == 2:
            two_knots(data)
        for entry in data["devices"].values():
            parameters = entry["parameters"]
            for name in model.SURFACES:
                parameters[name]["value"] = 0.0
            for name in model.TWINNED:
                parameters[f"{name}_cells"]["value"] = parameters[name]["value"]
            parameters["cells_factor_w"]["value"] = value
            parameters["rds"]["value"] = 0.0
            parameters["rds_cells"]["value"] = 0.0
    return edit


@pytest.mark.parametrize("count", [8, 2])
def test_taper_of_the_module_is_the_models(tmp_path, compiled, count):
    # Without Rds the channel current is in proportion to the current factor, so at W 0.5 um, where the width
    # basis is 1, the logarithm of the currents' ratio with the factor's width term at 1 and at 0 is the taper.
    # Two knots give the taper nonzero slopes at both ends.
    lengths = (0.13, 0.14, 0.15, 0.16, 0.17, 0.18) + ((0.2, 1.0) if count == 8 else ())
    points = [(device, length, 0.5, SIGN[device] * 0.6, SIGN[device] * 0.9, 0.0, 0.0)
              for device in (NMOS, PMOS) for length in lengths]
    currents = []
    for value in (0.0, 1.0):
        folder = tmp_path / f"factor{value:g}"
        veriloga.write_cards(edited_record(folder, only_factor_term(value, count)), LEAKAGE, folder)
        shutil.copy(veriloga.osdi_path(compiled), folder)
        found, said = simulate(folder, "taper", "".join(instance(str(k), *point) for k, point in enumerate(points)))
        assert len(found) == len(points), said
        currents.append(found)

    card_lengths = (0.13, 0.18, 0.28, 0.5, 1.0, 2.0, 5.0, 10.0)[:count]
    tapers = []
    for k, (device, length, width, vd, vg, vs, vb) in enumerate(points):
        leakage = drain_leakage(device, width, vd, vg, vs, vb)
        tapers.append(math.log((currents[1][str(k)] - leakage) / (currents[0][str(k)] - leakage)))
        assert tapers[-1] == pytest.approx(float(model.cell_taper(card_lengths, length)), abs=1e-9), points[k]
    assert tapers[0] == pytest.approx(1, abs=1e-9) and tapers[5] == pytest.approx(0, abs=1e-9)
    assert all(0.01 < taper < 0.99 for taper in tapers[1:5])


def test_leakage_far_below_threshold_against_compiled_module(compiled):
    cards = {device: coefficients(device, "ss") for device in (NMOS, PMOS)}
    body = "".join(instance(str(k), *point[:7], geometry(point[7]), "ss") for k, point in enumerate(LEAKAGE_POINTS))
    currents, said = simulate(compiled, "leakage", body, "ss")
    assert len(currents) == len(LEAKAGE_POINTS), said

    for k, (device, length, width, vd, vg, vs, vb, given) in enumerate(LEAKAGE_POINTS):
        card, leakage = cards[device]
        want = expected(card, leakage, device, length, width, vd, vg, vs, vb, **given)
        assert currents[str(k)] == pytest.approx(want, rel=1e-3), (LEAKAGE_POINTS[k], currents[str(k)], want)

        # The point tests the leakage, which carries more than 90% of the current there.
        sign = SIGN[device]
        fingers = given.get("fingers", 1)
        drain = sign * float(model.leakage_current(leakage, card.temp_c, sign * (vg - vs), sign * (vd - vs),
                                                   sign * (vs - vb), width / fingers, **given))
        assert drain / want > 0.9, LEAKAGE_POINTS[k]


# Points at ss with drain and source at one voltage, so that the channel carries nothing and the source
# terminal takes its own leakage alone: reverse and forward source-bulk bias, both signs of Vgs, an instance
# with AS and PS, and two fingers, whose kit source differs from the drain.
SOURCE_POINTS = [
    (NMOS, 0.13, 1.0, 0.9, 0.0, 0.9, 0.0, {}),
    (NMOS, 0.13, 0.42, 1.2, -0.3, 1.2, 0.0, {}),
    (NMOS, 0.13, 1.0, 0.0, 0.3, 0.0, 0.2, {}),
    (PMOS, 0.13, 1.0, 0.0, 1.2, 0.0, 0.9, {}),
    (PMOS, 0.13, 1.0, 0.0, 1.0, 0.0, 1.2, {"area": 0.5, "perimeter": 3.0}),
    (PMOS, 0.13, 2.0, 0.0, 0.0, 0.0, 1.08, {"fingers": 2}),
]


def test_source_leakage_against_compiled_module(compiled):
    cards = {device: coefficients(device, "ss") for device in (NMOS, PMOS)}
    body = "".join(instance(str(k), *point[:7], source_geometry(point[7]), "ss")
                   for k, point in enumerate(SOURCE_POINTS))
    currents, said = simulate(compiled, "source", body, "ss", terminal="s")
    assert len(currents) == len(SOURCE_POINTS), said

    for k, (device, length, width, vd, vg, vs, vb, given) in enumerate(SOURCE_POINTS):
        card, leakage = cards[device]
        sign = SIGN[device]
        fingers = given.get("fingers", 1)
        want = sign * float(model.source_leakage_current(leakage, card.temp_c, sign * (vg - vs), sign * (vs - vb),
                                                         width / fingers, **given))
        assert want != 0
        assert currents[str(k)] == pytest.approx(want, rel=1e-3), (SOURCE_POINTS[k], currents[str(k)], want)


def source_geometry(given: dict) -> str:
    """The instance parameters of a point's source geometry, AS in square metres and PS in metres."""
    words = {"fingers": "ng={}", "area": "as={}p", "perimeter": "ps={}u"}
    return "".join(f" {words[name].format(value)}" for name, value in given.items())


def test_kit_source_of_even_fingers_takes_both_ends():
    # Two fingers of 1 um: AS = 1 (2 * 0.34) and PS = 2 (2 * 1 + 2 * 0.34), each over two fingers
    area, perimeter = leakage_forms.kit_source_geometry(2.0, 2)
    assert area == pytest.approx(0.34)
    assert perimeter == pytest.approx(2.68)
    assert leakage_forms.kit_source_geometry(3.0, 3) == leakage_forms.kit_drain_geometry(3.0, 3)


def test_last_knots_of_the_module(tmp_path, compiled):
    # Twelve knots, the most that the module holds, up to 0.13 um * 1.6^11 = 22.9 um
    record = edited_record(tmp_path, knots(12))
    veriloga.write_cards(record, LEAKAGE, tmp_path)
    shutil.copy(veriloga.osdi_path(compiled), tmp_path)
    card = fit.card_of(record, json.loads(record.read_text()), NMOS)
    leakage = coefficients(NMOS)[1]
    points = [(NMOS, length, 1.0, 0.6, 0.9, 0.0, 0.0) for length in (card.lengths[9], 11.0, 15.0, card.lengths[11])]
    currents, said = simulate(tmp_path, "knots", "".join(instance(str(k), *point) for k, point in enumerate(points)))
    for k, point in enumerate(points):
        assert currents[str(k)] == pytest.approx(expected(card, leakage, *point), rel=1e-9), said


def test_fingers_share_the_width_and_the_multiplier_holds(compiled):
    # Each of ng fingers has the width w / ng and its share of the kit's drain, here AD 0.19 um^2 and PD 1.38 um,
    # and ngspice's m multiplies the instance, as the module declares no m of its own.
    body = (instance("one", NMOS, 0.13, 1.0, 0.6, 0.9, 0.0, 0.0, " ad=0.19p pd=1.38u")
            + instance("fingers", NMOS, 0.13, 2.0, 0.6, 0.9, 0.0, 0.0, " ng=2")
            + instance("multiplied", NMOS, 0.13, 1.0, 0.6, 0.9, 0.0, 0.0, " ad=0.19p pd=1.38u m=3"))
    currents, said = simulate(compiled, "fingers", body)
    assert currents["fingers"] == pytest.approx(2 * currents["one"], rel=1e-12), said
    assert currents["multiplied"] == pytest.approx(3 * currents["one"], rel=1e-12), said


def test_length_outside_the_knots_stops_ngspice(compiled):
    _, said = simulate(compiled, "outside", instance("short", NMOS, 0.12, 1.0, 0.6, 0.9, 0.0, 0.0))
    assert "length 0.12 um is below the shortest fitted length 0.13 um" in said


# Symmetry

SYMMETRY = [
    (NMOS, 0.13, 1.0, 0.9, 1.1, 0.2, 0.0),
    (NMOS, 0.5, 0.42, 0.6, 0.3, 0.1, -0.3),
    (PMOS, 0.13, 1.0, 0.3, 0.1, 1.0, 1.2),
    (PMOS, 1.0, 0.42, 0.5, 0.4, 0.6, 1.0),
]


def drain_leakage(device: str, width: float, vd, vg, vs, vb) -> float:
    """model.py's drain leakage at the drain terminal, which stays with the drain when the channel reverses."""
    card, leakage = coefficients(device)
    sign = SIGN[device]
    return sign * float(model.leakage_current(leakage, card.temp_c, sign * (vg - vs), sign * (vd - vs),
                                              sign * (vs - vb), width))


def test_exchanged_drain_and_source_give_the_opposite_current(compiled):
    body = ""
    for k, (device, length, width, vd, vg, vs, vb) in enumerate(SYMMETRY):
        body += instance(f"{k}a", device, length, width, vd, vg, vs, vb)
        body += instance(f"{k}b", device, length, width, vs, vg, vd, vb)
    currents, said = simulate(compiled, "exchange", body)

    # The channel current reverses, and each drain keeps its own leakage.
    for k, (device, length, width, vd, vg, vs, vb) in enumerate(SYMMETRY):
        forward = currents[f"{k}a"] - drain_leakage(device, width, vd, vg, vs, vb)
        reverse = currents[f"{k}b"] - drain_leakage(device, width, vs, vg, vd, vb)
        assert abs(forward) > 1e-12, said
        assert reverse == pytest.approx(-forward, rel=1e-12)


def test_drain_conductance_is_continuous_at_zero(compiled):
    # Difference quotients just either side of Vds = 0. Their curvature makes them differ by about 3e-6 of the
    # conductance above threshold and 3e-5 below at this step, and a jump in the derivative would not shrink.
    step = 1e-6
    body = ""
    for k, (device, length, width, _, vg, vs, vb) in enumerate(SYMMETRY):
        for side, offset in (("below", -step), ("at", 0.0), ("above", step)):
            body += instance(f"{k}{side}", device, length, width, vs + offset, vg, vs, vb)
    currents, said = simulate(compiled, "conductance", body)
    for k, (device, length, width, _, vg, vs, vb) in enumerate(SYMMETRY):
        # At Vds = 0 the channel carries nothing and the drain current is its leakage alone.
        assert currents[f"{k}at"] == pytest.approx(drain_leakage(device, width, vs, vg, vs, vb), rel=1e-9), said
        below = (currents[f"{k}at"] - currents[f"{k}below"]) / step
        above = (currents[f"{k}above"] - currents[f"{k}at"]) / step
        assert below > 0 and above == pytest.approx(below, rel=1e-3), (SYMMETRY[k], below, above)


# The stage

def test_emit_writes_cards_and_keeps_the_compiled_module(tmp_path, capsys, error_line):
    build = tmp_path / "build"
    for folder, record in (("fit", edited_record(tmp_path, unchanged)), ("leakage", LEAKAGE)):
        (build / folder).mkdir(parents=True)
        shutil.copy(record, build / folder / "tt.json")
    assert main(["emit", "--plan", SMALL, "--build", str(build), "--corner", "tt"]) == 0
    said = capsys.readouterr().out
    assert re.fullmatch(re.escape(f"emit: 2 cards at each of tt in {build / 'va'}, caswing_mos.osdi compiled by "
                                  "OpenVAF in ") + r"\d+\.\d s\n", said), said
    assert "caswing_sg13_lv_pmos_tt" in (build / "va" / "tt.mod").read_text()

    # A changed fit record runs the stage again, on the kept module.
    record = record_data()
    record["devices"][NMOS]["parameters"]["gamma"]["value"] = 0.25
    (build / "fit" / "tt.json").write_text(json.dumps(record))
    assert main(["emit", "--plan", SMALL, "--build", str(build), "--corner", "tt"]) == 0
    assert capsys.readouterr().out.endswith("caswing_mos.osdi kept, same module text and OpenVAF\n")
    assert card_values((build / "va" / "tt.mod").read_text(), "caswing_sg13_lv_nmos_tt")["gamma"] == 0.25

    # A corner without a fit or leakage record stops the stage with the record's name.
    assert main(["emit", "--plan", SMALL, "--build", str(build), "--corner", "ff"]) == 1
    assert error_line().startswith(f"{build / 'fit' / 'ff.json'}: cannot read")
    (build / "leakage" / "tt.json").unlink()
    assert main(["emit", "--plan", SMALL, "--build", str(build), "--corner", "tt"]) == 1
    assert error_line() == (f"{build / 'leakage' / 'tt.json'}: cannot read (No such file or directory); run "
                            "`caswing leakage` first")
