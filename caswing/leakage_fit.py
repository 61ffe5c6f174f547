import dataclasses
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from caswing import template
from caswing.leakage import (JUNCTION_COMPONENTS, Leakage, gidl_current,
                             junction_density, kit_drain_geometry, overlap_current, parts, thermal_voltage)
from caswing.plan import LEAKAGE_VDB, LEAKAGE_VGD, Corner, Device, Plan, leakage_widths
from caswing.pool import Job
from caswing.sweep import sweep_name

KIND = "leakage"

# PSP's operating-point outputs that make up the drain-terminal current, in the polarity-free sense that PSP
# gives for both types: ide = ids + iavl + igidl - ijd - igd.
OUTPUTS = ("ide", "ids", "iavl", "igidl", "igd", "igcd", "ijd", "ijdbot", "ijdsti", "ijdgat", "weff")
COMPONENT_OUTPUTS = {"bottom": "ijdbot", "sti": "ijdsti", "gate_edge": "ijdgat"}

# Bench reach, over which the errors are given. The forward rows of the sweep (plan.LEAKAGE_VDB) fit the junction
# form's forward branch, which the bench never reaches.
BENCH_VGD = 1.5
BENCH_VDB = 2.7

# Errors are given where a part exceeds 1 pA, and GIDL is fitted where PSP gives more than 1e-17 A.
ERROR_FLOOR = 1e-12
GIDL_FIT_FLOOR = 1e-17

# Overlap points below 0.1 pA take a third of the weight, since only larger ones reach the drain current.
OVERLAP_FULL_WEIGHT = 1e-13
OVERLAP_LOW_WEIGHT = 0.3

# Most evaluations of one start of a least-squares fit
EVALUATIONS = 4000

# The identity of PSP's parts holds to rounding. It is checked to this share of the largest part at a point,
# and the drain source's current against ide to this share and a floor for gmin and abstol.
IDENTITY = 1e-6
TERMINAL_SHARE = 1e-3
TERMINAL_FLOOR = 1e-14

# weff is given in metres to nine digits.
OFFSET_MATCH = 1e-6


class LeakageFitError(Exception):
    pass


@dataclass(frozen=True)
class LeakageGrid:
    """The leakage sweep's axes in magnitudes: Vgd and Vdb of the drain, and the instances."""
    vgd: np.ndarray
    vdb: np.ndarray
    length: float
    widths: np.ndarray

    @property
    def shape(self) -> tuple[int, int, int]:
        return len(self.widths), len(self.vdb), len(self.vgd)


def _axis(start: float, stop: float, step: float) -> np.ndarray:
    return np.round(start + np.arange(int(round((stop - start) / step)) + 1) * step, 12)


def leakage_grid(plan: Plan) -> LeakageGrid:
    return LeakageGrid(vgd=_axis(*LEAKAGE_VGD, plan.leakage.vgd_step), vdb=_axis(*LEAKAGE_VDB, plan.leakage.vdb_step),
                       length=plan.body.length, widths=np.array(leakage_widths(plan)))


def output_vector(index: int, device: Device, name: str) -> str:
    return f"@n.x{index}.n{device.name}[{name}]"


def leakage_job(plan: Plan, device: Device, corner: Corner) -> Job:
    axes = leakage_grid(plan)
    sign = device.sign
    instances = [{"length": f"{axes.length:g}", "width": f"{width:g}"} for width in axes.widths]
    vectors = ["v(b)"]
    for index in range(len(instances)):
        vectors += [f"i(vd{index})"] + [output_vector(index, device, name) for name in OUTPUTS]

    # The drains sit at 0 V, so the gate voltage is Vgd and the bulk voltage is -Vdb, each with the type's sign.
    (vgd_start, vgd_stop), vgd_step = LEAKAGE_VGD, plan.leakage.vgd_step
    (vdb_start, vdb_stop), vdb_step = LEAKAGE_VDB, plan.leakage.vdb_step
    deck = template.render(
        "leakage.sp.j2", device=device.name, section=corner.section, temp=f"{corner.temp:g}", instances=instances,
        vectors=vectors, vg_start=f"{sign * vgd_start:g}", vg_stop=f"{sign * vgd_stop:g}",
        vg_step=f"{sign * vgd_step:g}", vb_start=f"{-sign * vdb_start:g}", vb_stop=f"{-sign * vdb_stop:g}",
        vb_step=f"{-sign * vdb_step:g}")
    return Job(name=sweep_name(KIND, device, corner), deck=deck, vectors=tuple(vectors),
               points=len(axes.vgd) * len(axes.vdb), labels={"kind": KIND})


