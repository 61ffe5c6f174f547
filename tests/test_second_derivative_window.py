import numpy as np
import pytest

from caswing import plan as plan_module
from caswing.kit import find_kit
from caswing.selection import select
from caswing.stages import sweep as sweep_stage
from caswing.sweep import Sweep
from caswing.threshold import WINDOW, constant_current, second_derivative


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    plan = plan_module.load()
    build = tmp_path_factory.mktemp("build")
    paths = sweep_stage.run(plan, build, select(plan, find_kit(name=plan.kit), corners=["tt"]), kinds=("transfer",),
                            capacitance=False)
    return [Sweep.load(path) for path in paths]


def test_second_derivative_peak_stays_in_the_window(sweeps):
    # The second-derivative threshold against the constant-current one, for every length of the shipped plan
    # at tt. A length where the tallest peak of d2Id/dVg2 over the whole sweep leaves the 150 mV window, or
    # where the method lands off that peak, shows up here by name. Run with -s to print the table.
    lines = ["device L (um) CC (V) tallest peak (V) method (V) method - CC (mV)"]
    outside = []
    for sweep in sweeps:
        for index, length in enumerate(sweep.lengths):
            vg, id = sweep.curve(length)
            w_over_l = sweep.widths[index] / length
            centre = constant_current(vg, id, sweep.vd[0], w_over_l)
            curvature = np.gradient(np.gradient(id, vg), vg)
            peak = float(vg[np.argmax(curvature)])
            method = second_derivative(vg, id, sweep.vd[0], w_over_l)
            lines.append(f"{sweep.device} {length:g} {centre:.4f} {peak:.4f} {method:.4f} "
                         f"{(method - centre) * 1e3:.1f}")
            if abs(peak - centre) > WINDOW or abs(method - peak) > vg[1] - vg[0]:
                outside.append(f"{sweep.device} L {length:g} um")
    table = "\n".join(lines)
    print(table)
    assert not outside, f"second-derivative peak outside the window or missed at {', '.join(outside)}\n{table}"
