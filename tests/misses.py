import pytest


def miss(key: str, measured: str):
    # A case that fails stays in as a strict xfail, listed under the same key in signoff/pending, so that
    # it turns red once it passes and its row must go.
    return pytest.mark.xfail(strict=True, reason=f"{key}: {measured}")