@dataclass(frozen=True)
class PartSweep(LeakageGrid):
    """PSP's non-channel drain currents by (instance, Vdb, Vgd), as currents into the drain of an NMOS-like
    device."""
    device: str
    polarity: str
    corner: str
    temp: float
    edge_offset: float
    bottom: np.ndarray
    sti: np.ndarray
    gate_edge: np.ndarray
    overlap: np.ndarray
    gidl: np.ndarray


def load_parts(plan: Plan, device: Device, corner: Corner, vectors: dict[str, np.ndarray], source: str) -> PartSweep:
    axes = leakage_grid(plan)
    sign = device.sign
    instances, bulks, gates = axes.shape

    # Vectors as the pool gave them
    names = ["scale", "v(b)"] + [name for index in range(instances) for name in
                                 [f"i(vd{index})"] + [output_vector(index, device, part) for part in OUTPUTS]]
    for name in names:
        if name not in vectors:
            raise LeakageFitError(f"{source}: the run lacks the vector {name}")
        if np.shape(vectors[name]) != (bulks * gates,):
            raise LeakageFitError(f"{source}: {name} has shape {np.shape(vectors[name])}, expected "
                                  f"({bulks * gates},)")
        if not np.all(np.isfinite(vectors[name])):
            raise LeakageFitError(f"{source}: {name} holds a value that is not finite")

    # Axes as ngspice ran them
    gate = sign * vectors["scale"].reshape(bulks, gates)
    if not np.all(np.abs(gate - axes.vgd) < 1e-9):
        raise LeakageFitError(f"{source}: gate sweep is not {LEAKAGE_VGD[0]:g} to {LEAKAGE_VGD[1]:g} V in "
                              f"{plan.leakage.vgd_step:g} V steps")
    bulk = -sign * vectors["v(b)"].reshape(bulks, gates)
    if not np.all(np.abs(bulk - axes.vdb[:, None]) < 1e-9):
        raise LeakageFitError(f"{source}: bulk sweep is not {LEAKAGE_VDB[0]:g} to {LEAKAGE_VDB[1]:g} V in "
                              f"{plan.leakage.vdb_step:g} V steps")

    arrays = {name: np.empty(axes.shape) for name in ("bottom", "sti", "gate_edge", "overlap", "gidl")}
    offsets = []
    for index, width in enumerate(axes.widths):
        output = {part: vectors[output_vector(index, device, part)].reshape(bulks, gates) for part in OUTPUTS}
        where = f"{source}: {device.name} W {width:g} um"

        # The parts must add up to the drain current, and the junction components to the junction current.
        parts_sum = output["ids"] + output["iavl"] + output["igidl"] - output["ijd"] - output["igd"]
        largest = np.max(np.abs([output[name] for name in ("ide", "ids", "iavl", "igidl", "ijd", "igd")]), axis=0)
        _check_close(output["ide"], parts_sum, IDENTITY * largest, where, "ide against ids + iavl + igidl - ijd - igd",
                     axes)
        components = output["ijdbot"] + output["ijdsti"] + output["ijdgat"]
        _check_close(output["ijd"], components, IDENTITY * np.abs(output["ijd"]) + 1e-30, where,
                     "ijd against ijdbot + ijdsti + ijdgat", axes)
        terminal = -sign * vectors[f"i(vd{index})"].reshape(bulks, gates)
        _check_close(terminal, output["ide"], TERMINAL_SHARE * np.abs(output["ide"]) + TERMINAL_FLOOR, where,
                     "the drain source's current against ide", axes)

        # Gate-edge width of one finger
        offset = output["weff"] * 1e6 - width
        if np.ptp(offset) > OFFSET_MATCH:
            raise LeakageFitError(f"{where}: weff varies with bias by {np.ptp(offset) * 1e3:.3g} nm")
        offsets.append(float(np.mean(offset)))

        arrays["bottom"][index] = -output["ijdbot"]
        arrays["sti"][index] = -output["ijdsti"]
        arrays["gate_edge"][index] = -output["ijdgat"]
        # The drain's share of the gate-channel current is left out of the overlap part, since it flows only
        # with an inverted channel.
        arrays["overlap"][index] = -(output["igd"] - output["igcd"])
        arrays["gidl"][index] = output["igidl"]
    if np.ptp(offsets) > OFFSET_MATCH:
        raise LeakageFitError(f"{source}: {device.name}: weff less w differs between widths "
                              f"({', '.join(f'{value:.4g}' for value in offsets)} um)")

    return PartSweep(**{field.name: getattr(axes, field.name) for field in dataclasses.fields(LeakageGrid)},
                     device=device.name, polarity=device.polarity, corner=corner.name, temp=corner.temp,
                     edge_offset=round(float(np.mean(offsets)), 6), **arrays)


