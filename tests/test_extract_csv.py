import csv
import io
import re
import shutil
from pathlib import Path

import pytest

from caswing import plan as plan_module
from caswing.cli import main
from caswing.extract import TableError, read_csv
from caswing.kit import find_kit
from caswing.sweep import grid

SMALL = str(Path(__file__).parent / "cases" / "plan_small.toml")
NMOS = "thresholds-transfer-sg13_lv_nmos-tt-25.csv"
PMOS = "thresholds-transfer-sg13_lv_pmos-tt-25.csv"


@pytest.fixture
def build(small_build, tmp_path):
    build = tmp_path / "build"
    shutil.copytree(small_build / "sweeps", build / "sweeps")
    shutil.copytree(small_build / "extract", build / "extract")
    shutil.copytree(small_build / "bench", build / "bench")
    shutil.copytree(small_build / "leakage", build / "leakage")
    return build


@pytest.fixture
def nmos(build):
    return build / "extract" / NMOS


def read_nmos(path):
    plan = plan_module.load(SMALL)
    corner = plan_module.corners(plan, find_kit(name=plan.kit))[0]
    return read_csv(path, grid(plan, "transfer"), plan.devices[0], corner)


def text_of(path) -> str:
    return path.read_bytes().decode()


def table(path) -> list[list[str]]:
    return list(csv.reader(io.StringIO(text_of(path), newline="")))


def write_table(path, rows):
    out = io.StringIO(newline="")
    csv.writer(out).writerows(rows)
    path.write_bytes(out.getvalue().encode())


def edit(path, line, column, value):
    rows = table(path)
    rows[line - 1][rows[0].index(column)] = value
    write_table(path, rows)


def test_good_file_passes(nmos):
    rows = read_nmos(nmos)
    assert [row["length_um"] for row in rows] == ["0.13", "0.5", "1"]
    assert [row["held_out"] for row in rows] == ["no", "yes", "no"]
    assert {row["device"] for row in rows} == {"sg13_lv_nmos"}


def test_report_of_good_files(build, small_build, capsys):
    # The fits and the devices bench come from the session's run.
    shutil.copytree(small_build / "fit", build / "fit")
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 0
    assert "report:" in capsys.readouterr().out
    # The three sign-off corners and ff and ss again at 25 C, two devices, three lengths
    assert len(table(build / "report" / "thresholds-transfer.csv")) == 1 + 5 * 2 * 3


def test_cut_at_700_bytes(nmos):
    data = nmos.read_bytes()
    assert len(data) > 700
    nmos.write_bytes(data[:700])
    last = data[:700].count(b"\n") + 1
    with pytest.raises(TableError, match=rf"{NMOS}: line {last}: no line end, the file is cut short"):
        read_nmos(nmos)


def test_cut_after_a_field_of_55(nmos):
    # The file as the issue found it: one whole row, then a row that ends in a field cut to "55.".
    lines = text_of(nmos).splitlines(keepends=True)
    cut = ",".join(lines[2].split(",")[:19] + ["55."])
    nmos.write_bytes("".join(lines[:2] + [cut]).encode())
    with pytest.raises(TableError, match=f"{NMOS}: line 3: no line end, the file is cut short"):
        read_nmos(nmos)


def test_field_cut_to_55(nmos):
    edit(nmos, 3, "dibl_vd0p6_mv_per_v", "55.")
    with pytest.raises(TableError, match=f'{NMOS}: line 3, column dibl_vd0p6_mv_per_v: "55." is not a number '
                                         "with 1 digit after the point"):
        read_nmos(nmos)


@pytest.mark.parametrize("column, value, accepted", [
    ("constant_current_v", "0.4532", True),
    ("constant_current_v", "-0.0125", True),
    ("constant_current_v", "0.45321", False),
    ("constant_current_v", "0.453", False),
    ("constant_current_v", ".4532", False),
    ("constant_current_v", "+0.4532", False),
    ("constant_current_v", "4.532e-1", False),
    ("constant_current_v", "nan", False),
    ("constant_current_v", "", False),
    ("spread_mv", "55.6", True),
    ("spread_mv", "55.60", False),
    ("spread_mv", "55", False),
    ("swing_mv_per_dec", "84.33", True),
    ("swing_mv_per_dec", "84.3", False),
    ("n", "1.4255", True),
    ("n", "1.42550", False),
    ("dibl_vd1p2_mv_per_v", "63.9", True),
    ("dibl_vd1p2_mv_per_v", " 63.9", False),
])
def test_number_formats(nmos, column, value, accepted):
    edit(nmos, 2, column, value)
    if accepted:
        assert read_nmos(nmos)[0][column] == value
    else:
        with pytest.raises(TableError, match=f"line 2, column {column}: .* is not a number with"):
            read_nmos(nmos)


