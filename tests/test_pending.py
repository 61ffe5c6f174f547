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


# Range rows against the fit records

import json  # noqa: E402

import fit_records  # noqa: E402

from caswing.pending import fit_ranges, range_violations  # noqa: E402

MISSED = "range:sg13_lv_nmos/tt/L0.13-0.35/above"
MEETS = "range:sg13_lv_nmos/tt/L0.35-1/above"
UNJUDGED = "range:sg13_lv_nmos/tt/L0.35-1/below"


@pytest.fixture
def fit_folder(tmp_path):
    # One record, in which the range of L 0.13 to 0.35 um misses above threshold for both devices
    folder = tmp_path / "fit"
    devices = {name: fit_records.entry(name) for name in ("sg13_lv_nmos", "sg13_lv_pmos")}
    fit_records.write(folder / "tt.json", fit_records.record(devices))
    return folder


def rows(*keys):
    return [(key, "measured") for key in keys]


def test_ranges_read_from_every_record(fit_folder):
    ranges = fit_ranges(fit_folder)
    assert len(ranges) == 8
    assert sorted(one.key() for one in ranges if one.status == "misses") == [
        "range:sg13_lv_nmos/tt/L0.13-0.35/above", "range:sg13_lv_pmos/tt/L0.13-0.35/above"]


def test_missing_row_fails(fit_folder):
    found = range_violations(rows("range:*", MISSED), fit_ranges(fit_folder))
    assert found == ["range:sg13_lv_pmos/tt/L0.13-0.35/above misses and is not on the pending list (worst 8.000% "
                     "against 5% at sg13_lv_pmos L 0.15 um W 1 um Vgs 1 V Vds 0.05 V Vsb 0 V tt)"]


def test_pattern_row_names_no_range(fit_folder):
    found = range_violations(rows("range:*"), fit_ranges(fit_folder))
    assert len(found) == 2 and all("is not on the pending list" in line for line in found)


@pytest.mark.parametrize("stale, why", [
    (MEETS, "the range lies more than 0.1% inside its bound (worst 4.900% against 5% at sg13_lv_nmos L 0.7 um"),
    (UNJUDGED, "the range has no judged point (1 under the floor)"),
    ("range:sg13_lv_nmos/ss/L0.13-0.35/above", "no record judges that range"),
], ids=["more than 2t inside", "not judged", "no such range"])
def test_stale_row_fails(fit_folder, stale, why):
    pmos = MISSED.replace("nmos", "pmos")
    found = range_violations(rows(MISSED, pmos, stale), fit_ranges(fit_folder))
    assert len(found) == 1 and found[0].startswith(f"{stale} stands pending, but ") and why in found[0]


def test_both_orders_of_two_rows(fit_folder):
    ranges = fit_ranges(fit_folder)
    pmos = MISSED.replace("nmos", "pmos")
    assert range_violations(rows(MISSED, pmos), ranges) == range_violations(rows(pmos, MISSED), ranges) == []
    first = range_violations(rows(MEETS, MISSED), ranges)
    assert first == range_violations(rows(MISSED, MEETS), ranges)
    assert [line.split()[0] for line in first] == [pmos, MEETS]


def test_garbled_record_fails_naming_the_file(fit_folder):
    (fit_folder / "ff.json").write_text('{"corner": "ff", "devices": ')
    with pytest.raises(PendingError, match=r"fit/ff\.json: not a fit record") as raised:
        fit_ranges(fit_folder)
    assert "\n" not in str(raised.value)


