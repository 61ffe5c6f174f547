import datetime
import fcntl
import os
from contextlib import contextmanager
from pathlib import Path

LOCK_NAME = "caswing.lock"


class LockError(Exception):
    pass


@contextmanager
def hold(build: Path, command: str):
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    path = build / LOCK_NAME

    # Open without truncating, so that a refused run leaves the holder's line in place.
    stream = open(path, "a+")
    try:
        fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        stream.seek(0)
        holder = stream.read().strip() or "a caswing that has not written its name yet"
        stream.close()
        raise LockError(f"{build}: in use by {holder}") from None

    try:
        started = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M:%S %Z")
        stream.seek(0)
        stream.truncate()
        stream.write(f"pid {os.getpid()} ({command}), started {started}\n")
        stream.flush()
        yield path
    finally:
        # Empty the file but keep it. A run that opened it before an unlink would lock the old file while the
        # next run locks a new one.
        stream.seek(0)
        stream.truncate()
        stream.close()
