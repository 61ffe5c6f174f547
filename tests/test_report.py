import csv
import dataclasses
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import fit_records
from caswing import devices, fit, judge, model, plan as plan_module, report
from caswing.cli import main

CASES = Path(__file__).parent / "cases"
SMALL = str(CASES / "plan_small.toml")
EXTRAPOLATED = str(CASES / "plan_extrapolated.toml")


@pytest.fixture
def reported(small_build):
    # The report of the session's whole run
    return small_build / "report"


def findings(folder):
    with open(folder / "findings.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def test_order_faults_by_hand_from_the_report(reported):
    # Three on-currents as the report prints them, put in order by hand.
    index = (reported / "index.md").read_text()
    row = re.search(r"^\| sg13_lv_nmos \| on-current at Vg = Vd = 1.2 V \| ([0-9.]+) uA \| ([0-9.]+) uA \| "
                    r"([0-9.]+) uA \| (yes|no) \|$", index, re.M)
    ff, tt, ss = (float(value) for value in row.groups()[:3])
    assert ff > tt > ss and row.group(4) == "yes"
    faults = len(re.findall(r"^\| sg13_lv_(?:n|p)mos \| .* \| no \|$", index.split("## Section order")[1]
                            .split("## Threshold methods")[0], re.M))
    assert f"`order_faults` = {faults}" in index and faults == 0


def test_kit_inversion_at_low_drain_bias_is_found(reported):
    # At 0.13 um, Vd 50 mV and Vg 1.5 V the kit's typical section carries more current than its fast one.
    rows = [row for row in findings(reported) if row["kind"] == "corner_order" and row["device"] == "sg13_lv_nmos"
            and row["length_um"] == "0.13" and row["width_um"] == "1"
            and row["bias"].startswith("Vd 0.05 V, Vsb 0 V, Vg ") and row["bias"].endswith(" to 1.5 V")]
    assert len(rows) == 1, findings(reported)
    assert rows[0]["corner"] == "ff, tt, ss" and rows[0]["temp_c"] == "25"
    ff, tt, ss = (float(value) for value in re.findall(r"(?:ff|tt|ss) ([0-9.]+) uA", rows[0]["measured"]))
    assert tt > ff and tt > ss


def test_every_finding_names_its_place(reported):
    rows = findings(reported)
    assert {row["kind"] for row in rows} <= {"corner_order", "swing_not_monotone", "method_spread",
                                             "series_resistance", "model_misses"}
    assert sum(row["kind"] == "series_resistance" for row in rows) == 6
    for row in rows:
        assert all(row[name] for name in ("device", "corner", "temp_c", "length_um", "width_um", "bias", "rule",
                                          "measured")), row


def test_extrapolated_corners_are_marked(small_build, tmp_path):
    # The level-3 and sections benches come from the session's run, since the plan's temperatures change neither.
    # A copy of its cache gives back the decks at 25 C.
    build, cache = tmp_path / "build", tmp_path / "cache"
    shutil.copytree(small_build / "bench", build / "bench", ignore=shutil.ignore_patterns("devices"))
    shutil.copytree(small_build / "cache", cache)
    assert main(["sweep", "--plan", EXTRAPOLATED, "--build", str(build), "--jobs", "2", "--cache", str(cache)]) == 0
    assert main(["leakage", "--plan", EXTRAPOLATED, "--build", str(build), "--jobs", "2", "--cache", str(cache)]) == 0
    assert main(["extract", "--plan", EXTRAPOLATED, "--build", str(build)]) == 0
    assert main(["fit", "--plan", EXTRAPOLATED, "--build", str(build), "--jobs", "2"]) == 0
    assert main(["emit", "--plan", EXTRAPOLATED, "--build", str(build)]) == 0
    assert main(["bench", "devices", "--plan", EXTRAPOLATED, "--build", str(build), "--jobs", "2",
                 "--cache", str(cache)]) == 0
    assert main(["report", "--plan", EXTRAPOLATED, "--build", str(build)]) == 0

    marked = [(row["device"], row["corner"], row["temp_c"]) for row in findings(build / "report")
              if row["kind"] == "extrapolated"]
    assert sorted(marked) == [("sg13_lv_nmos", "ff", "-41"), ("sg13_lv_nmos", "ss", "126"),
                              ("sg13_lv_pmos", "ff", "-41"), ("sg13_lv_pmos", "ss", "126")]
    index = (build / "report" / "index.md").read_text()
    assert "| sg13_lv_nmos | ss | mos_ss | 126 (extrapolated) | 1.08 |" in index
    assert "#### sg13_lv_pmos, ff (mos_ff), -41 C, extrapolated, against length" in index
    assert "#### sg13_lv_pmos, tt (mos_tt), 25 C, against length" in index
    assert "#### sg13_lv_pmos, ss (mos_ss), 25 C, against length" in index


def test_summary_groups_hold_every_row_of_the_table(reported):
    rows = findings(reported)
    section = (reported / "index.md").read_text().split("## Findings")[1].split("## Section order")[0]
    headings = re.findall(r"^#### (.+), (\d+) findings?(?: in (\d+) groups?)?$", section, re.M)
    assert [title for title, _, _ in headings] == [kind.replace("_", " ").capitalize() for kind in
                                                  ("corner_order", "swing_not_monotone", "method_spread",
                                                   "series_resistance", "model_misses")
                                                  if any(row["kind"] == kind for row in rows)]
    for block, (title, total, groups) in zip(section.split("\n#### ")[1:], headings):
        kind = title.lower().replace(" ", "_")
        lines = [line for line in block.splitlines() if line.startswith("| sg13_lv_")]
        assert int(total) == sum(row["kind"] == kind for row in rows)
        if kind == "series_resistance":
            assert len(lines) == int(total) and groups == ""
            continue
        # Model misses give the region after the temperature.
        named = 4 if kind == "model_misses" else 3
        counts = [int(line.split(" | ")[named + 3]) for line in lines]
        assert len(lines) == int(groups) and sum(counts) == int(total)
        assert len({tuple(line.split(" | ")[:named]) for line in lines}) == len(lines)


# Fit section and validity table of a hand-made record

def table(lines, first):
    """Rows of the Markdown table whose header starts with the given cell, as lists of cells."""
    text = "\n".join(lines)
    start = text.index(f"| {first} |")
    rows = []
    for line in text[start:].splitlines()[2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split(" | ")])
    return rows


