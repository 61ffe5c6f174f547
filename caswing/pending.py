import argparse
import re
import sys
import tomllib
from pathlib import Path

# An accuracy gate never stands pending while its bench exists (design review R3). A playback
# cell that misses stays pending by name until it passes, so only the pattern row is refused there.
BANNED_WHILE_DEFINED = {
    "devices": re.compile(r"^[^:]+:spec:devices_"),
    "paths": re.compile(r"^[^:]+:spec:paths_"),
    "playback": re.compile(r"^[^:]+:spec:playback_\*"),
}


class PendingError(Exception):
    pass


def read_rows(path: Path) -> list[tuple[str, str]]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PendingError(f"{path}: cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row needs a KEY with a colon and a reason: {line!r}")
        rows.append((parts[0], parts[1]))
    return rows


def defined_benches(config: Path, seen: set | None = None) -> set[str]:
    seen = seen if seen is not None else set()
    if config.resolve() in seen:
        raise PendingError(f"{config}: included twice")
    seen.add(config.resolve())
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise PendingError(f"{config}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{config}: {error}") from None
    names = {str(bench.get("name", "")) for bench in data.get("bench", [])}
    if "" in names:
        raise PendingError(f"{config}: a [[bench]] has no name")
    included = data.get("include", [])
    for entry in [included] if isinstance(included, str) else included:
        names |= defined_benches(Path(entry), seen)
    return names


def violations(rows: list[tuple[str, str]], benches: set[str]) -> list[str]:
    found = []
    for key, reason in rows:
        for bench, pattern in BANNED_WHILE_DEFINED.items():
            if bench in benches and pattern.match(key):
                found.append(f"{key} stands pending while the bench '{bench}' is defined ({reason})")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m caswing.pending")
    parser.add_argument("config", type=Path)
    parser.add_argument("pending", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found = violations(read_rows(arguments.pending), defined_benches(arguments.config))
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"pending: {line}", file=sys.stderr)
    if found:
        return 1
    print("pending: no accuracy row stands pending while its bench is defined")
    return 0


if __name__ == "__main__":
    sys.exit(main())
