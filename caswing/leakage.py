import math
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from caswing import files
from caswing.plan import Corner

# The coefficients of one device at one corner, in the units of this module (um, V, A). Each junction component
# has a density per um² of drain area (bottom), per um of STI perimeter (sti) or per um of gate edge
# (gate_edge), with four coefficients of its reverse branch and two of its forward branch.
JUNCTION_COMPONENTS = ("bottom", "sti", "gate_edge")
JUNCTION_TERMS = {
    "diffusion": "reverse: saturation current density of the diode term (A/um² or A/um)",
    "generation": "reverse: generation current density, before its knee and power terms (A/um² or A/um)",
    "knee": "reverse: bias (V) below which the generation current rises linearly",
    "power": "reverse: exponent of (1 + V / 1 V) in the generation current",
    "forward_diffusion": "forward: saturation current density of the ideality-1 term (A/um² or A/um)",
    "forward_recombination": "forward: saturation current density of the ideality-2 term (A/um² or A/um)",
}
PARAMETERS = {
    "edge_offset": "gate-edge width less the drawn finger width (um), PSP's weff less w",
    **{f"{component}_{term}": text for component in JUNCTION_COMPONENTS for term, text in JUNCTION_TERMS.items()},
    "overlap_scale": "scale of the gate-drain overlap tunnelling current per um of gate edge (A/um/V)",
    "overlap_saturation": "Vgd (V) over which the overlap current's sign changes, as tanh(Vgd / saturation)",
    "overlap_linear": "linear coefficient (1/V) of the overlap exponent in the rounded |Vgd - kink|",
    "overlap_square": "square coefficient (1/V²) of the overlap exponent in the rounded |Vgd - kink|",
    "overlap_skew": "coefficient (1/V) of the overlap exponent in Vgd itself",
    "overlap_kink": "Vgd (V) at which the overlap exponent turns",
    "overlap_rounding": "rounding (V) of the overlap exponent's turn",
    "gidl_scale": "GIDL current per um of gate edge (A/um/V³)",
    "gidl_field": "GIDL field constant (V)",
    "gidl_body": "share of Vdb in the GIDL field voltage",
    "gidl_onset": "Vgd (V) below which the GIDL oxide voltage rises",
}

# Coefficients that must be positive, as the forms divide by them or take their logarithm
POSITIVE = ("bottom_knee", "sti_knee", "gate_edge_knee", "overlap_saturation", "overlap_rounding")

# The drain of one finger reaches this far (um) from the gate, as the kit's subcircuit sets AD and PD when the
# instance gives none: z1 for an odd finger count, z2 / 2 for an even one.
KIT_EXTENSION_ODD = 0.34
KIT_EXTENSION_EVEN = 0.19
KIT_PITCH = 0.38
KIT_WIDTH_MIN = 0.15

# The diode exponential goes on as a straight line beyond this many thermal voltages of forward bias, so that
# a Newton step far into forward bias gives a large current, not an overflow.
FORWARD_EXPONENT_LIMIT = 40.0

# The GIDL oxide voltage is rounded over this many volts below its onset, and its field voltage keeps this
# floor (V²); PSP's GIDL is below 1e-17 A wherever either acts.
GIDL_ROUNDING = 0.05
GIDL_FLOOR = 1e-6


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Leakage:
    """Fitted coefficients of the non-channel drain current of one device at one corner."""
    edge_offset: float
    bottom_diffusion: float
    bottom_generation: float
    bottom_knee: float
    bottom_power: float
    bottom_forward_diffusion: float
    bottom_forward_recombination: float
    sti_diffusion: float
    sti_generation: float
    sti_knee: float
    sti_power: float
    sti_forward_diffusion: float
    sti_forward_recombination: float
    gate_edge_diffusion: float
    gate_edge_generation: float
    gate_edge_knee: float
    gate_edge_power: float
    gate_edge_forward_diffusion: float
    gate_edge_forward_recombination: float
    overlap_scale: float
    overlap_saturation: float
    overlap_linear: float
    overlap_square: float
    overlap_skew: float
    overlap_kink: float
    overlap_rounding: float
    gidl_scale: float
    gidl_field: float
    gidl_body: float
    gidl_onset: float

    def __post_init__(self):
        for name in PARAMETERS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise LeakageError(f"leakage coefficient {name}: {value!r} is not a number")
            if not math.isfinite(value):
                raise LeakageError(f"leakage coefficient {name} is {value}, not a finite number")
        for name in POSITIVE:
            if not getattr(self, name) > 0:
                raise LeakageError(f"leakage coefficient {name} is {getattr(self, name)}, not positive")

    @classmethod
    def from_mapping(cls, values: Mapping[str, float], where: str = "") -> "Leakage":
        """The coefficients of a record, which must name each of PARAMETERS once and nothing else."""
        prefix = f"{where}: " if where else ""
        missing = [name for name in PARAMETERS if name not in values]
        if missing:
            raise LeakageError(f"{prefix}leakage coefficients lack {', '.join(missing)}")
        unknown = sorted(set(values) - set(PARAMETERS))
        if unknown:
            raise LeakageError(f"{prefix}unknown leakage coefficient {', '.join(unknown)}")
        try:
            return cls(**{name: values[name] for name in PARAMETERS})
        except LeakageError as error:
            raise LeakageError(f"{prefix}{error}") from None

    def to_dict(self) -> dict[str, float]:
        return {name: float(getattr(self, name)) for name in PARAMETERS}

    def junction_terms(self, component: str) -> tuple[float, ...]:
        return tuple(getattr(self, f"{component}_{term}") for term in JUNCTION_TERMS)


