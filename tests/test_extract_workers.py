import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from caswing import extract
from caswing import plan as plan_module
from caswing.kit import find_kit
from caswing.selection import select
from caswing.stages import extract as extract_stage
from caswing.sweep import Sweep

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "plan_small.toml"


def saved_sweep() -> Sweep:
    # The saved NMOS transfer curves at 0.13 and 10 um as a sweep of two devices at one drain bias
    lines = [line for line in (CASES / "tt_25c_vd50m_reference_curves.csv").read_text().splitlines()
             if line and not line.startswith("#")]
    names = lines[0].split(",")
    table = np.array([line.split(",") for line in lines[1:]], dtype=float)
    current = np.stack([table[:, names.index(name)] for name in ("nmos_transfer_l0.13", "nmos_transfer_l10")])
    current = current[:, None, None, :]
    return Sweep(
        kind="transfer", device="sg13_lv_nmos", polarity="n", corner="tt", section="mos_tt", temp=25.0,
        vg=table[:, 0], vd=np.array([0.05]), vsb=np.zeros(1), lengths=np.array([0.13, 10.0]),
        widths=np.ones(2), held_out=np.array([False, True]), vd_held_out=np.zeros(1, bool),
        vsb_held_out=np.zeros(1, bool), id=current, vth_psp=np.full_like(current, 0.45))


def test_no_workers_refused():
    with pytest.raises(ValueError, match="workers must be at least 1, got 0"):
        extract.extract_sweeps([saved_sweep()], workers=0)


@pytest.mark.parametrize("late, early", [(0.13, 10.0), (10.0, 0.13)])
def test_rows_keep_the_plan_order_whatever_finishes_first(tmp_path, monkeypatch, late, early):
    # The late device's curve is not begun before the early one's is done, so on two workers the early job
    # finishes first. A job that waits 60 s for the other fails the test instead of hanging it.
    sweep = saved_sweep()
    alone = extract.extract_sweeps([sweep], workers=1)
    real = extract._extract_curve
    done = tmp_path / "early-done"

    def stand_in(part, index, body, held_out):
        length = float(part.lengths[index])
        if length == late:
            for _ in range(600):
                if done.exists():
                    break
                time.sleep(0.1)
            else:
                raise RuntimeError(f"the curve at L {early:g} um never finished")
        row = real(part, index, body, held_out)
        if length == early:
            done.touch()
        return row

    monkeypatch.setattr(extract, "_extract_curve", stand_in)
    assert extract.extract_sweeps([sweep], workers=2) == alone
    assert [row["length_um"] for row in alone[0]] == ["0.13", "10"]
    assert alone[0][0]["integral_function_v"] != extract.FAILED


def test_one_and_two_workers_write_the_same_tables(small_build, tmp_path):
    plan = plan_module.load(SMALL)
    selection = select(plan, find_kit(name=plan.kit))
    tables = {}
    for workers in (1, 2):
        build = tmp_path / f"workers-{workers}"
        shutil.copytree(small_build / "sweeps", build / "sweeps")
        extract_stage.run(plan, build, selection, workers=workers)
        tables[workers] = {path.name: path.read_bytes() for path in sorted((build / "extract").glob("thresholds-*"))}
    assert len(tables[1]) == 26
    assert tables[1] == tables[2]
