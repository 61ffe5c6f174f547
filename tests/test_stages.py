import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from caswing import kit as kit_module, plan as plan_module, pool, records
from caswing.cli import main
from caswing.pipeline import COMMANDS, PLAN_TEXT, STAGES, UNREAD
from caswing.plan import corners
from caswing.sweep import Sweep, sweep_job

SMALL = Path(__file__).parent / "cases" / "plan_small.toml"
STAGE_NAMES = COMMANDS["run"]
NMOS_SWEEP = "sweeps/transfer-sg13_lv_nmos-tt-25.npz"
NMOS_TABLE = "extract/thresholds-transfer-sg13_lv_nmos-tt-25.csv"
KEPT = re.compile(r"^(\w+): unchanged, \d+ outputs? kept$")


@pytest.fixture(scope="module", autouse=True)
def frozen(tmp_path_factory):
    # The keys read a copy of the source taken as the module starts, so that an edit to the working tree while
    # the tests run changes no key.
    copy = tmp_path_factory.mktemp("frozen") / "caswing"
    shutil.copytree(records.SOURCE_ROOT, copy, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(records.SOURCE_ROOT.parent / "veriloga", copy.parent / "veriloga")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(records, "SOURCE_ROOT", copy)
        yield copy


@pytest.fixture(scope="module")
def warm(small_build, tmp_path_factory):
    # A copy of the session's whole run, run again under the frozen source. That run keeps every stage unless the
    # source changed after the session's run.
    build = tmp_path_factory.mktemp("warm") / "build"
    shutil.copytree(small_build, build)
    assert main(["run", "--plan", str(SMALL), "--build", str(build), "--jobs", "2"]) == 0
    return build


@pytest.fixture
def build(warm, tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(warm, copy)
    return copy


@pytest.fixture
def command(capsys):
    def run(build, *words, plan=SMALL) -> set[str]:
        """Run one caswing command and give the stages that did work."""
        capsys.readouterr()
        assert main([*words, "--plan", str(plan), "--build", str(build), "--jobs", "2"]) == 0
        out = capsys.readouterr().out.splitlines()
        kept = {match.group(1) for match in map(KEPT.match, out) if match}
        names = COMMANDS.get(words[0], words[1:2])
        return set(names) - kept
    return run


def stamps(build) -> dict:
    return {path: path.stat().st_mtime_ns for folder in ("sweeps", "extract", "bench", "report", "stages")
            for path in (build / folder).rglob("*")}


# Whole runs

def read(build, name) -> dict:
    return json.loads((build / "stages" / f"{name}.json").read_text())


def test_second_run_does_no_stage_work(build, capsys):
    before, counted = stamps(build), pool.run_counts()
    assert main(["run", "--plan", str(SMALL), "--build", str(build), "--jobs", "2"]) == 0
    assert before == stamps(build)

    # One line a stage, and no stage reached the pool, so no deck was even looked up. The counts are the
    # process's, which the test's earlier runs began.
    counts = {name: len(read(build, name)["outputs"]) for name in STAGE_NAMES}
    assert counts["sweep"] > 1 and counts["level3"] == 1
    assert capsys.readouterr().out.splitlines() == [
        *(f"{name}: unchanged, {count} output{'' if count == 1 else 's'} kept" for name, count in counts.items()),
        f"ngspice runs: {counted['runs']}, cache hits: {counted['hits']}"]


def test_records_list_each_stage_outputs(build):
    outputs = {name: set(read(build, name)["outputs"]) for name in STAGE_NAMES}
    assert NMOS_SWEEP in outputs["sweep"] and NMOS_TABLE in outputs["extract"]
    assert outputs["level3"] == {"bench/level3.json"} and outputs["sections"] == {"bench/sections.json"}
    assert outputs["leakage"] == {f"leakage/{corner}.json" for corner in ("tt", "ff", "ss")}
    assert "report/index.md" in outputs["report"] and "fit/tt.json" in outputs["fit"]

    # Downstream inputs are the outputs of the stages they read, from those stages' records.
    assert set(read(build, "extract")["inputs"]) == outputs["sweep"]
    assert set(read(build, "fit")["inputs"]) == outputs["sweep"] | outputs["leakage"]
    assert set(read(build, "emit")["inputs"]) == outputs["fit"] | outputs["leakage"]
    assert set(read(build, "report")["inputs"]) == outputs["sweep"] | outputs["extract"] | outputs["fit"] \
        | outputs["level3"] | outputs["sections"] | outputs["devices"]
    assert read(build, "sweep")["inputs"] == {} and read(build, "level3")["inputs"] == {}
    assert read(build, "leakage")["inputs"] == {}


def test_bench_that_is_kept_prints_its_figures(build, warm, capsys):
    assert main(["bench", "level3", "--plan", str(SMALL), "--build", str(build)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "level3: unchanged, 1 output kept"
    assert out[1].startswith("integral_spread_mv = ") and out[2].startswith("linear_shift_mv = ")
    assert out[1:3] == read(warm, "level3")["said"]


def test_slice_keeps_a_record_of_its_own(build, command):
    slice_words = ("sweep", "--corner", "tt", "--device", "sg13_lv_nmos")
    assert command(build, *slice_words) == {"sweep"}
    assert (build / "stages" / "sweep--corner-tt--device-sg13_lv_nmos.json").is_file()
    assert command(build, *slice_words) == set()

    # The slice wrote the same sweeps again, so the whole run keeps everything.
    assert command(build, "run") == set()


# What reruns

@pytest.mark.parametrize("change, rerun", [
    (lambda text: text, set()),
    (lambda text: text + "# A comment changes the plan's hash, which the report names.\n", {"report"}),
    (lambda text: text.replace("method_spread_mv = 100", "method_spread_mv = 90"), {"report"}),
    (lambda text: text.replace("min_correlation = 0.999", "min_correlation = 0.998"), {"sweep", "extract", "report"}),
], ids=["unchanged", "comment", "findings", "series"])
def test_plan_change_reruns_the_stages_that_read_it(build, command, tmp_path, change, rerun):
    # The copy keeps the plan's file name, since the report names it.
    plan = tmp_path / "plans" / SMALL.name
    plan.parent.mkdir()
    plan.write_text(change(SMALL.read_text()))
    assert command(build, "run", plan=plan) == rerun
    assert command(build, "run", plan=plan) == set()


@pytest.fixture
def source(monkeypatch, tmp_path):
    # A copy of caswing's source stands for the real one in the keys, and the real code still runs.
    copy = tmp_path / "source" / "caswing"
    shutil.copytree(records.SOURCE_ROOT, copy, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(Path(__file__).parent.parent / "veriloga", copy.parent / "veriloga")
    monkeypatch.setattr(records, "SOURCE_ROOT", copy)
    return copy


@pytest.mark.parametrize("name, rerun", [
    (None, set()),
    ("plots.py", {"report"}),
    ("level3.py", {"level3", "report"}),
    ("decks/level3.sp.j2", {"level3"}),
    ("decks/leakage.sp.j2", {"leakage"}),
    ("model.py", {"fit", "emit", "devices", "report"}),
    # The emit stage's key takes the module's text. The real module compiles, and it is unchanged, so the
    # compiled file and the cards come out the same and nothing after emit runs again.
    ("../veriloga/caswing_mos.va", {"emit"}),
    ("../veriloga/caswing_leakage.vams", {"emit"}),
    # The sweep stage writes the same sweeps again, so the extraction that reads them is kept.
    ("capacitance.py", {"sweep", "report"}),
])
def test_source_change_reruns_the_stages_that_import_it(build, command, source, name, rerun):
    if name is not None:
        with open(source / name, "a") as stream:
            stream.write("\n")
    assert command(build, "run") == rerun
    assert command(build, "run") == set()


def delete(path):
    path.unlink()


def cut(path):
    path.write_bytes(path.read_bytes()[:100])


@pytest.mark.parametrize("name, damage, rerun", [
    (NMOS_SWEEP, delete, "sweep"),
    (NMOS_SWEEP, cut, "sweep"),
    (NMOS_TABLE, cut, "extract"),
    ("bench/level3.json", delete, "level3"),
    ("fit/tt.json", cut, "fit"),
    ("bench/sections.json", cut, "sections"),
    ("leakage/ss.json", cut, "leakage"),
    ("report/index.md", delete, "report"),
])
def test_missing_or_damaged_output_reruns_its_stage(build, command, name, damage, rerun):
    path = build / name
    digest = records.content_hash(path)
    damage(path)

    # The stage makes the same file again, so the stages that read it are kept.
    assert command(build, "run") == {rerun}
    if name != "report/index.md":
        assert records.content_hash(path) == digest


@pytest.mark.parametrize("stage, damage", [
    ("extract", delete),
    ("sweep", lambda path: path.write_text("{")),
    ("sections", lambda path: path.write_text(path.read_text().replace('"format": 1', '"format": 0'))),
    ("level3", lambda path: path.write_text(re.sub(r'"key": "\w+"', '"key": "0"', path.read_text()))),
    ("report", lambda path: path.write_text(path.read_text().replace('"outputs": {', '"outputs": {"x": 1, '))),
], ids=["missing", "garbled", "other format", "other key", "bad output table"])
def test_missing_or_damaged_record_reruns_its_stage(build, command, stage, damage):
    damage(build / "stages" / f"{stage}.json")
    assert command(build, "run") == {stage}
    assert command(build, "run") == set()


def test_changed_input_reruns_the_stage_that_reads_it(build, command):
    path = build / NMOS_SWEEP
    sweep = Sweep.load(path)
    Sweep(**{**sweep.__dict__, "id": sweep.id * 1.001}).save(path)
    assert command(build, "extract") == {"extract"}
    assert command(build, "extract") == set()
    assert command(build, "report") == {"report"}

    # The sweep stage finds its output changed and makes it again, and the extraction follows.
    assert command(build, "run") == {"sweep", "extract", "report"}


@pytest.mark.parametrize("name, word", [(NMOS_SWEEP, "extract"), (NMOS_TABLE, "report"), ("leakage/tt.json", "fit"),
                                        ("leakage/ss.json", "emit")])
def test_missing_input_fails_naming_the_file(build, error_line, name, word):
    (build / name).unlink()
    assert main([word, "--plan", str(SMALL), "--build", str(build)]) == 1
    assert error_line().startswith(f"{build / name}: ")


def test_leakage_of_another_temperature_or_garbled_stops_the_fit(build, error_line):
    path = build / "leakage" / "ff.json"
    before = (build / "fit" / "ff.json").read_text()
    record = json.loads(path.read_text())
    path.write_text(json.dumps(record | {"temp_c": 25.0}))
    assert main(["fit", "--plan", str(SMALL), "--build", str(build)]) == 1
    assert error_line() == f"{path}: key temp_c: 25.0 is not the corner's -40 C; run `caswing leakage` again"

    record["devices"]["sg13_lv_pmos"]["coefficients"]["gidl_body"] = "0.03"
    path.write_text(json.dumps(record))
    assert main(["fit", "--plan", str(SMALL), "--build", str(build)]) == 1
    assert error_line() == f"{path}: sg13_lv_pmos: leakage coefficient gidl_body: '0.03' is not a number"
    assert (build / "fit" / "ff.json").read_text() == before


# Declarations

def test_every_plan_table_is_named_by_a_stage():
    # A new plan table fails here until caswing/pipeline.py names the stages that read it.
    named = {section for stage in STAGES.values() for section in stage.plan if section != PLAN_TEXT}
    assert plan_module.KEYS[""] - named - set(UNREAD) == set()
    assert set(UNREAD) <= plan_module.KEYS[""] and not set(UNREAD) & named


def test_stages_read_only_earlier_stages():
    assert list(STAGES) == list(STAGE_NAMES)
    for index, stage in enumerate(STAGES.values()):
        assert set(stage.reads) <= set(STAGE_NAMES[:index]), stage.name
        assert records.module_file(records.SOURCE_ROOT, stage.module) is not None


def test_every_deck_template_is_named_by_a_stage():
    # A template whose name is put together at run time would be missed from the keys, and this fails.
    sources = records.Sources(records.SOURCE_ROOT)
    named = {path for stage in STAGES.values() if stage.decks
             for path in sources.templates(sources.closure(stage.module))}
    assert named == set((records.SOURCE_ROOT / "decks").glob("*.sp.j2"))


def test_closure_follows_imports_from_the_source(tmp_path):
    root = tmp_path / "caswing"
    (root / "stages").mkdir(parents=True)
    (root / "decks").mkdir()
    texts = {
        "__init__.py": "",
        "stages/__init__.py": "",
        "stages/first.py": "from caswing import near\nfrom caswing.named import value\nfrom . import second\n",
        "stages/second.py": "def late():\n    import caswing.late\n",
        "near.py": "from .deep import thing\nDECK = 'gate.sp.j2'\n",
        "named.py": "value = 1\n",
        "deep.py": "try:\n    import json\nexcept ImportError:\n    from caswing import fallback\n",
        "fallback.py": "",
        "late.py": "",
        "apart.py": "import caswing.late\nDECK = 'apart.sp.j2'\n",
    }
    for name, text in texts.items():
        (root / name).write_text(text)
    (root / "decks" / "gate.sp.j2").write_text('{% include "common.sp.j2" %}\n')
    (root / "decks" / "common.sp.j2").write_text("* common\n")
    (root / "decks" / "apart.sp.j2").write_text("* apart\n")

    sources = records.Sources(root)
    found = sources.closure("caswing.stages.first")
    assert {path.relative_to(root).as_posix() for path in found} == set(texts) - {"apart.py"}
    assert sources.templates(found) == [root / "decks" / "common.sp.j2", root / "decks" / "gate.sp.j2"]
    assert records.module_file(root, "caswing.absent") is None


def test_command_line_loads_no_stage_before_it_runs(build, frozen):
    # A warm run keeps every stage, so neither the stage modules nor the plotting and fitting libraries load.
    code = ("import sys\nfrom pathlib import Path\nfrom caswing import records\nfrom caswing.cli import main\n"
            f"records.SOURCE_ROOT = Path({str(frozen)!r})\n"
            f"status = main(['run', '--plan', {str(SMALL)!r}, '--build', {str(build)!r}])\n"
            "heavy = sorted(name for name in sys.modules if name.split('.')[0] in ('matplotlib', 'scipy', 'lmfit')"
            " or name.startswith('caswing.stages.'))\n"
            "print(status, heavy)\n")
    run = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert run.stdout.splitlines()[-1] == "0 []", run.stderr


# Include trees once a run

@pytest.fixture(scope="module")
def decks():
    plan = plan_module.load(SMALL)
    kit = kit_module.find_kit(name=plan.kit)
    return kit, [sweep_job(plan, "transfer", device, corner).deck
                 for corner in corners(plan, kit) for device in plan.devices]


def test_include_tree_read_once_a_run(decks, monkeypatch, tmp_path):
    kit, texts = decks
    outside = [kit.read_files(text, tmp_path) for text in texts]

    parsed, read = [], []
    dot_lines, read_bytes = kit_module._dot_lines, Path.read_bytes
    monkeypatch.setattr(kit_module, "_dot_lines", lambda text, path: parsed.append(path) or dot_lines(text, path))
    monkeypatch.setattr(Path, "read_bytes", lambda path: read.append(path) or read_bytes(path))
    with kit_module.once_a_run():
        inside = [kit.read_files(text, tmp_path) for text in texts]
        for path in inside[0]:
            kit_module.read_bytes(path)
        first = len(parsed), len(read)
        again = [kit.read_files(text, tmp_path) for text in texts]
        for path in again[0]:
            kit_module.read_bytes(path)
    assert inside == again == outside

    # Each file is read once in the run, and the second pass over the six decks parses only the decks.
    assert sorted(read) == sorted(set(read)) == sorted(inside[0])
    assert len(read) == first[1] and parsed[first[0]:] == [tmp_path / "deck.sp"] * len(texts)


def test_include_tree_read_again_by_the_next_run(decks, tmp_path):
    kit = decks[0]
    (tmp_path / "corners.lib").write_text(".lib fast\n.include first.inc\n.endl fast\n")
    for name in ("first.inc", "second.inc"):
        (tmp_path / name).write_text("r1 a 0 1k\n")
    with kit_module.once_a_run():
        assert tmp_path / "first.inc" in kit.read_files(".lib corners.lib fast\n", tmp_path)
        (tmp_path / "corners.lib").write_text(".lib fast\n.include second.inc\n.endl fast\n")
        assert tmp_path / "second.inc" not in kit.read_files(".lib corners.lib fast\n", tmp_path)
    with kit_module.once_a_run():
        assert tmp_path / "second.inc" in kit.read_files(".lib corners.lib fast\n", tmp_path)


def test_include_errors_repeat_within_a_run(decks, tmp_path):
    kit = decks[0]
    (tmp_path / "corners.lib").write_text(".lib fast\n.include absent.inc\n.endl fast\n")
    (tmp_path / "other.lib").write_text(".lib fast\n.endl fast\n")
    with kit_module.once_a_run():
        for _ in range(2):
            with pytest.raises(kit_module.KitError, match="absent.inc: file not found"):
                kit.read_files(".lib corners.lib fast\n", tmp_path)
            with pytest.raises(kit_module.KitError, match="other.lib: section slow not found"):
                kit.read_files(".lib other.lib slow\n", tmp_path)


def test_cache_key_alike_with_the_tree_read_once(tmp_path):
    plan = plan_module.load(SMALL)
    kit = kit_module.find_kit(name=plan.kit)
    job = sweep_job(plan, "transfer", plan.devices[1], corners(plan, kit)[2])
    version = pool.version_line(kit)
    key = pool._cache_key(job, kit, tmp_path, version)
    with kit_module.once_a_run():
        assert [pool._cache_key(job, kit, tmp_path, version) for _ in range(2)] == [key, key]
