import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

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


def _ascending(values, what: str, path: Path) -> tuple[float, ...]:
    values = tuple(float(v) for v in values)
    if not values or any(b <= a for a, b in zip(values, values[1:])):
        raise PlanError(f"{path}: {what} must be a non-empty ascending list")
    if values[0] <= 0:
        raise PlanError(f"{path}: {what} must be positive")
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
    try:
        text = path.read_text()
    except OSError as error:
        raise PlanError(f"{path}: cannot read plan ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from None

    _check_keys(data, "", path)
    corners = []
    for entry in data["corner"]:
        _check_keys(entry, "corner", path)
        corners.append(CornerEntry(str(entry["name"]), float(entry["temp"]), float(entry["vdd"])))
    devices = []
    for entry in data["device"]:
        _check_keys(entry, "device", path)
        if entry["polarity"] not in ("n", "p"):
            raise PlanError(f"{path}: device {entry['name']} polarity must be n or p")
        devices.append(Device(str(entry["name"]), entry["polarity"]))
    if len({c.name for c in corners}) != len(corners) or len({d.name for d in devices}) != len(devices):
        raise PlanError(f"{path}: a corner or device is named twice")

    table = data["transfer"]
    _check_keys(table, "transfer", path)
    transfer = Transfer(
        vg_stop=float(table["vg_stop"]),
        vg_step=float(table["vg_step"]),
        vd=_ascending(table["vd"], "transfer vd", path),
        width=float(table["width"]),
        lengths_fit=_ascending(table["lengths_fit"], "transfer lengths_fit", path),
        lengths_held_out=_ascending(table["lengths_held_out"], "transfer lengths_held_out", path),
    )
    if transfer.vg_step <= 0 or transfer.vg_stop <= 0 or transfer.width <= 0:
        raise PlanError(f"{path}: transfer vg_stop, vg_step and width must be positive")
    if abs(transfer.vg_stop / transfer.vg_step - round(transfer.vg_stop / transfer.vg_step)) > 1e-9:
        raise PlanError(f"{path}: transfer vg_stop is not a whole number of vg_step")
    check_held_out_intervals(transfer.lengths_fit, transfer.lengths_held_out, path)

    return Plan(str(data["name"]), str(data["kit"]), tuple(corners), tuple(devices), transfer, path, text)


def corners(plan: Plan, kit: Kit) -> tuple[Corner, ...]:
    return tuple(Corner(entry.name, kit.section(entry.name), entry.temp, entry.vdd) for entry in plan.corners)
