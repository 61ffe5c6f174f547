import dataclasses
import io
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from caswing import plan as plan_module
from caswing.kit import find_kit
from caswing.plan import Corner
from caswing.pool import Job, RunError, error_lines, parse_wrdata, run_counts, run_jobs
from caswing.selection import select
from caswing.stages import leakage as leakage_stage
from caswing.stages import level3 as level3_stage
from caswing.stages import sections as sections_stage
from caswing.stages import sweep as sweep_stage
from caswing.sweep import sweep_job

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"

CONTROL = """.control
set num_threads=1
dc v1 0 1 0.1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt v(out) i(v1)
.endc
.end
"""
VECTORS = ("v(out)", "i(v1)")
POINTS = 11


def divider(name: str, lower: str = "r2 out 0 1k", control: str = CONTROL) -> Job:
    deck = f"* divider {name}\nv1 in 0 0\nr1 in out 1k\n{lower}\n{control}"
    return Job(name=name, deck=deck, vectors=VECTORS, points=POINTS)


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def runs_made(before: dict) -> int:
    return run_counts()["runs"] - before["runs"]


def test_run_and_cache_hit(kit, tmp_path):
    before = run_counts()
    result = run_jobs([divider("divider")], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    vectors = result["divider"]
    assert np.allclose(vectors["scale"], np.linspace(0, 1, POINTS))
    assert np.allclose(vectors["v(out)"], vectors["scale"] / 2, rtol=1e-6, atol=1e-12)
    assert np.allclose(vectors["i(v1)"], -vectors["scale"] / 2000, rtol=1e-6, atol=1e-15)
    assert runs_made(before) == 1

    # A hit neither runs ngspice nor rebuilds the run folder.
    run_folder, = (tmp_path / "runs").iterdir()
    run_folder_files = sorted(path.name for path in run_folder.iterdir())
    assert {"deck.sp", ".spiceinit", "out.txt", "ngspice.log"} <= set(run_folder_files)
    for path in run_folder.iterdir():
        path.unlink()
    run_folder.rmdir()
    again = run_jobs([divider("divider")], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    assert runs_made(before) == 1
    assert not run_folder.exists()
    assert np.array_equal(again["divider"]["v(out)"], vectors["v(out)"])


def test_kit_mos(kit, tmp_path):
    deck = """* kit nmos
.lib cornerMOSlv.lib mos_tt
vd d 0 0.05
vg g 0 0
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set num_threads=1
dc vg 0 1.2 0.3
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata out.txt i(vd) @n.xm1.nsg13_lv_nmos[vth]
.endc
.end
"""
    job = Job(name="nmos", deck=deck, vectors=("i(vd)", "@n.xm1.nsg13_lv_nmos[vth]"), points=5)
    vectors = run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)["nmos"]
    current = -vectors["i(vd)"]
    assert np.all(np.diff(current) > 0)
    assert 0.2 < vectors["@n.xm1.nsg13_lv_nmos[vth]"][0] < 0.7


def test_included_byte_misses(kit, tmp_path):
    netlist = tmp_path / "lower.inc"
    netlist.write_text("r2 out 0 1k\n")
    job = divider("include", lower=f".include {netlist}")
    before = run_counts()
    first = run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    netlist.write_text("r2 out 0 2k\n")
    second = run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    assert runs_made(before) == 2
    assert first["include"]["v(out)"][-1] == pytest.approx(0.5, rel=1e-6)
    assert second["include"]["v(out)"][-1] == pytest.approx(2 / 3, rel=1e-6)


def test_extra_file_byte_misses(kit, tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("0 1\n")
    job = Job(name="extra", deck=divider("extra").deck, vectors=VECTORS, points=POINTS, extra_files=(table,))
    before = run_counts()
    run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    table.write_text("0 2\n")
    run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    assert runs_made(before) == 2


def test_truncated_entry_is_rerun(kit, tmp_path):
    job = divider("truncated")
    before = run_counts()
    run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    entry, = (tmp_path / "cache").iterdir()
    entry.write_bytes(entry.read_bytes()[: entry.stat().st_size // 2])

    result = run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    assert runs_made(before) == 2
    assert run_counts()["discarded"] == before["discarded"] + 1
    assert result["truncated"]["v(out)"][-1] == pytest.approx(0.5, rel=1e-6)
    assert np.load(entry)["columns"].shape == (3, POINTS)


def test_entry_of_wrong_length_is_deleted(kit, tmp_path):
    run_jobs([divider("length")], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    longer = Job(name="length", deck=divider("length").deck, vectors=VECTORS, points=POINTS + 1)
    with pytest.raises(RunError, match=r"out\.txt: 11 rows, expected 12"):
        run_jobs([longer], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    assert list((tmp_path / "cache").iterdir()) == []


def write_output(tmp_path, rows: list[str], header: str = " v-sweep v(out) i(v1)"):
    path = tmp_path / "out.txt"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


GOOD_ROWS = [f" {0.1 * k:.9e} {0.05 * k:.9e} {-0.00005 * k:.9e}" for k in range(POINTS)]


def test_parse_good(tmp_path):
    vectors = parse_wrdata(write_output(tmp_path, GOOD_ROWS), VECTORS, POINTS)
    assert list(vectors) == ["scale", "v(out)", "i(v1)"]
    assert vectors["v(out)"][10] == pytest.approx(0.5)


@pytest.mark.parametrize("rows, header, message", [
    (GOOD_ROWS[:5] + [GOOD_ROWS[5][:20]] + GOOD_ROWS[6:], None, "line 7 has 2 fields"),
    (GOOD_ROWS, " v-sweep v(out)", "header names v\\(out\\), expected"),
    (GOOD_ROWS, " v-sweep i(v1) v(out)", "header names i\\(v1\\) v\\(out\\), expected"),
    (GOOD_ROWS[:3] + [" 3e-01 nan -1.5e-05"] + GOOD_ROWS[4:], None, "line 5 holds nan in v\\(out\\)"),
    (GOOD_ROWS[:3] + [" 3e-01 1.5e-01 inf"] + GOOD_ROWS[4:], None, "line 5 holds inf in i\\(v1\\)"),
    (GOOD_ROWS[:3] + [" 3e-01 1.5e-01 x"] + GOOD_ROWS[4:], None, "line 5 is not numeric"),
    (GOOD_ROWS[:-1], None, "10 rows, expected 11"),
    (GOOD_ROWS + GOOD_ROWS[-1:], None, "12 rows, expected 11"),
])
def test_parse_garbled(tmp_path, rows, header, message):
    path = write_output(tmp_path, rows, header or " v-sweep v(out) i(v1)")
    with pytest.raises(RunError, match=f"{path}: {message}"):
        parse_wrdata(path, VECTORS, POINTS)


def test_parse_missing_and_empty(tmp_path):
    with pytest.raises(RunError, match=f"{tmp_path / 'out.txt'}: cannot read"):
        parse_wrdata(tmp_path / "out.txt", VECTORS, POINTS)
    (tmp_path / "out.txt").write_text("\n")
    with pytest.raises(RunError, match="out.txt: empty"):
        parse_wrdata(tmp_path / "out.txt", VECTORS, POINTS)


def run_folder_of(build: Path, name: str) -> Path:
    folder, = [folder for folder in (build / "runs").iterdir()
               if (folder / "deck.sp").read_text().startswith(f"* divider {name}\n")]
    return folder


def test_failed_deck_stops_the_stage(kit, tmp_path, capsys):
    # The deck after the failed one still runs, so that the stage reports the same failures under any schedule.
    missing_model = divider("missing-model", lower="xm1 out out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1")
    before = run_counts()
    with pytest.raises(RunError) as raised:
        run_jobs([missing_model, divider("after")], kit=kit, stage="test", build=tmp_path, planned=2,
                 workers=1)
    message = str(raised.value)
    run_folder = run_folder_of(tmp_path, "missing-model")
    assert message.startswith("1 deck(s) failed, stage stopped:\n")
    assert f"{run_folder / 'deck.sp'}: ngspice exit status 1, ngspice.log reports 'Error: unknown subckt" in message
    assert f"(log {run_folder / 'ngspice.log'})" in message
    assert str(run_folder_of(tmp_path, "after")) not in message
    assert runs_made(before) == 2
    assert len(list((tmp_path / "cache").iterdir())) == 1
    assert (tmp_path / "progress.txt").read_text() == "test: decks 1 done, 0 cached, 1 failed of 2\n"
    assert capsys.readouterr().err == ("test: decks 0 done, 0 cached, 0 failed of 2\n"
                                       "test: decks 0 done, 0 cached, 1 failed of 2\n"
                                       "test: decks 1 done, 0 cached, 1 failed of 2\n")


# An ngspice that fails every deck named fail-, and holds back one of them. With two workers the held deck
# waits until the other failing deck has ended, so the two end in the order named. With one worker the other
# cannot start meanwhile, so the held deck only sleeps. The poll count bounds the wait on a broken pool.
DELAYING_NGSPICE = """#!/bin/sh
if [ "$1" = "-b" ] && grep -q -F '* divider {held}' deck.sp; then
    if [ {workers} -eq 1 ]; then sleep 0.2; fi
    if [ {workers} -gt 1 ]; then for poll in $(seq 600); do [ -f '{marker}' ] && break; sleep 0.05; done; fi
fi
if [ "$1" = "-b" ] && grep -q -F '* divider fail-' deck.sp; then
    echo "Error: stand-in refuses this deck"
    sed -n '1s/^\\* divider //p' deck.sp >> '{ended}'
    touch '{marker}'
    exit 1
fi
exec '{program}' "$@"
"""


def test_failures_listed_in_job_order_under_every_schedule(kit, tmp_path, monkeypatch):
    jobs = [divider("fail-first"), divider("between", lower="r2 out 0 3k"), divider("fail-second")]
    program = shutil.which("ngspice")
    messages = {}
    for workers in (1, 2):
        for held in ("fail-first", "fail-second"):
            case = tmp_path / f"{workers}-{held}"
            (case / "bin").mkdir(parents=True)
            stand_in = case / "bin" / "ngspice"
            stand_in.write_text(DELAYING_NGSPICE.format(held=held, workers=workers, marker=case / "marker",
                                                        ended=case / "ended.txt", program=program))
            stand_in.chmod(0o755)
            monkeypatch.setenv("PATH", f"{case / 'bin'}:{os.environ['PATH']}")
            with pytest.raises(RunError) as raised:
                run_jobs(jobs, kit=kit, stage="test", build=case / "build", planned=3, workers=workers,
                         progress=False)
            messages[workers, held] = str(raised.value).replace(str(case / "build"), "BUILD")

            # Every deck run, the failing ones in the order forced
            forced = ["fail-first", "fail-second"]
            if (workers, held) == (2, "fail-first"):
                forced.reverse()
            assert (case / "ended.txt").read_text().split() == forced
            assert len(list((case / "build" / "cache").iterdir())) == 1

    first, second = (run_folder_of(tmp_path / "1-fail-first" / "build", name).name
                     for name in ("fail-first", "fail-second"))
    expected = "2 deck(s) failed, stage stopped:\n" + "\n".join(
        f"BUILD/runs/{key}/deck.sp: ngspice exit status 1, ngspice.out reports 'Error: stand-in refuses this deck' "
        f"(log BUILD/runs/{key}/ngspice.log)" for key in (first, second))
    assert messages == {case: expected for case in messages}


def test_run_budget_counts_decks_to_run(kit, tmp_path):
    # One deck in the cache, and two equal decks that make one run: two decks to run.
    cached = divider("cached")
    new = divider("new", lower="r2 out 0 3k")
    jobs = [cached, new, dataclasses.replace(new, name="new-again"), divider("other")]
    run_jobs([cached], kit=kit, stage="budget", build=tmp_path, planned=1, workers=1, progress=False)

    before = run_counts()
    with pytest.raises(RunError, match="^budget: 2 decks to run, above the 1 that the stage plans$"):
        run_jobs(jobs, kit=kit, stage="budget", build=tmp_path, planned=1, workers=2, progress=False)
    assert runs_made(before) == 0

    results = run_jobs(jobs, kit=kit, stage="budget", build=tmp_path, planned=2, workers=2, progress=False)
    assert runs_made(before) == 2
    assert np.array_equal(results["new-again"]["v(out)"], results["new"]["v(out)"])


class Counted(Exception):
    pass


def counting_run_jobs(counts: list):
    """A run_jobs that counts the decks a stage gives it, and stops the stage before any run."""
    def run_jobs(jobs, *, stage, planned, **options):
        counts.append((stage, len(jobs), len({job.deck for job in jobs}), planned))
        raise Counted
    return run_jobs


@pytest.mark.parametrize("corners, devices, kinds", [
    (None, None, sweep_stage.STAGE_KINDS),
    (["tt"], None, sweep_stage.STAGE_KINDS),
    (["ff", "ss"], ["sg13_lv_pmos"], sweep_stage.STAGE_KINDS),
    (None, ["sg13_lv_nmos"], ("transfer", "series")),
    (["ss"], None, ("body", "output", "capacitance")),
])
def test_shipped_sweep_stage_fits_its_count(kit, tmp_path, monkeypatch, corners, devices, kinds):
    plan = plan_module.load()
    selection = select(plan, kit, corners, devices)
    counts = []
    monkeypatch.setattr(sweep_stage, "run_jobs", counting_run_jobs(counts))
    with pytest.raises(Counted):
        sweep_stage.run(plan, tmp_path, selection, kinds=kinds)
    (stage, jobs, decks, planned), = counts
    assert (stage, decks, planned) == ("sweep", jobs, sweep_stage.planned_runs(plan, selection, kinds))


def test_shipped_benches_fit_their_counts(kit, tmp_path, monkeypatch):
    plan = plan_module.load()
    counts = []
    monkeypatch.setattr(level3_stage, "run_jobs", counting_run_jobs(counts))
    monkeypatch.setattr(sections_stage, "run_jobs", counting_run_jobs(counts))
    monkeypatch.setattr(leakage_stage, "run_jobs", counting_run_jobs(counts))
    with pytest.raises(Counted):
        level3_stage.run(plan, tmp_path, select(plan, kit))
    with pytest.raises(Counted):
        sections_stage.run(plan, tmp_path)
    for corners, devices in ((None, None), (["ss"], ["sg13_lv_pmos"])):
        with pytest.raises(Counted):
            leakage_stage.run(plan, tmp_path, select(plan, kit, corners, devices))
    assert counts == [("level3", 5, 5, level3_stage.planned_runs()),
                      ("sections", 6, 6, sections_stage.planned_runs(plan)),
                      ("leakage", 6, 6, leakage_stage.planned_runs(select(plan, kit))),
                      ("leakage", 1, 1, 1)]


def test_stage_one_run_past_its_count_fails(kit, tmp_path, monkeypatch):
    plan = plan_module.load(SMALL)
    selection = select(plan, kit, ["tt"], ["sg13_lv_nmos"])
    sweep_count = sweep_stage.planned_runs(plan, selection)
    level3_count = level3_stage.planned_runs()
    sections_count = sections_stage.planned_runs(plan)
    leakage_count = leakage_stage.planned_runs(selection)
    monkeypatch.setattr(sweep_stage, "planned_runs", lambda *arguments: sweep_count - 1)
    monkeypatch.setattr(level3_stage, "planned_runs", lambda: level3_count - 1)
    monkeypatch.setattr(sections_stage, "planned_runs", lambda plan: sections_count - 1)
    monkeypatch.setattr(leakage_stage, "planned_runs", lambda selection: leakage_count - 1)

    before = run_counts()
    with pytest.raises(RunError, match=f"^sweep: {sweep_count} decks to run, above the {sweep_count - 1} that"):
        sweep_stage.run(plan, tmp_path, selection, jobs=2)
    with pytest.raises(RunError, match=f"^level3: {level3_count} decks to run, above the {level3_count - 1} that"):
        level3_stage.run(plan, tmp_path, selection, jobs=2)
    with pytest.raises(RunError, match=f"^sections: {sections_count} decks to run, above the {sections_count - 1}"):
        sections_stage.run(plan, tmp_path, jobs=2)
    with pytest.raises(RunError, match=f"^leakage: {leakage_count} decks to run, above the {leakage_count - 1} that"):
        leakage_stage.run(plan, tmp_path, selection, jobs=2)
    assert runs_made(before) == 0


def test_stage_at_its_count_runs(kit, tmp_path):
    plan = plan_module.load(SMALL)
    before = run_counts()
    level3_stage.run(plan, tmp_path, select(plan, kit), jobs=2)
    assert runs_made(before) == level3_stage.planned_runs()


def test_every_failed_deck_is_named(kit, tmp_path):
    bad_vector = CONTROL.replace("v(out) i(v1)", "v(out) i(v9)")
    jobs = [divider("bad-one", control=bad_vector), divider("bad-two", lower="r2 out 0 3k", control=bad_vector)]
    with pytest.raises(RunError, match="2 deck\\(s\\) failed") as raised:
        run_jobs(jobs, kit=kit, stage="test", build=tmp_path, planned=2, workers=2, progress=False)
    for run_folder in (tmp_path / "runs").iterdir():
        assert f"{run_folder / 'deck.sp'}: " in str(raised.value)
        assert f"(log {run_folder / 'ngspice.log'})" in str(raised.value)


def test_deck_without_one_thread_is_refused(kit, tmp_path):
    before = run_counts()
    for control in (CONTROL.replace("set num_threads=1\n", ""), CONTROL.replace("num_threads=1", "num_threads=2"),
                    CONTROL.replace("set num_threads=1\n", "set num_threads=1\nset num_threads=4\n")):
        with pytest.raises(RunError, match="threads: deck refused, its .control block must set num_threads=1 and no"):
            run_jobs([divider("threads", control=control)], kit=kit, stage="test", build=tmp_path, planned=1,
                     workers=1)
    assert runs_made(before) == 0


def test_progress_counts(kit, tmp_path, capsys):
    # Not a terminal: a line for each count, and a line a stage in progress.txt
    run_jobs([divider("first")], kit=kit, stage="sweep", build=tmp_path, planned=1, workers=1)
    run_jobs([divider("first"), divider("second", lower="r2 out 0 3k")], kit=kit, stage="level3", build=tmp_path,
             planned=1, workers=2)
    assert (tmp_path / "progress.txt").read_text() == ("sweep: decks 1 done, 0 cached, 0 failed of 1\n"
                                                       "level3: decks 2 done, 1 cached, 0 failed of 2\n")
    assert capsys.readouterr().err == ("sweep: decks 0 done, 0 cached, 0 failed of 1\n"
                                       "sweep: decks 1 done, 0 cached, 0 failed of 1\n"
                                       "level3: decks 1 done, 1 cached, 0 failed of 2\n"
                                       "level3: decks 2 done, 1 cached, 0 failed of 2\n")

    run_jobs([divider("first")], kit=kit, stage="sweep", build=tmp_path, planned=1, workers=1)
    assert (tmp_path / "progress.txt").read_text() == ("sweep: decks 1 done, 1 cached, 0 failed of 1\n"
                                                       "level3: decks 2 done, 1 cached, 0 failed of 2\n")


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_progress_on_a_terminal(kit, tmp_path, monkeypatch):
    terminal = Terminal()
    monkeypatch.setattr(sys, "stderr", terminal)
    run_jobs([divider("first"), divider("second", lower="r2 out 0 3k")], kit=kit, stage="sweep", build=tmp_path,
             planned=2, workers=1)
    assert terminal.getvalue() == ("\rsweep: decks 0 done, 0 cached, 0 failed of 2"
                                   "\rsweep: decks 1 done, 0 cached, 0 failed of 2"
                                   "\rsweep: decks 2 done, 0 cached, 0 failed of 2\n")


FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program (test stand-in)"; exit 0; fi
printf 'Note: Starting source stepping\\nWarning: source stepping failed\\nNote: Transient op started\\n' > ngspice.log
printf ' v-sweep v(out) i(v1)\\n' > out.txt
for i in 0 1 2 3 4 5 6 7 8 9 10; do echo " 0.$i 0.$i -1e-4" >> out.txt; done
"""


def test_nonconverged_point_fails_the_run(kit, tmp_path, monkeypatch):
    # A stand-in ngspice that writes a full output but reports the transient fallback.
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    with pytest.raises(RunError, match="source stepping failed"):
        run_jobs([divider("fallback")], kit=kit, stage="test", build=tmp_path / "build", planned=1, workers=1,
                 progress=False)
    assert list((tmp_path / "build" / "cache").iterdir()) == []


def test_refused_deck_quotes_the_first_error(kit, tmp_path):
    # The transfer deck with W = 1 nm: the kit's PSP refuses the instance, and only later lines of the log
    # name an error.
    plan = plan_module.load(SMALL)
    plan = dataclasses.replace(plan, transfer=dataclasses.replace(plan.transfer, width=0.001))
    job = sweep_job(plan, "transfer", plan.devices[0], Corner("tt", "mos_tt", 25.0, 1.2))
    assert " w=0.001u " in job.deck
    with pytest.raises(RunError) as raised:
        run_jobs([job], kit=kit, stage="test", build=tmp_path, planned=1, workers=1, progress=False)
    assert "ngspice exit status 1, ngspice.log reports 'Parameter W is out of bounds!' (log " in str(raised.value)
    log = next((tmp_path / "runs").iterdir()) / "ngspice.log"
    assert "Error: no such function as i," in log.read_text()


LOG = """
Circuit: * refused

Parameter W is out of bounds!
doAnalyses: 1 errors occurred during initialization detected in routine "OSDI setup_instance"

dc simulation(s) aborted
Error: no such function as i,
"""


def test_error_lines_in_the_order_written(tmp_path):
    (tmp_path / "ngspice.out").write_text("Batch mode\n\nComments and warnings go to log-file: ngspice.log\n")
    (tmp_path / "ngspice.log").write_text(LOG)
    assert error_lines(tmp_path) == [
        "ngspice.log reports 'Parameter W is out of bounds!'",
        "ngspice.log reports 'doAnalyses: 1 errors occurred during initialization detected in routine "
        "\"OSDI setup_instance\"'",
        "ngspice.log reports 'dc simulation(s) aborted'",
        "ngspice.log reports 'Error: no such function as i,'",
    ]

    # The console is written before ngspice opens its log.
    (tmp_path / "ngspice.out").write_text("Error: unknown option -z\n")
    assert error_lines(tmp_path)[:2] == ["ngspice.out reports 'Error: unknown option -z'",
                                         "ngspice.log reports 'Parameter W is out of bounds!'"]


def test_no_error_lines(tmp_path):
    assert error_lines(tmp_path) == []
    (tmp_path / "ngspice.log").write_text("Warning: Value of resistor rs is too small, set to 1.000000e-12\n"
                                          "No. of Data Rows : 101\n")
    assert error_lines(tmp_path) == []
