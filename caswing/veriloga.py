import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path
from typing import Sequence

import numpy as np

from caswing import files, fit, model
from caswing.leakage import Leakage, LeakageError, read_leakage

MODULE = "caswing_mos"
SOURCE = Path(__file__).resolve().parent.parent / "veriloga" / f"{MODULE}.va"

# The module holds this many knots in length; a card gives how many it uses.
KNOTS_MAX = 12

# Card names of the model's scalars where model.py's own name cannot be used. ngspice takes a module parameter
# named m as its instance multiplier, so the length exponent m of Eq. (9) goes by another name.
RENAMED = {"m": "lexp"}

# Parameters that each instance gives, not the card.
INSTANCE = ("w", "l", "ng", "as", "ad", "ps", "pd")

TYPES = {"n": 1, "p": -1}

# OpenVAF tunes for the compiling machine's processor unless told otherwise.
OPENVAF_OPTIONS = ("--target_cpu", "generic")

# Files that OpenVAF itself provides. Every other included file lies beside the module.
STANDARD_INCLUDES = ("disciplines.vams", "constants.vams")

PARAMETER = re.compile(r"\bparameter\s+(?:real|integer)\s+(\w+)")
INCLUDE = re.compile(r'^[ \t]*`include\s+"([^"]+)"[^\n]*$', re.M)
KNOT_MACRO = re.compile(r"`KNOT_PARAMETERS\(([^)]*)\)")
COLOUR = re.compile(r"\x1b\[[0-9;]*m")


class VerilogAError(Exception):
    pass


def _name(item) -> str:
    return item if isinstance(item, str) else item.name


def model_name(device, corner) -> str:
    """The card's model name of a device (name or plan device) at a corner (name or plan corner)."""
    return f"caswing_{_name(device)}_{_name(corner)}"


def card_path(folder, corner) -> Path:
    return Path(folder) / f"{_name(corner)}.mod"


def osdi_path(folder) -> Path:
    return Path(folder) / f"{MODULE}.osdi"


def card_name(name: str) -> str:
    return RENAMED.get(name, name)


# Cards

def card_parameters(card: model.Card, polarity: str) -> dict:
    """The card's parameters of one device, in the module's names and the model's units (um, V, A, ohm)."""
    count = len(card.lengths)
    if count > KNOTS_MAX:
        raise VerilogAError(f"{count} knot lengths; the module holds at most {KNOTS_MAX}")
    parameters = {"type": TYPES[polarity], "tfit": card.temp_c, "knots": count}

    # Knot slopes in ln L, of Vth0, the logarithm of the current factor and the drain terms, as model.pchip takes
    # them
    at = np.log(np.asarray(card.lengths, float))
    vth0 = np.asarray(card.vth0, float)
    kp = np.asarray(card.kp, float)
    ndrain = np.asarray(card.ndrain, float)
    dibl = np.asarray(card.dibl, float)
    slopes = {"vth0": model.pchip_slopes(at, vth0), "kp": model.pchip_slopes(at, np.log(kp)),
              "ndrain": model.pchip_slopes(at, ndrain), "dibl": model.pchip_slopes(at, dibl)}
    for k in range(count):
        parameters |= {f"length{k}": card.lengths[k], f"vth0_{k}": vth0[k], f"vth0_slope{k}": slopes["vth0"][k],
                       f"kp{k}": kp[k], f"kp_slope{k}": slopes["kp"][k], f"ndrain{k}": ndrain[k],
                       f"ndrain_slope{k}": slopes["ndrain"][k], f"dibl{k}": dibl[k],
                       f"dibl_slope{k}": slopes["dibl"][k]}

    values = dict(card.values)
    parameters |= {card_name(name): values[name] for name in model.SCALARS}

    # The module takes the cells' taper as 1 at the first knot and 0 at the others, whose slopes are zero from
    # the third knot on, so it needs the first two.
    taper = model.cell_taper(card.lengths, card.lengths)
    taper_slopes = model.pchip_slopes(at, taper)
    if taper[0] != 1 or taper[1:].any() or taper_slopes[2:].any():
        raise VerilogAError("the cells' taper is not 1 at the first knot and 0 from the second on, as the module "
                            "takes it")
    parameters |= {"taper_slope0": taper_slopes[0], "taper_slope1": taper_slopes[1]}
    return parameters


def leakage_parameters(leakage: Leakage) -> dict:
    """The card's leakage coefficients of one device, under the names of leakage.PARAMETERS."""
    return leakage.to_dict()