@pytest.fixture
def hand_made(tmp_path):
    path = fit_records.write(tmp_path / "fit" / "tt.json",
                             fit_records.record({fit_records.DEVICE: fit_records.entry()}))
    return report.read_fit(path, fit_records.CORNER, [fit_records.DEVICE])


@pytest.fixture(scope="module")
def small_plan():
    return plan_module.load(SMALL)


def test_fit_section_gives_every_parameter_with_its_source(hand_made, small_plan):
    lines = report.fit_section(small_plan, hand_made)
    text = "\n".join(lines)
    assert ("The fit took 1234 points on its grid, and every pass ended on its tolerance after 321 model "
            "evaluations in all.") in text
    assert table(lines, "pass") == [["cells' length pass", "321", "40", "`ftol` termination condition is satisfied."]]
    assert table(lines, "parameter near a bound") == [["`a2`", "19.99", "-20 to 20", "0.00025"]]

    # Every scalar of the paper's and our own terms, in its order, with the paper or ourselves as source
    rows = table(lines, "parameter")
    named = tuple(model.PAPER) + tuple(model.OWN)
    assert [row[0] for row in rows] == [f"`{name}`" for name in named]
    for index, (name, row) in enumerate(zip(named, rows)):
        source = "subthreshold-swing paper" if name in model.PAPER else "our own"
        stderr = "not given" if name == fit_records.NO_STDERR else f"{0.001 * (index + 1):.3g}"
        assert row[1:] == [f"{0.5 + index:g}", stderr, source, model.PAPER.get(name) or model.OWN[name]]

    # The cells' length terms by quantity and basis, and the cells' length values beside their scalars
    value = {name: 0.5 + index for index, name in enumerate(model.SCALARS)}
    terms = table(lines, "quantity")
    assert [row[0] for row in terms] == list(model.CELL_TARGETS)
    for row in terms:
        assert row[1:] == [f"{value[f'cells_{row[0]}_{basis}']:.4g}" if basis in model.CELL_TERMS[row[0]] else ""
                           for basis in model.CELL_BASES]
    twins = table(lines, "scalar")
    assert twins == [[f"`{name}`", f"{value[name]:.6g}", f"{value[f'{name}_cells']:.6g}"] for name in model.TWINNED]
    assert "the channel current rises with Vds over the biases that a cell reaches at 1.2 V" in text

    # The sentence above the table names each of our own parameters
    own = next(line for line in lines if "terms are not in the subthreshold-swing paper" in line)
    assert all(f"`{name}`" in own for name in model.OWN)
    assert not any(f"`{name}`" in own for name in model.PAPER)
    for term in ("saturating drain term", "body term", "width term"):
        assert f"the {term} (" in own

    knots = table(lines, "L (um)")
    assert knots == [["0.13", "0.46", "0.0002", "0.00011", "not given", "-0.04", "not given", "0.02", "0.003"],
                     ["0.35", "0.44", "0.0002", "0.00013", "not given", "-0.04", "not given", "0.02", "0.003"],
                     ["1", "0.43", "0.0002", "0.00014", "not given", "-0.03", "not given", "-0.01", "0.003"]]