def _check_close(found: np.ndarray, wanted: np.ndarray, tolerance: np.ndarray, where: str, what: str,
                 axes: LeakageGrid) -> None:
    bad = ~(np.abs(found - wanted) <= tolerance)
    if bad.any():
        bulk, gate = np.argwhere(bad)[0]
        raise LeakageFitError(f"{where}: {what} differ at Vdb {axes.vdb[bulk]:g} V, Vgd {axes.vgd[gate]:g} V "
                              f"({found[bulk, gate]:.6g} against {wanted[bulk, gate]:.6g} A)")


# Fits

def _best(residual, starts, lower, upper):
    best = None
    for start in starts:
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=EVALUATIONS)
        if best is None or result.cost < best.cost:
            best = result
    return best


def _geometry(sweep: PartSweep) -> dict[str, np.ndarray]:
    area, perimeter = kit_drain_geometry(sweep.widths)
    edge = sweep.widths + sweep.edge_offset
    return {"bottom": area, "sti": perimeter - edge, "gate_edge": edge}


def _reverse(sweep: PartSweep) -> np.ndarray:
    return sweep.vdb > 0


def fit_junction(sweep: PartSweep, component: str, vt: float) -> tuple[dict[str, float], int]:
    """One junction component on its geometry at every width, at Vgd 0 V: the reverse branch on the reverse
    rows, and then the forward branch on the forward rows."""
    column = int(np.argmin(np.abs(sweep.vgd)))
    geometry = _geometry(sweep)[component][:, None]
    current = getattr(sweep, component)[:, :, column]
    if not np.all(current[:, sweep.vdb != 0] * sweep.vdb[sweep.vdb != 0] > 0):
        raise LeakageFitError(f"{sweep.device} {sweep.corner}: PSP's {COMPONENT_OUTPUTS[component]} does not flow "
                              "with the drain-bulk bias at every bias")

    # Reverse branch
    rows = sweep.vdb > 0
    vdb, wanted = sweep.vdb[rows][None, :], current[:, rows]

    def reverse_residual(p):
        model = geometry * junction_density(vdb, vt, 10 ** p[0], 10 ** p[1], p[2], p[3], 0.0, 0.0)
        return np.log10(model / wanted).ravel()

    density = wanted / geometry
    starts = [[np.log10(density[-1, 0]) - shift, np.log10(density[-1, -1]), 0.5, 0.7] for shift in (0, 3)]
    p = _best(reverse_residual, starts, [-40, -40, 1e-3, -1], [0, 0, 10, 4]).x
    reverse = [10 ** p[0], 10 ** p[1], p[2], p[3]]

    # Forward branch, its two saturation currents started from the largest forward current
    rows = sweep.vdb < 0
    vdb, wanted = sweep.vdb[rows][None, :], current[:, rows]

    def forward_residual(q):
        model = geometry * junction_density(vdb, vt, *reverse, 10 ** q[0], 10 ** q[1])
        return np.log10(model / wanted).ravel()

    largest = np.log10(-wanted[-1, 0] / geometry[-1, 0])
    decades = -sweep.vdb[0] / (vt * np.log(10))
    starts = [[largest - decades, largest - decades / 2 - 2], [largest - decades - 2, largest - decades / 2]]
    q = _best(forward_residual, starts, [-45, -45], [0, 0]).x
    values = {"diffusion": reverse[0], "generation": reverse[1], "knee": reverse[2], "power": reverse[3],
              "forward_diffusion": 10 ** q[0], "forward_recombination": 10 ** q[1]}
    return values, int(np.count_nonzero(sweep.vdb)) * len(sweep.widths)


