import json
import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def replacing(path: Path, mode: str = "w", **options):
    # Write beside the target and rename, so that an interrupt leaves the old file or the new one.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".part")
    try:
        with os.fdopen(handle, mode, **options) as stream:
            yield stream
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_text(path: Path, text: str) -> None:
    with replacing(path) as stream:
        stream.write(text)


def read_json(path: Path, error: type[Exception], what: str, command: str):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as problem:
        raise error(f"{path}: cannot read ({problem.strerror}); run `{command}` first") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path}: not a {what} ({problem})") from None


def read_utf8(path: Path, error: type[Exception], what: str = "") -> str:
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as problem:
        raise error(f"{path}: cannot read{' ' + what if what else ''} ({problem.strerror})") from None
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as problem:
        line = raw.count(b"\n", 0, problem.start) + 1
        raise error(f"{path}: line {line}: byte 0x{raw[problem.start]:02x} is not UTF-8") from None