def _number(value) -> str:
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    return repr(float(value))


# Parameters of one knot on the card: its length, and the value and slope of each knotted term
KNOT_WORDS = 9
KNOT_PARAMETER = re.compile(r"(length|vth0_|vth0_slope|kp|kp_slope|ndrain|ndrain_slope|dibl|dibl_slope)\d+")


def card_text(name: str, parameters: dict) -> str:
    # A line for the type, temperature and knot count, one for each knot, and the scalars five to a line.
    words = [f"{key}={_number(value)}" for key, value in parameters.items()]
    count = int(parameters["knots"])
    lines = [f".model {name} {MODULE}", "+ " + " ".join(words[:3])]
    lines += ["+ " + " ".join(words[3 + KNOT_WORDS * k:3 + KNOT_WORDS * (k + 1)]) for k in range(count)]
    scalars = words[3 + KNOT_WORDS * count:]
    lines += ["+ " + " ".join(scalars[start:start + 5]) for start in range(0, len(scalars), 5)]
    return "\n".join(lines) + "\n"


def _polarity(path, data: dict, device: str) -> str:
    polarity = data["devices"][device].get("polarity")
    if polarity not in TYPES:
        raise VerilogAError(f"{path}: key devices.{device}.polarity: {polarity!r} is not n or p")
    return polarity


def write_cards(record_path, leakage_path, folder, devices: Sequence[str] | None = None, corner: str | None = None,
                source: Path = SOURCE) -> Path:
    """One .model card a device of a corner's fit record and leakage record, written to FOLDER/<corner>.mod, each
    checked against the parameters that the module at SOURCE declares. DEVICES and CORNER, when given, must be in
    the records."""
    record_path = Path(record_path)
    leakage_path = Path(leakage_path)
    try:
        data = fit.read_record(record_path)
    except fit.FitError as error:
        raise VerilogAError(str(error)) from None
    named = data.get("corner")
    if not isinstance(named, str) or not re.fullmatch(r"\w+", named):
        raise VerilogAError(f"{record_path}: key corner: {named!r} is not a corner name")
    if corner is not None and named != corner:
        raise VerilogAError(f"{record_path}: key corner: a fit of {named}, not of {corner}")
    corner = named
    names = list(data["devices"]) if devices is None else list(devices)
    missing = [name for name in names if name not in data["devices"]]
    if missing:
        raise VerilogAError(f"{record_path}: no fit of {', '.join(missing)}; run `caswing fit` first")
    if not names:
        raise VerilogAError(f"{record_path}: no device to write")

    cards = []
    for device in names:
        try:
            card = fit.card_of(record_path, data, device)
            parameters = card_parameters(card, _polarity(record_path, data, device))
        except (fit.FitError, VerilogAError) as error:
            text = str(error)
            raise VerilogAError(text if text.startswith(str(record_path)) else f"{record_path}: {text}") from None

        # The leakage must be of the same corner and temperature, since the card's tfit sets the thermal voltage
        # of both parts.
        try:
            leakage = read_leakage(leakage_path, device, corner, card.temp_c)
        except LeakageError as error:
            raise VerilogAError(str(error)) from None
        parameters |= leakage_parameters(leakage)

        bad = [key for key, value in parameters.items() if not math.isfinite(value)]
        if bad:
            raise VerilogAError(f"{record_path}: {device}: {', '.join(bad)} not finite on the card")
        check_card(source, parameters)
        cards.append(card_text(model_name(device, corner), parameters))

    path = card_path(folder, corner)
    files.write_text(path, f"* caswing model cards of corner {corner}, from the fit record {record_path.name} and the "
                     f"leakage record {leakage_path.name}\n\n" + "\n".join(cards))
    return path


# The module

def module_text(source: Path) -> str:
    """The module's source text with each of its own included files in place of its include line."""
    source = Path(source)
    text = _read_source(source)

    def included(match) -> str:
        name = match.group(1)
        if name in STANDARD_INCLUDES:
            return match.group(0)
        path = source.parent / name
        try:
            return path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise VerilogAError(f"{source}: cannot read the included file {path} ({error})") from None

    return INCLUDE.sub(included, text)


def declared(text: str) -> tuple[set[str], set[str]]:
    """The module's model and instance parameters, from its source text with its included files in place."""
    # Macro definitions and comments declare nothing.
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"`define(?:[^\n]*\\\n)*[^\n]*", "", text)
    names = set(PARAMETER.findall(text))
    for arguments in KNOT_MACRO.findall(text):
        names.update(word.strip() for word in arguments.split(","))
    names.discard("")
    instance = {name for name in names if name in INSTANCE}
    return names - instance, instance


