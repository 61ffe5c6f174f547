import csv
import json
from pathlib import Path

import numpy as np

from caswing import fit, judge, model
from caswing.plan import Corner

POINTS = Path(__file__).parent / "cases" / "held_out_points.csv"
FIT_LENGTHS = (0.13, 0.35, 1.0)
CORNER = Corner("tt", "mos_tt", 25.0, 1.2)
DEVICE = "sg13_lv_nmos"

# The parameter whose standard error lmfit did not give in the hand-made record
NO_STDERR = "a2"

# One pass and one parameter near a bound of the hand-made record
PASS = {"name": "cells' length pass", "evaluations": 321, "iterations": 40,
        "ended": "`ftol` termination condition is satisfied."}
BOUND = {"name": "a2", "value": 19.99, "low": -20.0, "high": 20.0, "distance": 0.00025}


def read_points(path: Path = POINTS) -> tuple[fit.Points, np.ndarray]:
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    numbers = {name: np.array([float(row[name]) for row in rows])
               for name in ("length", "width", "vgs", "vds", "vsb", "threshold", "id_psp")}
    held = {name: np.array([name in row["classes"].split() for row in rows]) for name in fit.CLASSES}
    points = fit.Points(kind=np.array([row["kind"] for row in rows]), length=numbers["length"],
                        width=numbers["width"], vgs=numbers["vgs"], vds=numbers["vds"], vsb=numbers["vsb"],
                        current=numbers["id_psp"], threshold=numbers["threshold"], held=held)
    return points, np.array([float(row["id_model"]) for row in rows])


def held_out(device: str = DEVICE, corner: str = CORNER.name) -> judge.HeldOut:
    points, current = read_points()
    return judge.HeldOut(device, corner, points, current)


def judgement(device: str = DEVICE, corner: str = CORNER.name) -> judge.Judgement:
    return judge.judge(held_out(device, corner), FIT_LENGTHS)


def entry(device: str = DEVICE, corner: str = CORNER.name) -> dict:
    """A device entry of a fit record with made-up parameters and the judgement of the hand-made points."""
    parameters = {}
    for index, name in enumerate(model.SCALARS):
        source, about = model.describe(name)
        parameters[name] = {"value": 0.5 + index, "stderr": None if name == NO_STDERR else 0.001 * (index + 1),
                            "source": source, "about": about}
    knots = {"vth0": [{"value": value, "stderr": 2e-4} for value in (0.46, 0.44, 0.43)],
             "kp": [{"value": value, "stderr": None} for value in (1.1e-4, 1.3e-4, 1.4e-4)],
             "ndrain": [{"value": value, "stderr": None} for value in (-0.04, -0.04, -0.03)],
             "dibl": [{"value": value, "stderr": 3e-3} for value in (0.02, 0.02, -0.01)]}
    return {"device": device, "polarity": "n", "temp_c": 25.0, "lengths": list(FIT_LENGTHS), "parameters": parameters,
            "knots": knots, "curves": [],
            "fit": {"points": 1234, "evaluations": 321, "message": "`ftol` termination condition is satisfied.",
                    "passes": [dict(PASS)], "bounds": [dict(BOUND)], "residuals": {}},
            "judgement": judgement(device, corner).to_dict(),
            "output_fall": {"fall": 0.0, "width": None, "vsb": None, "vgs": None, "vds": None}}


def record(devices: dict, corner: Corner = CORNER) -> dict:
    return {"corner": corner.name, "section": corner.section, "temp_c": corner.temp, "devices": devices}


def write(path: Path, data: dict) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path
