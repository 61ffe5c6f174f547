import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from caswing import judge
from misses import miss

ROOT = Path(__file__).parent.parent
SMALL = str(ROOT / "tests" / "cases" / "plan_small.toml")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Each planted fault of the emitted model, the bench figure that must catch it, and its bound
FAULTS = {
    "threshold_mv_as_v": ("nmos_above_pct", judge.BOUND_ABOVE_PCT),
    "swing_terms_swapped": ("nmos_below_dec", judge.BOUND_BELOW_DEC),
}


def figures(text: str) -> dict[str, float]:
    found = dict(match.groups() for match in map(FIGURE.match, text.splitlines()) if match)
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def clean(small_build, tmp_path_factory):
    # The fits, cards and compiled module of the session's run, made on the unpatched source
    build = tmp_path_factory.mktemp("faults") / "build"
    shutil.copytree(small_build, build)
    return build


def bench(root: Path, build: Path, *commands: list[str]) -> str:
    # python -m runs the package of the folder it starts in, so a patched copy runs its own source.
    output = ""
    for words in commands:
        done = subprocess.run([sys.executable, "-m", "caswing", *words, "--plan", SMALL, "--build", str(build),
                               "--corner", "tt", "--jobs", "2"], cwd=root, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        output += done.stdout
    return output


# signoff counts a fault as caught only where its row passes without the fault and fails with it.
@pytest.mark.parametrize("fault", [
    pytest.param("threshold_mv_as_v", marks=miss(
        "miss:fault_threshold_mv_as_v",
        "on the test plan the unpatched compiled model already misses nmos_above_pct (89.27% at tt), since its two "
        "fit lengths leave the held-out 0.5 um far off and no range row of the test plan is pending, so the test "
        "can catch nothing; on the shipped plan signoff catches the fault (4.33% unpatched, 100.0006% patched at "
        "tt)")),
    pytest.param("swing_terms_swapped", marks=miss(
        "miss:fault_swing_terms_swapped",
        "on the test plan the unpatched compiled model already misses nmos_below_dec (1.097 decade at tt), since its "
        "two fit lengths leave the held-out 0.5 um far off and no range row of the test plan is pending, so the "
        "test can catch nothing; on the shipped plan signoff catches the fault (0.0398 decade unpatched, 6.56 "
        "decades patched at tt)")),
])
def test_fault_is_caught_by_the_devices_bench(fault, clean, tmp_path):
    name, bound = FAULTS[fault]
    before = figures(bench(ROOT, clean, ["bench", "devices"]))

    # A copy of the source with the patch, run on a copy of the build
    copy = tmp_path / "project"
    for folder in ("caswing", "veriloga", "signoff", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-s", "-i", str(copy / "tests" / "faults" / f"{fault}.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    build = tmp_path / "build"
    shutil.copytree(clean, build, ignore=shutil.ignore_patterns("runs"))
    after = figures(bench(copy, build, ["emit"], ["bench", "devices"]))

    assert after[name] > bound
    assert before[name] <= bound
