import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from caswing.cli import main
from caswing.lock import LockError, hold

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"

HOLDER = """
import sys
from pathlib import Path
from caswing.lock import hold
with hold(Path(sys.argv[1]), "caswing sweep --build held"):
    (Path(sys.argv[1]) / "ready").write_text("")
    sys.stdin.read()
"""


def wait_for(path: Path, process: subprocess.Popen) -> None:
    for _ in range(600):
        if path.exists():
            return
        assert process.poll() is None, process.stderr.read()
        time.sleep(0.05)
    raise AssertionError(f"{path} never appeared")


def start_holder(build: Path) -> subprocess.Popen:
    build.mkdir(parents=True, exist_ok=True)
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(build)], stdin=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    wait_for(build / "ready", process)
    return process


@pytest.mark.parametrize("command", [["run"], ["sweep"], ["extract"], ["report"], ["bench", "level3"]])
def test_every_command_stops_on_a_held_build(tmp_path, capsys, command):
    build = tmp_path / "build"
    with hold(build, "caswing run --plan held.toml"):
        assert main([*command, "--plan", str(SMALL), "--build", str(build)]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"caswing: error: {build}: in use by pid {os.getpid()} (caswing run --plan held.toml), "
                          "started ")
    assert err.count("\n") == 1
    assert sorted(path.name for path in build.iterdir()) == ["caswing.lock"]


def test_second_process_stops_at_once(tmp_path):
    build = tmp_path / "build"
    with hold(build, "caswing run"):
        (build / "run.log").write_text("sweep: decks 1 done, 0 cached, 0 failed of 2\n")
        run = subprocess.run([sys.executable, "-m", "caswing", "run", "--plan", str(SMALL), "--build", str(build)],
                             capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stderr.startswith(f"caswing: error: {build}: in use by pid {os.getpid()} (caswing run), started ")
    assert run.stderr.count("\n") == 1
    assert (build / "run.log").read_text() == "sweep: decks 1 done, 0 cached, 0 failed of 2\n"


def test_lock_held_by_another_process(tmp_path):
    build = tmp_path / "build"
    holder = start_holder(build)
    try:
        with pytest.raises(LockError, match=rf"in use by pid {holder.pid} \(caswing sweep --build held\), started"):
            with hold(build, "caswing run"):
                pass
    finally:
        holder.communicate("")
    assert holder.returncode == 0
    with hold(build, "caswing run"):
        pass


def test_stale_lock_does_not_block(tmp_path):
    build = tmp_path / "build"
    holder = start_holder(build)
    holder.send_signal(signal.SIGKILL)
    holder.communicate()
    assert (build / "caswing.lock").read_text().startswith(f"pid {holder.pid} ")
    with hold(build, "caswing run"):
        assert (build / "caswing.lock").read_text().startswith(f"pid {os.getpid()} (caswing run), started ")
    assert (build / "caswing.lock").read_text() == ""


def test_lock_released_after_a_failed_command(tmp_path, capsys):
    build = tmp_path / "build"
    assert main(["sweep", "--plan", str(SMALL), "--build", str(build), "--corner", "sf"]) == 1
    assert "no corner sf" in capsys.readouterr().err
    with hold(build, "caswing run"):
        pass