def test_own_terms_follow_the_model(monkeypatch):
    monkeypatch.setattr(model, "OWN", {"v1": "saturating drain term: x", "gamma": "body term: y",
                                       "wvth": "width term: z", "phi": "body term: w", "extra": "made-up term"})
    assert report.own_terms() == [("saturating drain term", ["v1"]), ("body term", ["gamma", "phi"]),
                                  ("width term", ["wvth"]), ("made-up term", ["extra"])]


def test_worst_error_of_a_class_by_hand(hand_made, small_plan):
    rows = table(report.fit_section(small_plan, hand_made), "class")
    drain = next(row for row in rows if row[0].startswith("held-out drain biases") and row[1] == "above")

    # Above threshold and above the floor, the three drain-bias points: 3.0 against 2.91, 5.0 against 5.245 and
    # 4.0 against 3.7, so the worst is 7.5% at the output point.
    with open(fit_records.POINTS, newline="") as stream:
        points = [row for row in csv.DictReader(stream) if "drain" in row["classes"].split()
                  and float(row["vgs"]) >= float(row["threshold"]) and float(row["id_psp"]) >= 10e-12]
    errors = [100 * abs(float(row["id_model"]) / float(row["id_psp"]) - 1) for row in points]
    worst = points[int(np.argmax(errors))]
    assert len(points) == 3 and max(errors) == pytest.approx(7.5)
    assert drain[2:7] == ["3", "0", f"{max(errors):.3f}%", "5%", "misses"]
    assert drain[7] == (f"sg13_lv_nmos L {float(worst['length']):g} um W 1 um Vgs {float(worst['vgs']):g} V "
                        f"Vds {float(worst['vds']):g} V Vsb 0 V tt (output sweep)")

    width_above = next(row for row in rows if row[0].startswith("held-out width") and row[1] == "above")
    assert width_above[2:] == ["0", "0", "none", "5%", "not judged", "no judged point"]


def test_validity_table_and_claim(hand_made, small_plan):
    lines = report.validity_section(small_plan, [entry.judgement for entry in hand_made])
    assert table(lines, "device") == [
        ["sg13_lv_nmos", "tt", "0.13 to 0.35", "above", "3", "0", "8.000%", "5%", "misses",
         "`range:sg13_lv_nmos/tt/L0.13-0.35/above`"],
        ["sg13_lv_nmos", "tt", "0.13 to 0.35", "below", "2", "0", "0.0414 dec", "0.05 dec", "meets", ""],
        ["sg13_lv_nmos", "tt", "0.35 to 1", "above", "1", "0", "4.900%", "5%", "meets", ""],
        ["sg13_lv_nmos", "tt", "0.35 to 1", "below", "0", "1", "none", "0.05 dec", "not judged", ""],
    ]
    claim = lines[-2]
    assert claim == ("The model is claimed valid, at W 1 um and Vsb 0 away from the cells' length and at per-finger "
                     "widths of 0.42 to 1.12 um, only in the ranges that meet their bound by more than the agreement "
                     "tolerance (0.05% above threshold and 0.001 dec below threshold), 2 of 4: sg13_lv_nmos at tt, "
                     "L 0.13 to 0.35 um, below threshold; sg13_lv_nmos at tt, L 0.35 to 1 um, above threshold. The one "
                     "range that misses is not claimed, and it is named on `signoff/pending` as a `range:` row with "
                     "its worst measured error (the last column gives the row). The one range with no judged point "
                     "is not claimed either.")


def test_validity_leaves_out_a_range_within_the_agreement_tolerance_of_its_bound(hand_made, small_plan):
    # 4.96% meets the 5% bound by less than 0.05 percentage point, and 4.94% by more.
    judgement = hand_made[0].judgement
    claims = []
    for error in (4.96, 4.94):
        ranges = tuple(dataclasses.replace(one, worst_error=error, worst=dataclasses.replace(one.worst, error=error))
                       if one.low == 0.35 and one.region == "above" else one for one in judgement.ranges)
        lines = report.validity_section(small_plan, [dataclasses.replace(judgement, ranges=ranges)])
        claims.append((table(lines, "device")[2][-1], lines[-2]))
    assert claims[0][0] == "`range:sg13_lv_nmos/tt/L0.35-1/above`" and claims[1][0] == ""
    assert ", 1 of 4: " in claims[0][1]
    assert "The one range that meets its bound within the agreement tolerance is not claimed either" in claims[0][1]
    assert ", 2 of 4: " in claims[1][1] and "within the agreement tolerance" not in claims[1][1].split(". ", 1)[1]