def test_non_numeric_field(nmos):
    edit(nmos, 4, "ratio_v", "abc")
    with pytest.raises(TableError, match=f'{NMOS}: line 4, column ratio_v: "abc" is not a number with 4 digits'):
        read_nmos(nmos)


def test_failed_needs_a_reason(nmos):
    edit(nmos, 2, "ratio_v", "failed")
    with pytest.raises(TableError, match="line 2, column ratio_v: failed with no reason in column failed"):
        read_nmos(nmos)
    edit(nmos, 2, "failed", "ratio: fewer than 5 points above the floor")
    assert read_nmos(nmos)[0]["ratio_v"] == "failed"


@pytest.mark.parametrize("column", ["length_um", "temp_c", "width_um", "vsb_v", "vd_v", "held_out"])
def test_failed_refused_in_a_slice_column(nmos, column):
    edit(nmos, 2, column, "failed")
    edit(nmos, 2, "failed", "ratio: fewer than 5 points above the floor")
    with pytest.raises(TableError, match=f'line 2, column {column}: "failed" is not'):
        read_nmos(nmos)


def test_row_missing(nmos):
    rows = table(nmos)
    write_table(nmos, rows[:3])
    with pytest.raises(TableError, match=f"{NMOS}: 2 rows for 3 curves, no row for L 1 um, W 1 um, Vsb 0 V"):
        read_nmos(nmos)


def test_middle_row_missing(nmos):
    # A gap in the plan's order is a missing row, not a row out of order.
    rows = table(nmos)
    write_table(nmos, rows[:2] + rows[3:])
    with pytest.raises(TableError, match=f"{NMOS}: 2 rows for 3 curves, no row for L 0.5 um, W 1 um, Vsb 0 V"):
        read_nmos(nmos)


def swapped(path, first: int, second: int):
    rows = table(path)
    rows[first - 1], rows[second - 1] = rows[second - 1], rows[first - 1]
    write_table(path, rows)


@pytest.mark.parametrize("first, second, line, later, earlier", [
    (2, 3, 3, "0.13", "0.5"),
    (3, 4, 4, "0.5", "1"),
    (2, 4, 3, "0.5", "1"),
])
def test_rows_swapped(nmos, first, second, line, later, earlier):
    swapped(nmos, first, second)
    with pytest.raises(TableError) as raised:
        read_nmos(nmos)
    assert str(raised.value) == (f"{nmos}: line {line}: L {later} um, W 1 um, Vsb 0 V comes after L {earlier} um, "
                                 f"W 1 um, Vsb 0 V on line {line - 1}, against the plan's order")


@pytest.mark.parametrize("first, second, line, later, earlier", [(2, 3, 3, "0", "0.45"), (3, 4, 4, "0.45", "1.2")])
def test_body_rows_swapped(build, first, second, line, later, earlier):
    plan = plan_module.load(SMALL)
    corner = plan_module.corners(plan, find_kit(name=plan.kit))[0]
    path = build / "extract" / "thresholds-body-sg13_lv_nmos-tt-25.csv"
    rows = read_csv(path, grid(plan, "body"), plan.devices[0], corner)
    assert [row["vsb_v"] for row in rows] == ["0", "0.45", "1.2"]
    swapped(path, first, second)
    with pytest.raises(TableError) as raised:
        read_csv(path, grid(plan, "body"), plan.devices[0], corner)
    assert str(raised.value) == (f"{path}: line {line}: L 0.13 um, W 0.74 um, Vsb {later} V comes after "
                                 f"L 0.13 um, W 0.74 um, Vsb {earlier} V on line {line - 1}, against the plan's order")


def test_header_only(nmos):
    write_table(nmos, table(nmos)[:1])
    with pytest.raises(TableError, match="0 rows for 3 curves, no row for L 0.13 um, W 1 um, Vsb 0 V"):
        read_nmos(nmos)


def test_row_repeated(nmos):
    rows = table(nmos)
    write_table(nmos, rows + [rows[2]])
    with pytest.raises(TableError, match=f"{NMOS}: line 5: L 0.5 um, W 1 um, Vsb 0 V repeats line 3"):
        read_nmos(nmos)


def test_foreign_length(nmos):
    edit(nmos, 3, "length_um", "0.7")
    with pytest.raises(TableError, match=f"{NMOS}: line 3: L 0.7 um, W 1 um, Vsb 0 V is not a curve of the plan's "
                                         "transfer sweep"):
        read_nmos(nmos)


@pytest.mark.parametrize("column, value", [("width_um", "2"), ("vsb_v", "0.3")])
def test_foreign_width_or_body_bias(nmos, column, value):
    edit(nmos, 3, column, value)
    with pytest.raises(TableError, match=f"{NMOS}: line 3: .* is not a curve of the plan's transfer sweep"):
        read_nmos(nmos)


