import pytest

from caswing import files


def test_replacing_writes_whole_files(tmp_path):
    path = tmp_path / "table" / "thresholds.csv"
    files.write_text(path, "first\n")
    assert path.read_text() == "first\n"
    files.write_text(path, "second\n")
    assert path.read_text() == "second\n"
    assert sorted(p.name for p in path.parent.iterdir()) == ["thresholds.csv"]


@pytest.mark.parametrize("error", [KeyboardInterrupt, OSError])
def test_interrupted_write_leaves_the_old_file(tmp_path, error):
    path = tmp_path / "index.md"
    path.write_text("old\n")
    with pytest.raises(error):
        with files.replacing(path) as stream:
            stream.write("half")
            raise error()
    assert path.read_text() == "old\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["index.md"]