def check_card(source: Path, parameters: dict) -> None:
    """The card gives every model parameter that the module and its included files declare, and no other."""
    model_parameters, instance = declared(module_text(source))
    undeclared = sorted(set(parameters) - model_parameters)
    if undeclared:
        raise VerilogAError(f"{source}: declares no parameter {', '.join(undeclared)} of the card")
    absent = sorted(name for name in model_parameters - set(parameters)
                    if not KNOT_PARAMETER.fullmatch(name))
    if absent:
        raise VerilogAError(f"{source}: parameter {', '.join(absent)} is not on the card")
    if instance != set(INSTANCE):
        raise VerilogAError(f"{source}: instance parameters {', '.join(sorted(instance))}, expected "
                            f"{', '.join(INSTANCE)}")


def _read_source(source: Path) -> str:
    try:
        return Path(source).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogAError(f"{source}: cannot read the module ({error})") from None


def _sha256(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def openvaf() -> tuple[str, str]:
    """The OpenVAF executable and what identifies its build: its --version line and the executable's hash."""
    found = shutil.which("openvaf")
    if found is None:
        raise VerilogAError("openvaf not found on PATH")
    try:
        version = subprocess.run([found, "--version"], capture_output=True, text=True, check=True).stdout.strip()
        binary = _sha256(Path(found).resolve().read_bytes())
    except (OSError, subprocess.CalledProcessError) as error:
        raise VerilogAError(f"{found} --version failed ({error})") from None
    # This build of OpenVAF reports its version as "unknown", so the executable's hash is kept beside it.
    return found, f"{version} ({binary[:16]})"


def _first_error(output: str) -> str:
    # OpenVAF gives an error line, then its place as "--> file:line:column".
    lines = [line.strip() for line in COLOUR.sub("", output).splitlines() if line.strip()]
    for number, line in enumerate(lines):
        if line.startswith("error"):
            place = lines[number + 1] if number + 1 < len(lines) else ""
            where = re.search(r":(\d+):(\d+)$", place) if place.startswith("-->") else None
            return line + (f" (line {where.group(1)}, column {where.group(2)})" if where else "")
    return lines[0] if lines else "no message"


def _stamp_path(target: Path) -> Path:
    return target.with_name(target.name + ".json")


def _kept(target: Path, key: str) -> bool:
    try:
        stamp = json.loads(_stamp_path(target).read_text())
        return stamp == {"key": key, "osdi": _sha256(target.read_bytes())}
    except (OSError, ValueError):
        return False


def compile_module(source: Path, folder: Path) -> tuple[Path, float | None]:
    """The compiled module in FOLDER and OpenVAF's wall time, or None when the file of the same module text,
    included files and OpenVAF build was kept."""
    source = Path(source)
    text = module_text(source)
    try:
        executable, version = openvaf()
    except VerilogAError as error:
        raise VerilogAError(f"{source}: {error}") from None
    key = _sha256(json.dumps({"module": _sha256(text.encode()), "openvaf": version,
                              "options": OPENVAF_OPTIONS}).encode())
    target = osdi_path(folder)
    if _kept(target, key):
        # The kept file and its stamp are written again, so that the stage's record lists them among the files
        # that this run gives.
        for path in (target, _stamp_path(target)):
            data = path.read_bytes()
            with files.replacing(path, "wb") as stream:
                stream.write(data)
        target.chmod(0o755)
        return target, None

    # OpenVAF writes a crash log to the temporary folder on some errors, so it is given one of ours.
    target.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=target.parent, prefix=".openvaf.") as work:
        output = Path(work) / target.name
        environment = dict(os.environ, NO_COLOR="1", TMPDIR=work)
        start = time.perf_counter()
        done = subprocess.run([executable, *OPENVAF_OPTIONS, str(source), "-o", str(output)],
                              capture_output=True, text=True, env=environment)
        seconds = time.perf_counter() - start
        if done.returncode != 0 or not output.is_file():
            raise VerilogAError(f"{source}: openvaf failed with status {done.returncode}: "
                                f"{_first_error(done.stderr + done.stdout)}")
        os.replace(output, target)
    with files.replacing(_stamp_path(target)) as stream:
        json.dump({"key": key, "osdi": _sha256(target.read_bytes())}, stream)
    return target, seconds