def thermal_voltage(temp_c: float) -> float:
    return Boltzmann * (temp_c + zero_Celsius) / elementary_charge


def kit_drain_geometry(width, fingers=1) -> tuple[np.ndarray, np.ndarray]:
    """AD (um²) and PD (um) of one finger, as the kit's subcircuit sets them from w (um) and ng when the
    instance gives no as, and divided by ng. PSP takes the instance's totals over its fingers. The finger count
    may be an array, one a width."""
    fingers = np.asarray(fingers)
    finger = np.maximum(np.asarray(width, float) / fingers, KIT_WIDTH_MIN)
    odd_area = finger * (KIT_EXTENSION_ODD + (fingers - 1) / 2 * KIT_PITCH) / fingers
    odd_perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + KIT_EXTENSION_ODD
                         + (fingers - 1) / 2 * KIT_PITCH) / fingers
    odd = fingers % 2 == 1
    return (np.where(odd, odd_area, finger * KIT_EXTENSION_EVEN),
            np.where(odd, odd_perimeter, finger + KIT_PITCH))


def kit_source_geometry(width, fingers=1) -> tuple[np.ndarray, np.ndarray]:
    """AS (um²) and PS (um) of one finger, as the kit's subcircuit sets them with no as given, over ng. With an
    odd finger count source and drain are alike; with an even one the source takes both outer ends."""
    fingers = np.asarray(fingers)
    drain_area, drain_perimeter = kit_drain_geometry(width, fingers)
    finger = np.maximum(np.asarray(width, float) / fingers, KIT_WIDTH_MIN)
    inner = np.maximum(fingers - 2, 0) / 2
    area = finger * (2 * KIT_EXTENSION_ODD + inner * KIT_PITCH) / fingers
    perimeter = 2 * (finger * (2 + inner) + 2 * KIT_EXTENSION_ODD + inner * KIT_PITCH) / fingers
    odd = fingers % 2 == 1
    return np.where(odd, drain_area, area), np.where(odd, drain_perimeter, perimeter)


# Forms on NMOS-like magnitudes: Vdb > 0 is reverse bias of the drain junction, currents flow into the drain.

def _exp(x):
    """exp(x), continued as a straight line beyond FORWARD_EXPONENT_LIMIT."""
    limit = FORWARD_EXPONENT_LIMIT
    grown = np.exp(np.minimum(x, limit))
    return np.where(x > limit, grown * (1 + x - limit), grown)


def junction_density(vdb, vt, diffusion, generation, knee, power, forward_diffusion,
                     forward_recombination) -> np.ndarray:
    """Drain junction current of one component per unit of its geometry (A/um² or A/um)."""
    vdb = np.asarray(vdb, float)
    reverse = np.maximum(vdb, 0.0)
    current = diffusion * (1 - np.exp(-reverse / vt)) + generation * reverse / (reverse + knee) * (1 + reverse) ** power

    # Forward bias is fitted on its own. Its branch starts at 0 V with the reverse branch's slope and adds two
    # exponentials less their value and slope there, so value and slope stay continuous through 0 V.
    x = np.maximum(-vdb, 0.0) / vt
    slope = diffusion / vt + generation / knee
    forward = (slope * vdb - forward_diffusion * (_exp(x) - 1 - x)
               - forward_recombination * (_exp(x / 2) - 1 - x / 2))
    return np.where(vdb >= 0, current, forward)


def overlap_current(vgd, edge, scale, saturation, linear, square, skew, kink, rounding) -> np.ndarray:
    """Gate-drain overlap tunnelling into the drain (A), positive where the drain lies above the gate."""
    vgd = np.asarray(vgd, float)
    oxide = np.sqrt((vgd - kink) ** 2 + rounding * rounding)
    return (-np.asarray(edge, float) * scale * saturation * np.tanh(vgd / saturation)
            * np.exp(linear * oxide + square * oxide * oxide + skew * vgd))


