import sys
from contextlib import contextmanager
from pathlib import Path

from caswing import files

PROGRESS_NAME = "progress.txt"

_log = None
_heard: list[str] | None = None


def say(text: str, error: bool = False) -> None:
    print(text, file=sys.stderr if error else sys.stdout, flush=True)
    if _log is not None:
        _log.write(text + "\n")
        _log.flush()
    if _heard is not None and not error:
        _heard.append(text)


@contextmanager
def listening():
    """The lines said on stdout inside the block, such as a bench's figures, for its stage record."""
    global _heard
    previous, _heard = _heard, []
    try:
        yield _heard
    finally:
        _heard = previous


@contextmanager
def run_log(path: Path | None):
    global _log
    if path is None:
        yield
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        _log = stream
        try:
            yield
        finally:
            _log = None


def reset_progress(build: Path) -> None:
    (Path(build) / PROGRESS_NAME).unlink(missing_ok=True)


class Progress:
    def __init__(self, build: Path, stage: str, total: int, show: bool):
        self.path = Path(build) / PROGRESS_NAME
        self.stage = stage
        self.total = total
        self.show = show
        self.done = self.cached = self.failed = 0

    def line(self) -> str:
        return f"{self.stage}: decks {self.done} done, {self.cached} cached, {self.failed} failed of {self.total}"

    def update(self) -> None:
        line = self.line()
        if self.show:
            # A carriage return only on a terminal; in a file the lines would run together.
            sys.stderr.write("\r" + line if sys.stderr.isatty() else line + "\n")
            sys.stderr.flush()
            if _log is not None:
                _log.write(line + "\n")
                _log.flush()

        # One line a stage, in the order the stages ran
        lines = self.path.read_text().splitlines() if self.path.exists() else []
        prefix = f"{self.stage}: "
        if any(old.startswith(prefix) for old in lines):
            lines = [line if old.startswith(prefix) else old for old in lines]
        else:
            lines.append(line)
        files.write_text(self.path, "\n".join(lines) + "\n")

    def close(self) -> None:
        if self.show and sys.stderr.isatty():
            sys.stderr.write("\n")
            sys.stderr.flush()
