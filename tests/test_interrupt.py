import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from caswing.lock import hold

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"

# A stand-in ngspice that runs until it is terminated and leaves a mark in its run folder when it starts
# and when it is terminated.
SLOW_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program (test stand-in)"; exit 0; fi
trap 'echo $$ > terminated; exit 143' TERM
echo $$ > started
sleep 120 &
wait
"""


def default_interrupt():
    # A shell that starts pytest in the background ignores SIGINT for it, and caswing would inherit that.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


@pytest.mark.parametrize("stop, status, word", [(signal.SIGINT, 130, "interrupted"), (signal.SIGTERM, 143, "terminated")])
def test_interrupt_ends_the_runs(tmp_path, stop, status, word):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text(SLOW_NGSPICE)
    (bin_folder / "ngspice").chmod(0o755)
    build = tmp_path / "build"
    env = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}")
    process = subprocess.Popen([sys.executable, "-m", "caswing", "run", "--plan", str(SMALL), "--build", str(build),
                                "--jobs", "2"], env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=default_interrupt)
    started = []
    try:
        for _ in range(1200):
            started = sorted(build.glob("runs/*/started"))
            if len(started) == 2:
                break
            assert process.poll() is None, process.communicate()
            time.sleep(0.05)
        assert len(started) == 2

        process.send_signal(stop)
        out, err = process.communicate()
    finally:
        for mark in started:
            try:
                os.killpg(int(mark.read_text()), signal.SIGKILL)
            except ProcessLookupError:
                pass
        if process.poll() is None:
            process.kill()
            process.communicate()

    assert process.returncode == status
    assert err.splitlines()[-1] == f"caswing: {word}"
    assert err.count(f"caswing: {word}") == 1 and "Traceback" not in err
    assert (build / "run.log").read_text().splitlines()[-1] == f"caswing: {word}"

    # Every ngspice run was terminated, and caswing waited for it.
    for mark in started:
        pid = int(mark.read_text())
        assert (mark.parent / "terminated").read_text() == mark.read_text()
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            pass
        else:
            raise AssertionError(f"ngspice stand-in {pid} still runs")

    # Nothing half-written, nothing cached, and the build folder is free again.
    assert [path for path in build.rglob("*") if ".part" in path.name] == []
    assert list((build / "cache").iterdir()) == []
    assert not (build / "sweeps").exists()
    with hold(build, "caswing run"):
        pass
