import fcntl
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from caswing.cli import hold_kernels

# Tests call caswing in this process and compare what it writes with the session build's subprocess, so numpy
# takes the same kernels and one thread here. This must run before numpy loads.
hold_kernels()

SMALL = str(Path(__file__).parent / "cases" / "plan_small.toml")


def session_folder(tmp_path_factory) -> Path:
    # Each pytest-xdist worker has a temporary folder of its own inside the session's.
    base = tmp_path_factory.getbasetemp()
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


@pytest.fixture(scope="session")
def small_run(tmp_path_factory):
    # A whole caswing run of the small plan, from a folder that is not the project's root, with the default build
    # folder. Under pytest-xdist the first worker to need it makes it while the others wait on the lock, and each
    # reads its status and output from run.json.
    folder = session_folder(tmp_path_factory) / "small"
    command = [sys.executable, "-m", "caswing", "run", "--plan", SMALL, "--jobs", "2"]
    saved = folder / "run.json"
    folder.mkdir(exist_ok=True)
    with open(folder.parent / "small.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not saved.exists():
            run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            part = saved.with_name(saved.name + ".part")
            part.write_text(json.dumps({"status": run.returncode, "out": run.stdout, "err": run.stderr}))
            part.rename(saved)
        result = json.loads(saved.read_text())
    return folder, subprocess.CompletedProcess(command, result["status"], result["out"], result["err"])


@pytest.fixture(scope="session")
def small_build(small_run):
    # Every stage's outputs, records and cache, shared by the whole session. No test writes into it: a test
    # that changes its files or may add to its cache works on a copy.
    folder, run = small_run
    assert run.returncode == 0, run.stderr
    return folder / "build"


@pytest.fixture
def error_line(capsys):
    def read() -> str:
        error = capsys.readouterr().err
        assert error.startswith("caswing: error: ") and error.endswith("\n") and error.count("\n") == 1, error
        return error.removeprefix("caswing: error: ").rstrip("\n")
    return read
