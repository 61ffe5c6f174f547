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


# The project's pending list, beside the package, so that a run from another folder reads the same list
PROJECT_PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

# The locked list's pattern row, under which the project names each range that misses.
RANGE_PATTERN = "range:*"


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


def _records(folder: Path, kind: str, command: str) -> list[Path]:
    if not folder.is_dir():
        raise PendingError(f"{folder}: no {kind} folder; run {command} first")
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise PendingError(f"{folder}: no {kind} record (*.json); run {command} first")
    return paths


def fit_ranges(folder: Path) -> list:
    """Every device range judged in the fit records (*.json) of a folder; a missing or garbled record raises."""
    # The fit and judging modules load lmfit and numpy, which the bench check does without.
    from caswing import fit, judge

    ranges = []
    for path in _records(folder, "fit", "`caswing fit`"):
        try:
            data = fit.read_record(path)
        except fit.FitError as error:
            raise PendingError(str(error)) from None
        corner = data.get("corner")
        for name in data["devices"]:
            try:
                judgement = fit.read_entry(path, data, name, corner).judgement
            except (fit.FitError, judge.JudgeError) as error:
                raise PendingError(str(error)) from None
            ranges += judgement.ranges
    return ranges


def devices_ranges(folder: Path) -> list:
    """Every device range judged in the devices records (*.json) of a folder; a missing or garbled record raises."""
    from caswing import devices

    ranges = []
    for path in _records(folder, "devices", "`caswing run` or `caswing bench devices`"):
        try:
            record = devices.read_record(path)
        except devices.DevicesError as error:
            raise PendingError(str(error)) from None
        for result in record.devices.values():
            ranges += result.judgement.ranges
    return ranges


def range_violations(rows: list[tuple[str, str]], ranges: list) -> list[str]:
    """Ranges that miss without a named row, and named range rows of ranges that do not miss."""
    from caswing.judge import MEETS, MISSES

    named = sorted({key for key, _ in rows if key.startswith("range:") and key != RANGE_PATTERN})
    judged = {one.key(): one for one in ranges}
    missing = sorted(one.key() for one in ranges if one.status == MISSES)
    found = [f"{key} misses and is not on the pending list ({judged[key].text()})"
             for key in missing if key not in named]
    for key in named:
        if key not in judged:
            found.append(f"{key} stands pending, but no record judges that range")
        elif judged[key].status == MEETS:
            found.append(f"{key} stands pending, but the range meets its bound ({judged[key].text()})")
        elif judged[key].status != MISSES:
            found.append(f"{key} stands pending, but the range has {judged[key].text()}")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m caswing.pending")
    parser.add_argument("config", type=Path)
    parser.add_argument("pending", type=Path)
    checked = parser.add_mutually_exclusive_group()
    checked.add_argument("--fit", type=Path, metavar="FOLDER",
                         help="also check the range rows against the fit records (*.json) in FOLDER")
    checked.add_argument("--devices", type=Path, metavar="FOLDER",
                         help="also check the range rows against the compiled model's devices records (*.json) "
                              "in FOLDER")
    arguments = parser.parse_args(argv)
    folder = arguments.devices if arguments.devices is not None else arguments.fit
    try:
        rows = read_rows(arguments.pending)
        found = violations(rows, defined_benches(arguments.config))
        ranges = None
        if arguments.devices is not None:
            ranges = devices_ranges(arguments.devices)
        elif arguments.fit is not None:
            ranges = fit_ranges(arguments.fit)
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 2
    if ranges is not None:
        found += range_violations(rows, ranges)
    for line in found:
        print(f"pending: {line}", file=sys.stderr)
    if found:
        return 1
    print("pending: no accuracy row stands pending while its bench is defined")
    if ranges is not None:
        misses = sum(one.status == "misses" for one in ranges)
        print(f"pending: each of the {misses} ranges that miss, of {len(ranges)} judged in {folder}, stands "
              "on the pending list by name, and no named range row is stale")
    return 0


if __name__ == "__main__":
    sys.exit(main())