def test_validity_claim_takes_its_width_and_width_span_from_the_plan(hand_made, small_plan):
    plan = dataclasses.replace(small_plan, transfer=dataclasses.replace(small_plan.transfer, width=0.5),
                               width=dataclasses.replace(small_plan.width, widths_fit=(0.3, 2.0),
                                                         widths_held_out=(0.25,)))
    claim = report.validity_section(plan, [hand_made[0].judgement])[-2]
    assert claim.startswith("The model is claimed valid, at W 0.5 um and Vsb 0 away from the cells' length and at "
                            "per-finger widths of 0.25 to 2 um, only in the ranges ")


def test_validity_claims_nothing_when_no_range_meets(hand_made, small_plan):
    judgement = hand_made[0].judgement
    ranges = tuple(one for one in judgement.ranges if one.status != judge.MEETS)
    entry = dataclasses.replace(hand_made[0], judgement=dataclasses.replace(judgement, ranges=ranges))
    claim = report.validity_section(small_plan, [entry.judgement])[-2]
    assert claim.startswith("The model is claimed valid in none of the 2 ranges, because none meets its bound. ")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(corner="ff"), "key corner: 'ff' is not the corner tt"),
    (lambda data: data["devices"].pop("sg13_lv_nmos"), "key devices.sg13_lv_nmos: missing"),
    (lambda data: data["devices"]["sg13_lv_nmos"]["fit"].update(points="many"),
     "key devices.sg13_lv_nmos.fit.points: 'many' is not a count"),
    (lambda data: data["devices"]["sg13_lv_nmos"]["fit"].pop("message"),
     "key devices.sg13_lv_nmos.fit.message: missing"),
    (lambda data: data["devices"]["sg13_lv_nmos"]["fit"].update(message=None),
     "key devices.sg13_lv_nmos.fit.message: None is not text"),
    (lambda data: data["devices"]["sg13_lv_nmos"]["parameters"]["n0"].update(stderr="small"),
     "key devices.sg13_lv_nmos.parameters.n0.stderr: 'small' is neither a standard error nor null"),
    (lambda data: data["devices"]["sg13_lv_nmos"]["knots"]["kp"][1].pop("stderr"),
     "key devices.sg13_lv_nmos.knots.kp[1].stderr: missing"),
    (lambda data: data["devices"]["sg13_lv_nmos"].pop("judgement"), "key devices.sg13_lv_nmos.judgement: missing"),
    (lambda data: data["devices"]["sg13_lv_nmos"]["judgement"]["tallies"][0].update(judged=-1),
     "devices.sg13_lv_nmos.judgement: key tallies[0].judged: -1 is not a count"),
], ids=["corner", "device", "points", "no message", "message", "stderr", "knot stderr", "judgement", "tally"])
def test_garbled_record_fails_in_one_line(tmp_path, change, message):
    data = fit_records.record({fit_records.DEVICE: fit_records.entry()})
    change(data)
    path = fit_records.write(tmp_path / "tt.json", data)
    with pytest.raises((fit.FitError, judge.JudgeError)) as raised:
        report.read_fit(path, fit_records.CORNER, [fit_records.DEVICE])
    assert str(raised.value) == f"{path}: {message}"


def test_missing_or_unreadable_record_fails_in_one_line(tmp_path):
    with pytest.raises(fit.FitError, match=r"tt\.json: cannot read .*; run `caswing fit` first$"):
        report.read_fit(tmp_path / "tt.json", fit_records.CORNER, [fit_records.DEVICE])
    (tmp_path / "tt.json").write_text('{"corner": "tt", ')
    with pytest.raises(fit.FitError, match=r"tt\.json: not a fit record"):
        report.read_fit(tmp_path / "tt.json", fit_records.CORNER, [fit_records.DEVICE])


# Fit of the small plan in the whole report

def index_part(reported, start, end):
    return (reported / "index.md").read_text().split(f"## {start}")[1].split(f"## {end}")[0]


def test_fit_section_of_every_device_and_corner(reported):
    part = index_part(reported, "Fit of the single-equation model", "Validity of the single-equation model")
    headings = re.findall(r"^#### (sg13_lv_\wmos), (\w+) \(mos_\w+\)", part, re.M)
    assert sorted(headings) == sorted((device, corner) for device in ("sg13_lv_nmos", "sg13_lv_pmos")
                                      for corner in ("tt", "ff", "ss"))
    for name in ("error_above.png", "error_below.png"):
        assert f"]({name})" in part and (reported / name).read_bytes().startswith(b"\x89PNG")


