import os
from pathlib import Path

import pytest

# Tests run beside other work on the machine, and the fits' linear algebra runs best on one thread each.
# This must be set before numpy loads.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from caswing.cli import main

SMALL = str(Path(__file__).parent / "cases" / "plan_small.toml")


@pytest.fixture(scope="package")
def small_build(tmp_path_factory):
    # One real run of the small plan; tests that damage its files work on copies.
    build = tmp_path_factory.mktemp("small") / "build"
    assert main(["sweep", "--plan", SMALL, "--build", str(build), "--jobs", "2"]) == 0
    assert main(["leakage", "--plan", SMALL, "--build", str(build), "--jobs", "2"]) == 0
    assert main(["extract", "--plan", SMALL, "--build", str(build)]) == 0
    assert main(["bench", "level3", "--plan", SMALL, "--build", str(build), "--jobs", "2"]) == 0
    assert main(["bench", "sections", "--plan", SMALL, "--build", str(build), "--jobs", "2"]) == 0
    return build


@pytest.fixture
def error_line(capsys):
    def read() -> str:
        error = capsys.readouterr().err
        assert error.startswith("caswing: error: ") and error.endswith("\n") and error.count("\n") == 1, error
        return error.removeprefix("caswing: error: ").rstrip("\n")
    return read