def fit_overlap(sweep: PartSweep) -> tuple[dict[str, float], int]:
    """The overlap form at every width and reverse bias, where PSP's current has the sign of -Vgd."""
    edge = _geometry(sweep)["gate_edge"][:, None, None]
    reverse = _reverse(sweep)
    current = sweep.overlap[:, reverse]
    vgd = np.broadcast_to(sweep.vgd, current.shape)
    keep = (np.abs(vgd) > 1e-6) & (np.sign(current) == -np.sign(vgd))
    weight = np.where(np.abs(current) > OVERLAP_FULL_WEIGHT, 1.0, OVERLAP_LOW_WEIGHT)[keep]
    edge = np.broadcast_to(edge, current.shape)[keep]
    current, vgd = current[keep], vgd[keep]

    def residual(p):
        model = overlap_current(vgd, edge, 10 ** p[0], *p[1:])
        return weight * np.log10(model / current)

    starts = [[-13, saturation, 5, -1, 0.3, 0.0, rounding]
              for saturation in (0.05, 0.3, 1.0) for rounding in (0.05, 0.3)]
    p = _best(residual, starts, [-30, 0.005, -20, -20, -20, -1, 0.001], [0, 20, 30, 20, 20, 1, 1]).x
    names = ("saturation", "linear", "square", "skew", "kink", "rounding")
    return {"scale": 10 ** p[0], **dict(zip(names, p[1:]))}, int(current.size)


def fit_gidl(sweep: PartSweep) -> tuple[dict[str, float], int]:
    """The GIDL form where PSP gives more than GIDL_FIT_FLOOR at reverse bias."""
    reverse = _reverse(sweep)
    current = sweep.gidl[:, reverse]
    vdb = np.broadcast_to(sweep.vdb[reverse][None, :, None], current.shape)
    vgd = np.broadcast_to(sweep.vgd[None, None, :], current.shape)
    edge = np.broadcast_to(_geometry(sweep)["gate_edge"][:, None, None], current.shape)
    keep = current > GIDL_FIT_FLOOR
    if keep.sum() < 4:
        raise LeakageFitError(f"{sweep.device} {sweep.corner}: PSP's GIDL exceeds {GIDL_FIT_FLOOR:g} A at fewer "
                              "than four points")
    current, vdb, vgd, edge = current[keep], vdb[keep], vgd[keep], edge[keep]

    def residual(p):
        return np.log10(gidl_current(vgd, vdb, edge, 10 ** p[0], *p[1:]) / current)

    starts = [[-10, field, 0.1, 0.0] for field in (10, 20, 40)]
    p = _best(residual, starts, [-30, 0, 0, -2], [5, 200, 5, 2]).x
    return {"scale": 10 ** p[0], "field": p[1], "body": p[2], "onset": p[3]}, int(current.size)