def test_garbled_judgement_fails_naming_the_file_and_key(fit_folder):
    data = json.loads((fit_folder / "tt.json").read_text())
    data["devices"]["sg13_lv_pmos"]["judgement"]["ranges"][0]["status"] = "meets"
    fit_records.write(fit_folder / "tt.json", data)
    with pytest.raises(PendingError) as raised:
        fit_ranges(fit_folder)
    assert str(raised.value).startswith(f"{fit_folder / 'tt.json'}: devices.sg13_lv_pmos.judgement: key "
                                        "ranges[0].status: 'meets' does not follow")
    del data["devices"]["sg13_lv_pmos"]["judgement"]
    fit_records.write(fit_folder / "tt.json", data)
    with pytest.raises(PendingError, match="key devices.sg13_lv_pmos.judgement: missing"):
        fit_ranges(fit_folder)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(PendingError, match="no fit folder"):
        fit_ranges(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(PendingError, match=r"no fit record \(\*\.json\)"):
        fit_ranges(tmp_path / "empty")


def test_command_with_fit_records(fit_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "c.toml", '[[bench]]\nname = "level3"\ncommand = "x"\n')
    pmos = MISSED.replace("nmos", "pmos")
    write(tmp_path / "named", f"range:*  a range left out\n{MISSED}  8.000%\n{pmos}  8.000%\n")
    write(tmp_path / "short", f"range:*  a range left out\n{MISSED}  8.000%\n")
    assert main(["c.toml", "named", "--fit", "fit"]) == 0
    assert ("each of the 2 ranges that miss or lie within the agreement tolerance of their bound, of 8 judged in fit"
            in capsys.readouterr().out)
    assert main(["c.toml", "short", "--fit", "fit"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"pending: {pmos} misses and is not on the pending list (worst 8.000% against 5% at sg13_lv_pmos L 0.15 "
        "um W 1 um Vgs 1 V Vds 0.05 V Vsb 0 V tt)"]
    assert main(["c.toml", "named", "--fit", "absent"]) == 2
    assert capsys.readouterr().err == "pending: error: absent: no fit folder; run `caswing fit` first\n"
    # Without the option the range rows are not read.
    assert main(["c.toml", "short"]) == 0


# Range rows against the devices records of the compiled model

from caswing import devices  # noqa: E402
from caswing.pending import devices_ranges  # noqa: E402
from test_devices import CELL_POINTS, CELLS, above, below, judged, key  # noqa: E402

DEVICES_MISSED = "range:sg13_lv_pmos/tt/L0.18-0.28/above"


@pytest.fixture
def devices_folder(tmp_path):
    # One record, in which the PMOS misses above threshold at L 0.22 um and nothing else misses
    folder = tmp_path / "devices"
    found = {"sg13_lv_nmos": judged(CELL_POINTS + [above(1.02), below(0.01)]),
             "sg13_lv_pmos": judged(CELL_POINTS + [above(1.08), below(0.03)], {DEVICES_MISSED},
                                    device="sg13_lv_pmos", polarity="p")}
    result = devices.CornerResult("tt", "mos_tt", 25.0, 1.2, "va/tt.mod", "va/caswing_mos.osdi", "pending", CELLS,
                                  found, devices.figures(found), {"decks": 16, "planned": 16, "ran": 8, "cached": 8})
    devices.write_record(folder / "tt.json", result)
    return folder


def test_devices_ranges_read_from_every_record(devices_folder):
    ranges = devices_ranges(devices_folder)
    assert {one.device for one in ranges} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert [one.key() for one in ranges if one.status == "misses"] == [DEVICES_MISSED]
    assert key("0.18-0.28", "above", "sg13_lv_pmos") == DEVICES_MISSED


def test_devices_range_that_misses_needs_its_row(devices_folder):
    ranges = devices_ranges(devices_folder)
    found = range_violations(rows("range:*"), ranges)
    assert len(found) == 1 and found[0].startswith(f"{DEVICES_MISSED} misses and is not on the pending list")
    assert not range_violations(rows("range:*", DEVICES_MISSED), ranges)


def test_garbled_devices_record_fails_naming_the_file(devices_folder):
    (devices_folder / "ff.json").write_text('{"corner": "ff", ')
    with pytest.raises(PendingError, match=r"devices/ff\.json"):
        devices_ranges(devices_folder)


def test_missing_devices_folder_or_record_fails(tmp_path):
    with pytest.raises(PendingError, match="no devices folder"):
        devices_ranges(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(PendingError, match="no devices record"):
        devices_ranges(tmp_path / "empty")


# The guard band of the range rows

def edge_ranges(region, worst):
    point = above(1 + worst / 100) if region == "above" else below(worst)
    ranges = judged(CELL_POINTS + [point]).judgement.ranges
    found = [one for one in ranges if one.key() == key("0.18-0.28", region)]
    assert found[0].worst_error == pytest.approx(worst, rel=1e-9)
    return ranges


@pytest.mark.parametrize("region, worst, within", [("above", 4.9501, "0.05%"), ("below", 0.04901, "0.001 dec")])
def test_unlisted_range_just_past_the_bound_less_t_fails(region, worst, within):
    ranges = edge_ranges(region, worst)
    row = key("0.18-0.28", region)
    found = range_violations(rows("range:*"), ranges)
    assert len(found) == 1
    assert found[0].startswith(f"{row} lies within {within} of its bound and is not on the pending list (worst ")
    assert not range_violations(rows("range:*", row), ranges)


@pytest.mark.parametrize("region, worst", [("above", 4.9499), ("below", 0.04899)])
def test_unlisted_range_just_inside_the_bound_less_t_passes(region, worst):
    assert not range_violations(rows("range:*"), edge_ranges(region, worst))


@pytest.mark.parametrize("region, worst", [("above", 4.9001), ("below", 0.04801)])
def test_listed_range_just_inside_the_bound_less_2t_stands(region, worst):
    assert not range_violations(rows("range:*", key("0.18-0.28", region)), edge_ranges(region, worst))


@pytest.mark.parametrize("region, worst, inside", [("above", 4.8999, "0.1%"), ("below", 0.04799, "0.002 dec")])
def test_listed_range_just_past_the_bound_less_2t_is_stale(region, worst, inside):
    row = key("0.18-0.28", region)
    found = range_violations(rows("range:*", row), edge_ranges(region, worst))
    assert len(found) == 1
    assert found[0].startswith(f"{row} stands pending, but the range lies more than {inside} inside its bound "
                               "(worst ")


# Bound rows against the fit records

from caswing.pending import bound_violations, fit_bounds  # noqa: E402

NMOS_BOUND = "miss:bound/sg13_lv_nmos/tt/a2"
PMOS_BOUND = "miss:bound/sg13_lv_pmos/tt/a2"


def test_bounds_read_from_every_record(fit_folder):
    found = fit_bounds(fit_folder)
    assert sorted(found) == [NMOS_BOUND, PMOS_BOUND]
    assert found[NMOS_BOUND] == "a2 = 19.99 ends 0.00025 of its span from the bounds -20 to 20"


def test_a_parameter_near_a_bound_needs_its_row_in_either_order(fit_folder):
    bounds = fit_bounds(fit_folder)
    assert bound_violations(rows(NMOS_BOUND, PMOS_BOUND), bounds) == []
    assert bound_violations(rows(PMOS_BOUND, NMOS_BOUND), bounds) == []
    assert bound_violations(rows(NMOS_BOUND), bounds) == [
        f"{PMOS_BOUND} is not on the pending list (a2 = 19.99 ends 0.00025 of its span from the bounds -20 to 20)"]


def test_a_bound_row_of_a_parameter_not_near_its_bound_is_stale(fit_folder):
    stale = "miss:bound/sg13_lv_nmos/tt/n0"
    assert bound_violations(rows(NMOS_BOUND, PMOS_BOUND, stale), fit_bounds(fit_folder)) == [
        f"{stale} stands pending, but no fit record has that parameter near a bound"]


def test_a_garbled_bound_fails_naming_the_file_and_key(fit_folder):
    data = json.loads((fit_folder / "tt.json").read_text())
    data["devices"]["sg13_lv_pmos"]["fit"]["bounds"][0]["distance"] = "small"
    fit_records.write(fit_folder / "tt.json", data)
    with pytest.raises(PendingError, match=r"tt.json: key devices.sg13_lv_pmos.fit.bounds\[0\].distance"):
        fit_bounds(fit_folder)


def test_command_with_bound_rows(fit_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "c.toml", '[[bench]]\nname = "level3"\ncommand = "x"\n')
    write(tmp_path / "named", f"miss:*  a case\n{NMOS_BOUND}  at 19.99\n{PMOS_BOUND}  at 19.99\n")
    write(tmp_path / "short", f"miss:*  a case\n{NMOS_BOUND}  at 19.99\n")
    assert main(["c.toml", "named", "--bounds", "fit"]) == 0
    assert "each of the 2 fit parameters near a bound in fit stands on the pending list" in capsys.readouterr().out
    assert main(["c.toml", "short", "--bounds", "fit"]) == 1
    assert capsys.readouterr().err.startswith(f"pending: {PMOS_BOUND} is not on the pending list")
    assert main(["c.toml", "named", "--bounds", "absent"]) == 2
