import re
from pathlib import Path

from caswing.pending import BOUND_PREFIX, read_rows

TESTS = Path(__file__).parent
PENDING = TESTS.parent / "signoff" / "pending"


def keys_in_tests() -> set[str]:
    keys = set()
    for path in TESTS.glob("test_*.py"):
        keys |= set(re.findall(r'miss\(\s*"(miss:[^"]+)"', path.read_text()))
    return keys


def test_every_listed_case_stands_on_the_pending_list():
    rows = dict(read_rows(PENDING))
    assert keys_in_tests(), "no listed case found, so the scan is broken"
    missing = sorted(key for key in keys_in_tests() if key not in rows)
    assert not missing, f"listed in the tests but not in {PENDING.name}: {missing}"


def test_every_named_miss_row_has_its_case_or_part():
    # A named miss: row belongs to a test case that fails, or to a part that is not built yet. A bound row belongs
    # to a fit parameter near a bound, which `python -m caswing.pending --bounds` checks against the fit records.
    used = keys_in_tests()
    stray = [key for key, reason in read_rows(PENDING)
             if key.startswith("miss:") and "*" not in key and key not in used
             and not reason.startswith("not built yet") and not key.startswith(BOUND_PREFIX)]
    assert not stray, f"miss rows with no case in the tests: {stray}"
