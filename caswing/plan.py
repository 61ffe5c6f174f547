import json
import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from caswing.files import read_utf8
from caswing.kit import Kit


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class CornerEntry:
    name: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Corner:
    """A corner as every stage sees it, with the plan's temperature and supply and the kit's section."""
    name: str
    section: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str

    @property
    def sign(self) -> int:
        return 1 if self.polarity == "n" else -1


@dataclass(frozen=True)
class Transfer:
    vg_stop: float
    vg_step: float
    vd: tuple[float, ...]
    width: float
    lengths_fit: tuple[float, ...]
    lengths_held_out: tuple[float, ...]

    @property
    def lengths(self) -> tuple[float, ...]:
        return tuple(sorted(self.lengths_fit + self.lengths_held_out))

    @property
    def vg_points(self) -> int:
        return int(round(self.vg_stop / self.vg_step)) + 1


@dataclass(frozen=True)
class Plan:
    name: str
    kit: str
    corners: tuple[CornerEntry, ...]
    devices: tuple[Device, ...]
    transfer: Transfer
    path: Path
    text: str


KEYS = {
    "": {"name", "kit", "corner", "device", "transfer"},
    "corner": {"name", "temp", "vdd"},
    "device": {"name", "polarity"},
    "transfer": {"vg_stop", "vg_step", "vd", "width", "lengths_fit", "lengths_held_out"},
}


def shipped_plan() -> Path:
    return Path(str(resources.files("caswing") / "plans" / "default.toml"))


def _check_keys(table: dict, section: str, path: Path):
    unknown = set(table) - KEYS[section]
    missing = KEYS[section] - set(table)
    where = f"[{section}]" if section else "top level"
    if unknown:
        raise PlanError(f"{path}: unknown key {sorted(unknown)} at {where}")
    if missing:
        raise PlanError(f"{path}: missing key {sorted(missing)} at {where}")


def shown(value) -> str:
    # Quote a value the way the plan writes it, so "1.5" and 1.5 read apart in a message.
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(shown(item) for item in value) + "]"
    if isinstance(value, dict):
        return "a table"
    return str(value)


def _named(where: str, key: str) -> str:
    return f"{where} {key}" if where else key


def _number(value, what: str, path: Path) -> float:
    # TOML booleans are Python ints, so they are refused by name.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlanError(f"{path}: {what}: {shown(value)} is not a number")
    try:
        number = float(value)
    except OverflowError:
        number = math.inf
    if not math.isfinite(number):
        raise PlanError(f"{path}: {what}: {shown(value)} is not a finite number")
    return number


def read_string(table: dict, key: str, where: str, path: Path) -> str:
    value = table[key]
    if not isinstance(value, str):
        raise PlanError(f"{path}: {_named(where, key)}: {shown(value)} is not a string")
    if not value.strip():
        raise PlanError(f"{path}: {_named(where, key)}: {shown(value)} is empty")
    return value


def read_number(table: dict, key: str, where: str, path: Path) -> float:
    return _number(table[key], _named(where, key), path)


def read_numbers(table: dict, key: str, where: str, path: Path) -> tuple[float, ...]:
    value = table[key]
    what = _named(where, key)
    if not isinstance(value, list):
        raise PlanError(f"{path}: {what}: {shown(value)} is not a list of numbers")
    return tuple(_number(item, f"{what} item {index}", path) for index, item in enumerate(value, 1))


def read_section(data: dict, key: str, path: Path) -> dict:
    value = data[key]
    if not isinstance(value, dict):
        raise PlanError(f"{path}: {key}: {shown(value)} is not a [{key}] table")
    return value


def read_entries(data: dict, key: str, path: Path) -> list[dict]:
    value = data[key]
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise PlanError(f"{path}: {key}: {shown(value)} is not a list of [[{key}]] tables")
    if not value:
        raise PlanError(f"{path}: {key}: the plan has no [[{key}]] entry")
    return value


