import pytest


def miss(key: str, measured: str, strict: bool = True):
    # A case that fails stays in as a strict xfail, listed under the same key in signoff/pending, so that
    # it turns red once it passes and its row must go. A case that fails on one host and passes on another is
    # listed without strict, and its row says so.
    return pytest.mark.xfail(strict=strict, reason=f"{key}: {measured}")