def fit_parts(sweep: PartSweep) -> tuple[Leakage, dict[str, int]]:
    """The coefficients of one device at one corner, and the number of points that each part was fitted on."""
    vt = thermal_voltage(sweep.temp)
    values = {"edge_offset": sweep.edge_offset}
    points = {}
    for component in JUNCTION_COMPONENTS:
        found, points[component] = fit_junction(sweep, component, vt)
        values |= {f"{component}_{term}": value for term, value in found.items()}
    for name, fit in (("overlap", fit_overlap), ("gidl", fit_gidl)):
        found, points[name] = fit(sweep)
        values |= {f"{name}_{term}": value for term, value in found.items()}
    return Leakage.from_mapping(values, f"{sweep.device} {sweep.corner}"), points


# Errors

ERROR_PARTS = ("bottom", "sti", "gate_edge", "junction", "overlap", "gidl", "total")


def form_parts(sweep: PartSweep, leakage: Leakage) -> dict[str, np.ndarray]:
    area, perimeter = kit_drain_geometry(sweep.widths)
    vdb, vgd = np.meshgrid(sweep.vdb, sweep.vgd, indexing="ij")
    found = parts(leakage, thermal_voltage(sweep.temp), vgd[None], vdb[None], sweep.widths[:, None, None],
                  area[:, None, None], perimeter[:, None, None])
    return {"bottom": found.bottom, "sti": found.sti, "gate_edge": found.gate_edge, "junction": found.junction,
            "overlap": found.overlap, "gidl": found.gidl, "total": found.total}


def psp_parts(sweep: PartSweep) -> dict[str, np.ndarray]:
    junction = sweep.bottom + sweep.sti + sweep.gate_edge
    return {"bottom": sweep.bottom, "sti": sweep.sti, "gate_edge": sweep.gate_edge, "junction": junction,
            "overlap": sweep.overlap, "gidl": sweep.gidl, "total": junction + sweep.overlap + sweep.gidl}


def errors(sweep: PartSweep, leakage: Leakage, forward: bool = False, floor: float = ERROR_FLOOR,
           names: tuple[str, ...] = ERROR_PARTS) -> dict[str, dict]:
    """Worst |log10(form / PSP)| of each part where PSP's part exceeds floor in magnitude, over the bench's reach
    at reverse bias, or over the forward rows. A form of the other sign counts as an infinite error."""
    rows = (sweep.vdb < 0) if forward else (sweep.vdb > 0) & (sweep.vdb <= BENCH_VDB + 1e-9)
    columns = np.abs(sweep.vgd) <= BENCH_VGD + 1e-9
    form, psp = form_parts(sweep, leakage), psp_parts(sweep)
    result = {}
    for name in names:
        want = psp[name][:, rows][:, :, columns]
        got = form[name][:, rows][:, :, columns]
        large = np.abs(want) > floor
        if not large.any():
            result[name] = {"points": 0, "worst_dec": None}
            continue
        ratio = got[large] / want[large]
        error = np.where(ratio > 0, np.abs(np.log10(np.where(ratio > 0, ratio, 1.0))), np.inf)
        result[name] = {"points": int(large.sum()), "worst_dec": float(np.max(error))}
    return result


# Records

def entry(sweep: PartSweep, leakage: Leakage, points: dict[str, int]) -> dict:
    return {
        "polarity": sweep.polarity,
        "temp_c": sweep.temp,
        "coefficients": leakage.to_dict(),
        "fit": {"length": sweep.length, "widths": sweep.widths.tolist(),
                "vgd": [float(sweep.vgd[0]), float(sweep.vgd[-1]), _step(sweep.vgd)],
                "vdb": [float(sweep.vdb[0]), float(sweep.vdb[-1]), _step(sweep.vdb)], "points": points},
        "errors": errors(sweep, leakage),
        "forward_errors": errors(sweep, leakage, forward=True),
        # Each junction component against PSP's however small, since at tt and ff none reaches 1 pA at
        # reverse bias.
        "component_errors": {"reverse": errors(sweep, leakage, floor=0.0, names=JUNCTION_COMPONENTS),
                             "forward": errors(sweep, leakage, forward=True, floor=0.0, names=JUNCTION_COMPONENTS)},
    }


def _step(axis: np.ndarray) -> float:
    return round(float(axis[1] - axis[0]), 9)