def test_held_out_flag_against_the_plan(nmos):
    edit(nmos, 3, "held_out", "no")
    with pytest.raises(TableError, match="line 3, column held_out: \"no\", but L 0.5 um, W 1 um, Vsb 0 V is held out"):
        read_nmos(nmos)


@pytest.mark.parametrize("column, value", [
    ("device", "sg13_lv_pmos"), ("corner", "ff"), ("section", "mos_ff"), ("temp_c", "27"), ("sweep", "width"),
    ("vd_v", "0.6"),
])
def test_slice_fields_match_the_file(nmos, column, value):
    edit(nmos, 4, column, value)
    with pytest.raises(TableError, match=f'{NMOS}: line 4, column {column}: "{value}", expected'):
        read_nmos(nmos)


def test_other_device_file_refused(build):
    with pytest.raises(TableError, match=f'{PMOS}: line 2, column device: "sg13_lv_pmos", expected "sg13_lv_nmos"'):
        read_nmos(build / "extract" / PMOS)


@pytest.mark.parametrize("value", ["25.0", "25.", "2.5e1", "+25"])
def test_slice_number_not_in_g_format(nmos, value):
    edit(nmos, 2, "temp_c", value)
    with pytest.raises(TableError, match=re.escape(f'line 2, column temp_c: "{value}" is not a number in g format')):
        read_nmos(nmos)


def test_wrong_header(nmos):
    rows = table(nmos)
    rows[0][rows[0].index("ratio_v")] = "ratio"
    write_table(nmos, rows)
    with pytest.raises(TableError, match=f'{NMOS}: line 1: column 14 is "ratio", expected "ratio_v"'):
        read_nmos(nmos)


def test_header_short_or_long(nmos):
    rows = table(nmos)
    write_table(nmos, [rows[0][:-1]] + rows[1:])
    with pytest.raises(TableError, match="line 1: the header lacks the columns from failed on"):
        read_nmos(nmos)
    write_table(nmos, [rows[0] + ["extra"]] + rows[1:])
    with pytest.raises(TableError, match='line 1: the header has the unknown columns "extra"'):
        read_nmos(nmos)


def test_row_of_wrong_field_count(nmos):
    rows = table(nmos)
    rows[2] = rows[2][:-1]
    write_table(nmos, rows)
    with pytest.raises(TableError, match=f"{NMOS}: line 3: 27 fields, expected 28"):
        read_nmos(nmos)


def test_blank_line(nmos):
    lines = text_of(nmos).splitlines(keepends=True)
    nmos.write_bytes("".join(lines[:2] + ["\r\n"] + lines[2:]).encode())
    with pytest.raises(TableError, match="line 3: 0 fields, expected 28"):
        read_nmos(nmos)


def test_garbled_files(nmos, tmp_path):
    with pytest.raises(TableError, match="absent.csv: cannot read"):
        read_nmos(tmp_path / "absent.csv")
    data = nmos.read_bytes()
    nmos.write_bytes(b"")
    with pytest.raises(TableError, match="empty file"):
        read_nmos(nmos)
    nmos.write_bytes(data.replace(b",0.5,", b",0.\xff,", 1))
    with pytest.raises(TableError, match="line 3: byte 0xff is not UTF-8"):
        read_nmos(nmos)
    nmos.write_bytes(data.replace(b",0.5,", b',"0.5"x,', 1))
    with pytest.raises(TableError, match="line 3: "):
        read_nmos(nmos)


DAMAGES = {
    "cut at 700 bytes": lambda path: path.write_bytes(path.read_bytes()[:700]),
    "field cut to 55.": lambda path: edit(path, 3, "spread_mv", "55."),
    "row missing": lambda path: write_table(path, table(path)[:-1]),
    "row repeated": lambda path: write_table(path, table(path) + table(path)[1:2]),
    "rows swapped": lambda path: swapped(path, 2, 3),
    "foreign length": lambda path: edit(path, 2, "length_um", "0.15"),
    "wrong header": lambda path: edit(path, 1, "n", "slope"),
    "non-numeric field": lambda path: edit(path, 2, "psp_vth_v", "n/a"),
}


@pytest.mark.parametrize("damage", DAMAGES)
def test_report_refuses_damaged_file(build, nmos, error_line, damage):
    DAMAGES[damage](nmos)
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line().startswith(f"{nmos}: ")
    assert not (build / "report" / "index.md").exists()


def test_empty_text_field(nmos):
    edit(nmos, 2, "section", "")
    with pytest.raises(TableError, match=f"{NMOS}: line 2, column section: empty"):
        read_nmos(nmos)
