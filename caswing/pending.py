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

# Rows of fit parameters that ended near a bound, under the locked list's pattern row miss:*
BOUND_PREFIX = "miss:bound/"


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


def fit_bounds(folder: Path) -> dict[str, str]:
    """Every fit parameter that ended near a bound in the fit records (*.json) of a folder, by its row's key, with
    what the row says of it; a missing or garbled record raises."""
    from caswing import fit, judge

    found = {}
    for path in _records(folder, "fit", "`caswing fit`"):
        try:
            data = fit.read_record(path)
            corner = data.get("corner")
            for name in data["devices"]:
                for one in fit.read_entry(path, data, name, corner).bounds:
                    found[f"{BOUND_PREFIX}{name}/{corner}/{one.name}"] = (
                        f"{one.name} = {one.value:.6g} ends {one.distance:.3g} of its span from the bounds "
                        f"{one.low:g} to {one.high:g}")
        except (fit.FitError, judge.JudgeError) as error:
            raise PendingError(str(error)) from None
    return found


def bound_violations(rows: list[tuple[str, str]], bounds: dict[str, str]) -> list[str]:
    """Parameters near a bound without a named row, and bound rows of parameters that are not near one."""
    named = sorted(key for key, _ in rows if key.startswith(BOUND_PREFIX))
    found = [f"{key} is not on the pending list ({bounds[key]})" for key in sorted(bounds) if key not in named]
    found += [f"{key} stands pending, but no fit record has that parameter near a bound" for key in named
              if key not in bounds]
    return found


def range_violations(rows: list[tuple[str, str]], ranges: list) -> list[str]:
    """Ranges that miss or lie within the agreement tolerance of their bound without a named row, and stale rows."""
    from caswing.judge import AGREEMENT, MISSES, NOT_JUDGED, UNITS, guard_band

    named = sorted({key for key, _ in rows if key.startswith("range:") and key != RANGE_PATTERN})
    judged = {one.key(): one for one in ranges}

    # Ranges that must stand
    found = []
    for key in sorted(one.key() for one in ranges if guard_band(one)[0]):
        if key in named:
            continue
        one = judged[key]
        if one.status == MISSES:
            found.append(f"{key} misses and is not on the pending list ({one.text()})")
        else:
            within = f"{AGREEMENT[one.region]:g}{UNITS[one.region]}"
            found.append(f"{key} lies within {within} of its bound and is not on the pending list ({one.text()})")

    # Stale rows
    for key in named:
        one = judged.get(key)
        if one is None:
            found.append(f"{key} stands pending, but no record judges that range")
        elif one.status == NOT_JUDGED:
            found.append(f"{key} stands pending, but the range has {one.text()}")
        elif guard_band(one)[1]:
            inside = f"{2 * AGREEMENT[one.region]:g}{UNITS[one.region]}"
            found.append(f"{key} stands pending, but the range lies more than {inside} inside its bound "
                         f"({one.text()})")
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
    parser.add_argument("--bounds", type=Path, metavar="FOLDER",
                        help="also check the bound rows against the parameters near a bound in the fit records "
                             "(*.json) in FOLDER")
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
        bounds = fit_bounds(arguments.bounds) if arguments.bounds is not None else None
    except PendingError as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 2
    if ranges is not None:
        found += range_violations(rows, ranges)
    if bounds is not None:
        found += bound_violations(rows, bounds)
    for line in found:
        print(f"pending: {line}", file=sys.stderr)
    if found:
        return 1
    print("pending: no accuracy row stands pending while its bench is defined")
    if ranges is not None:
        from caswing.judge import guard_band

        listed = sum(guard_band(one)[0] for one in ranges)
        print(f"pending: each of the {listed} ranges that miss or lie within the agreement tolerance of their "
              f"bound, of {len(ranges)} judged in {folder}, stands on the pending list by name, and no named range "
              "row is stale")
    if bounds is not None:
        print(f"pending: each of the {len(bounds)} fit parameters near a bound in {arguments.bounds} stands on the "
              "pending list by name, and no bound row is stale")
    return 0


if __name__ == "__main__":
    sys.exit(main())