def gidl_current(vgd, vdb, edge, scale, field, body, onset) -> np.ndarray:
    """Gate-induced drain leakage into the drain (A)."""
    vgd = np.asarray(vgd, float)
    vdb = np.asarray(vdb, float)
    oxide = GIDL_ROUNDING * np.logaddexp(0.0, (onset - vgd) / GIDL_ROUNDING)
    total = np.sqrt(oxide * oxide + (body * vdb) ** 2 + GIDL_FLOOR)
    return np.asarray(edge, float) * scale * vdb * oxide * total * np.exp(-field / total)


@dataclass(frozen=True)
class Parts:
    """The non-channel drain currents of one finger (A, into the drain in the NMOS-like sense)."""
    bottom: np.ndarray
    sti: np.ndarray
    gate_edge: np.ndarray
    overlap: np.ndarray
    gidl: np.ndarray

    @property
    def junction(self) -> np.ndarray:
        return self.bottom + self.sti + self.gate_edge

    @property
    def total(self) -> np.ndarray:
        return self.junction + self.overlap + self.gidl


def parts(leakage: Leakage, vt: float, vgd, vdb, width, area, perimeter) -> Parts:
    """The parts at the drain's own Vgd and Vdb (V), for one finger of width (um), drain area AD (um²) and
    perimeter PD (um). Any sign of Vgd and Vdb is taken; Vdb < 0 is forward bias."""
    edge = np.asarray(width, float) + leakage.edge_offset
    sti = np.asarray(perimeter, float) - edge
    return Parts(
        bottom=np.asarray(area, float) * junction_density(vdb, vt, *leakage.junction_terms("bottom")),
        sti=sti * junction_density(vdb, vt, *leakage.junction_terms("sti")),
        gate_edge=edge * junction_density(vdb, vt, *leakage.junction_terms("gate_edge")),
        overlap=overlap_current(vgd, edge, leakage.overlap_scale, leakage.overlap_saturation, leakage.overlap_linear,
                                leakage.overlap_square, leakage.overlap_skew, leakage.overlap_kink,
                                leakage.overlap_rounding),
        gidl=gidl_current(vgd, vdb, edge, leakage.gidl_scale, leakage.gidl_field, leakage.gidl_body,
                          leakage.gidl_onset),
    )


def drain_leakage(leakage: Leakage, vt: float, vgs, vds, vsb, width, area, perimeter) -> np.ndarray:
    """Total non-channel drain current (A) of one finger at the magnitudes Vgs, Vds, Vsb of model.evaluate,
    to be added to the channel current."""
    vgs, vds, vsb = (np.asarray(v, float) for v in (vgs, vds, vsb))
    return parts(leakage, vt, vgs - vds, vds + vsb, width, area, perimeter).total


# Records of the leakage stage, which caswing.stages.leakage writes

def leakage_path(build: Path, corner: Corner) -> Path:
    return Path(build) / "leakage" / f"{corner.name}.json"


def _coefficients(path, data, device: str) -> Leakage:
    try:
        values = data["devices"][device]["coefficients"]
    except (KeyError, TypeError):
        raise LeakageError(f"{path}: no leakage coefficients of {device}") from None
    if not isinstance(values, dict):
        raise LeakageError(f"{path}: the leakage coefficients of {device} are not a table")
    return Leakage.from_mapping(values, f"{path}: {device}")


def read_record(path) -> dict:
    """A leakage record whose every device gives its coefficients; a missing or garbled one raises."""
    data = files.read_json(Path(path), LeakageError, "leakage record", "caswing leakage")
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise LeakageError(f"{path}: not a leakage record (no devices)")
    for device in data["devices"]:
        _coefficients(path, data, device)
    return data


def read_leakage(path, device: str, corner: str | None = None, temp_c: float | None = None) -> Leakage:
    """The coefficients of one device in a leakage record; a missing, unknown or NaN coefficient raises, and so
    does a record of another corner or temperature than those given."""
    data = files.read_json(Path(path), LeakageError, "leakage record", "caswing leakage")
    if corner is not None and (not isinstance(data, dict) or data.get("corner") != corner):
        found = data.get("corner") if isinstance(data, dict) else None
        raise LeakageError(f"{path}: key corner: {found!r} is not {corner}; run `caswing leakage` again")
    if temp_c is not None and (not isinstance(data, dict) or data.get("temp_c") != temp_c):
        found = data.get("temp_c") if isinstance(data, dict) else None
        raise LeakageError(f"{path}: key temp_c: {found!r} is not the corner's {temp_c:g} C; run `caswing leakage` "
                           "again")
    return _coefficients(path, data, device)