def _ascending(values: tuple[float, ...], what: str, path: Path) -> tuple[float, ...]:
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise PlanError(f"{path}: {what} must be a non-empty ascending list")
    if values[0] <= 0:
        raise PlanError(f"{path}: {what} must be positive")

    # Files and columns name each value by its six-digit form, so two values must differ there.
    written = [f"{value:g}" for value in values]
    if len(set(written)) != len(written):
        raise PlanError(f"{path}: {what} holds two values that read alike at six digits")
    return values


def check_held_out_intervals(fit: tuple[float, ...], held_out: tuple[float, ...], path: Path):
    for low, high in zip(fit, fit[1:]):
        if not any(low < length < high for length in held_out):
            raise PlanError(f"{path}: the fit-length interval {low} to {high} um holds no held-out length")
    outside = [length for length in held_out if not fit[0] < length < fit[-1]]
    if outside:
        raise PlanError(f"{path}: held-out lengths {outside} lie outside the fit lengths")


def load(path: str | Path | None = None) -> Plan:
    path = Path(path) if path is not None else shipped_plan()
    text = read_utf8(path, PlanError, "plan")
    try:
        data = tomllib.loads(text)
    except ValueError as error:
        # Catch ValueError too, since tomllib raises a bare one on an integer of over 4300 digits.
        raise PlanError(f"{path}: {error}") from None

    _check_keys(data, "", path)
    name = read_string(data, "name", "", path)
    kit = read_string(data, "kit", "", path)

    corners = []
    for number, entry in enumerate(read_entries(data, "corner", path), 1):
        _check_keys(entry, "corner", path)
        where = f"[[corner]] {number}"
        corners.append(CornerEntry(read_string(entry, "name", where, path), read_number(entry, "temp", where, path),
                                   read_number(entry, "vdd", where, path)))

    devices = []
    for number, entry in enumerate(read_entries(data, "device", path), 1):
        _check_keys(entry, "device", path)
        where = f"[[device]] {number}"
        device_name = read_string(entry, "name", where, path)
        polarity = read_string(entry, "polarity", where, path)
        if polarity not in ("n", "p"):
            raise PlanError(f"{path}: {where} polarity: {shown(polarity)} is not n or p")
        devices.append(Device(device_name, polarity))
    if len({c.name for c in corners}) != len(corners) or len({d.name for d in devices}) != len(devices):
        raise PlanError(f"{path}: a corner or device is named twice")

    table = read_section(data, "transfer", path)
    _check_keys(table, "transfer", path)
    where = "[transfer]"
    transfer = Transfer(
        vg_stop=read_number(table, "vg_stop", where, path),
        vg_step=read_number(table, "vg_step", where, path),
        vd=_ascending(read_numbers(table, "vd", where, path), f"{where} vd", path),
        width=read_number(table, "width", where, path),
        lengths_fit=_ascending(read_numbers(table, "lengths_fit", where, path), f"{where} lengths_fit", path),
        lengths_held_out=_ascending(read_numbers(table, "lengths_held_out", where, path),
                                    f"{where} lengths_held_out", path),
    )
    if transfer.vg_step <= 0 or transfer.vg_stop <= 0 or transfer.width <= 0:
        raise PlanError(f"{path}: transfer vg_stop, vg_step and width must be positive")
    steps = transfer.vg_stop / transfer.vg_step
    if not math.isfinite(steps) or abs(steps - round(steps)) > 1e-9:
        raise PlanError(f"{path}: transfer vg_stop is not a whole number of vg_step")
    fit = {f"{length:g}" for length in transfer.lengths_fit}
    shared = sorted(fit & {f"{length:g}" for length in transfer.lengths_held_out}, key=float)
    if shared:
        raise PlanError(f"{path}: {where} length {', '.join(shared)} um is both fit and held out")
    check_held_out_intervals(transfer.lengths_fit, transfer.lengths_held_out, path)

    return Plan(name, kit, tuple(corners), tuple(devices), transfer, path, text)


def corners(plan: Plan, kit: Kit) -> tuple[Corner, ...]:
    return tuple(Corner(entry.name, kit.section(entry.name), entry.temp, entry.vdd) for entry in plan.corners)