def test_validity_table_matches_the_records_and_the_findings(reported):
    part = index_part(reported, "Validity of the single-equation model", "Threshold methods")
    rows = table(part.splitlines(), "device")
    build = reported.parent
    ranges = []
    for corner in ("tt", "ff", "ss"):
        record = devices.read_record(build / "bench" / "devices" / f"{corner}.json")
        for result in record.devices.values():
            ranges += result.judgement.ranges
    assert len(rows) == len(ranges) == 12
    assert sorted(row[-1].strip("`") for row in rows if row[8] == "misses") == sorted(
        one.key() for one in ranges if one.status == "misses")
    missed = [row for row in findings(reported) if row["kind"] == "model_misses"]
    assert sorted(row["measured"].rsplit("pending row ", 1)[1] for row in missed) == sorted(
        one.key() for one in ranges if one.status == "misses")


def test_worst_drain_bias_error_by_hand_from_the_points(reported):
    # The worst error above threshold of the held-out drain biases of the NMOS at tt, from the stored points
    stored = np.load(reported.parent / "fit" / "tt-sg13_lv_nmos-held-out.npz")
    chosen = stored["held_drain"] & (stored["vgs"] >= stored["threshold"]) & (stored["current"] >= 10e-12)
    errors = 100 * np.abs(stored["model"][chosen] / stored["current"][chosen] - 1)
    part = index_part(reported, "Fit of the single-equation model", "Validity of the single-equation model")
    block = part.split("#### sg13_lv_nmos, tt (mos_tt)")[1].split("####")[0]
    row = next(row for row in table(block.splitlines(), "class")
               if row[0].startswith("held-out drain biases") and row[1] == "above")
    assert int(row[2]) == errors.size > 0
    assert row[4] == f"{errors.max():.3f}%"


def damaged_copy(small_build, tmp_path):
    build = tmp_path / "build"
    for folder in ("sweeps", "extract", "bench", "fit"):
        shutil.copytree(small_build / folder, build / folder)
    return build


def test_missing_or_garbled_record_stops_the_report(small_build, tmp_path, error_line):
    build = damaged_copy(small_build, tmp_path)
    record = build / "fit" / "ss.json"
    record.unlink()
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line() == f"{record}: cannot read (No such file or directory); run `caswing fit` first"
    record.write_text("{")
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line().startswith(f"{record}: not a fit record")
    assert not (build / "report" / "index.md").exists()


def test_held_out_points_that_do_not_match_the_record_stop_the_report(small_build, tmp_path, error_line):
    build = damaged_copy(small_build, tmp_path)
    points = build / "fit" / "tt-sg13_lv_nmos-held-out.npz"
    shutil.copy(build / "fit" / "tt-sg13_lv_pmos-held-out.npz", points)
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line() == (f"{points}: the held-out points do not give the judgement of sg13_lv_nmos in "
                            f"{build / 'fit' / 'tt.json'}; run `caswing fit` again")
    points.unlink()
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line().startswith(f"{points}: cannot read ")


def test_devices_points_that_do_not_match_the_record_stop_the_report(small_build, tmp_path, error_line):
    build = damaged_copy(small_build, tmp_path)
    folder = build / "bench" / "devices"
    (folder / "ff.json").unlink()
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line().startswith(f"{folder / 'ff.json'}: ")

    # The corners are read in order, so tt's points are checked before ff's record is missed.
    points = folder / "tt-sg13_lv_nmos.npz"
    shutil.copy(folder / "tt-sg13_lv_pmos.npz", points)
    assert main(["report", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line() == (f"{points}: the held-out points do not give the judgement of sg13_lv_nmos in "
                            f"{folder / 'tt.json'}; run `caswing run` again")


def test_fall_of_the_current_with_vds_is_told_with_where_it_lies(small_plan):
    corner = small_plan.corners[0]
    said = report._fall_sentence(model.Fall(0.0123, 0.42, 0.3, 0.75, 0.6), corner)
    assert said == ("At the cells' length the channel current falls as Vds rises over the biases that a cell reaches "
                    f"at {corner.vdd:g} V (Vsb up to 0.9 V, Vgs and Vds up to the supply less Vsb, currents from "
                    "10 pA), by up to 1.23% at W 0.42 um, Vsb 0.3 V, Vgs 0.75 V and Vds 0.6 V.")
