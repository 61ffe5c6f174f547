import pytest

from caswing.pending import PendingError, defined_benches, main, read_rows, violations


def write(path, text):
    path.write_text(text)
    return path


def test_devices_row_refused_while_bench_defined():
    rows = [("caswing:spec:devices_*", "not built yet")]
    assert violations(rows, {"devices"})
    assert not violations(rows, {"level3"})


def test_paths_row_refused_while_bench_defined():
    rows = [("caswing:spec:paths_worst", "not built yet")]
    assert violations(rows, {"paths"})
    assert not violations(rows, set())


def test_playback_pattern_refused_named_cell_kept():
    pattern = [("caswing:spec:playback_*", "not built yet")]
    named = [("caswing:spec:playback_a21oi_1_delay", "1.04 at ss")]
    assert violations(pattern, {"playback"})
    assert not violations(named, {"playback"})


def test_other_rows_pass():
    rows = [("caswing:spec:sections_order", "not built yet"), ("miss:case", "shows x")]
    assert not violations(rows, {"devices", "paths", "playback", "sections"})


def test_garbled_row_fails(tmp_path):
    with pytest.raises(PendingError, match="pending:2"):
        read_rows(write(tmp_path / "pending", "# open items\nnoreasonhere\n"))
    with pytest.raises(PendingError, match="colon"):
        read_rows(write(tmp_path / "pending", "nokey reason\n"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(PendingError, match="cannot read"):
        read_rows(tmp_path / "absent")
    with pytest.raises(PendingError, match="cannot read"):
        defined_benches(tmp_path / "absent.toml")


def test_benches_read_through_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "limits.toml", '[[bench]]\nname = "paths"\ncommand = "x"\n')
    write(tmp_path / "main.toml", 'include = "limits.toml"\n[[bench]]\nname = "level3"\ncommand = "y"\n')
    assert defined_benches(tmp_path / "main.toml") == {"paths", "level3"}


def test_command_exit_codes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "c.toml", '[[bench]]\nname = "devices"\ncommand = "x"\n')
    write(tmp_path / "ok", "caswing:spec:level3_*   not built yet\n")
    write(tmp_path / "bad", "caswing:spec:devices_*   not built yet\n")
    write(tmp_path / "garbled", "caswing:spec:devices_*\n")
    assert main(["c.toml", "ok"]) == 0
    assert main(["c.toml", "bad"]) == 1
    assert main(["c.toml", "garbled"]) == 2
