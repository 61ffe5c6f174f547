import shutil
from pathlib import Path

import pytest

from caswing import plan as plan_module
from caswing.kit import CORNER_SECTIONS, KitError, find_kit, read_sections
from caswing.plan import PlanError

MOS_TT_DECK = """* mos_tt include tree
.lib cornerMOSlv.lib mos_tt
vd d 0 0.05
vg g 0 0.6
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set num_threads=1
op
.endc
.end
"""


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def copy_kit(kit, destination: Path, corner_lib_text: str | None) -> Path:
    """Build PDK_ROOT/ihp-sg13g2 in destination with our own cornerMOSlv.lib and the kit's other files linked."""
    ngspice = destination / kit.name / "libs.tech" / "ngspice"
    models = ngspice / "models"
    models.mkdir(parents=True)
    shutil.copyfile(kit.spiceinit, ngspice / ".spiceinit")
    (ngspice / "osdi").symlink_to(kit.root / "libs.tech" / "ngspice" / "osdi")
    for model in kit.models.iterdir():
        if model.name != "cornerMOSlv.lib":
            (models / model.name).symlink_to(model)
    if corner_lib_text is not None:
        (models / "cornerMOSlv.lib").write_text(corner_lib_text)
    return destination


def section_block(text: str, name: str) -> str:
    start = text.index(f".LIB {name}\n")
    end = text.index(f".ENDL {name}\n") + len(f".ENDL {name}\n")
    return text[start:end]


def test_shipped_corners(kit):
    assert kit.sections == {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss"}
    assert [kit.section(corner) for corner in ("tt", "ff", "ss")] == ["mos_tt", "mos_ff", "mos_ss"]
    sections = read_sections(kit.corner_lib)
    assert "mos_tt_mismatch" in sections and "mos_tt_stat" in sections
    with pytest.raises(KitError, match="cornerMOSlv.lib"):
        kit.section("sf")


def test_env_and_run_folder(kit, tmp_path):
    env = kit.env()
    assert (env["PDK"], env["PDK_ROOT"], env["OMP_NUM_THREADS"]) == ("ihp-sg13g2", str(kit.pdk_root), "1")
    kit.prepare_run_folder(tmp_path / "run")
    assert (tmp_path / "run" / ".spiceinit").read_bytes() == kit.spiceinit.read_bytes()


def test_copied_lib_maps_the_same(kit, tmp_path):
    copy_kit(kit, tmp_path, kit.corner_lib.read_text())
    assert find_kit(tmp_path).sections == CORNER_SECTIONS


def test_section_as_the_kit_spells_it(kit, tmp_path):
    text = kit.corner_lib.read_text().replace(".LIB mos_ss\n", ".LIB MOS_SS\n").replace(".ENDL mos_ss\n", ".ENDL MOS_SS\n")
    copy_kit(kit, tmp_path, text)
    assert find_kit(tmp_path).sections == {"tt": "mos_tt", "ff": "mos_ff", "ss": "MOS_SS"}


def test_missing_section(kit, tmp_path):
    text = kit.corner_lib.read_text()
    copy_kit(kit, tmp_path, text.replace(section_block(text, "mos_ff"), ""))
    with pytest.raises(KitError, match=r"cornerMOSlv\.lib.*mos_ff"):
        find_kit(tmp_path)


def test_repeated_section(kit, tmp_path):
    text = kit.corner_lib.read_text()
    copy_kit(kit, tmp_path, text + section_block(text, "mos_tt"))
    with pytest.raises(KitError, match=r"cornerMOSlv\.lib.*mos_tt appears twice"):
        find_kit(tmp_path)


def test_unclosed_section(kit, tmp_path):
    text = kit.corner_lib.read_text()
    copy_kit(kit, tmp_path, text.replace(".ENDL mos_fs_mismatch\n", ""))
    with pytest.raises(KitError, match=r"cornerMOSlv\.lib.*mos_fs_mismatch"):
        find_kit(tmp_path)


def test_missing_corner_lib(kit, tmp_path):
    copy_kit(kit, tmp_path, None)
    with pytest.raises(KitError, match=r"cornerMOSlv\.lib"):
        find_kit(tmp_path)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        find_kit(name="nokit")


def test_missing_root(tmp_path):
    with pytest.raises(KitError, match=str(tmp_path / "none")):
        find_kit(tmp_path / "none")


def test_read_files_mos_tt(kit, tmp_path):
    osdi = kit.root / "libs.tech" / "ngspice" / "osdi"
    expected = {
        kit.models / "cornerMOSlv.lib",
        kit.models / "sg13g2_moslv_mod.lib",
        kit.models / "sg13g2_moslv_parm.lib",
        # ngspice opens the includes of the other sections too
        kit.models / "sg13g2_moslv_mismatch.lib",
        kit.models / "sg13g2_moslv_mod_mismatch.lib",
        kit.models / "sg13g2_moslv_stat.lib",
        kit.spiceinit,
        osdi / "psp103.osdi",
        osdi / "psp103_nqs.osdi",
        osdi / "r3_cmc.osdi",
        osdi / "mosvar.osdi",
    }
    files = kit.read_files(MOS_TT_DECK, tmp_path)
    assert len(files) == len(set(files))
    assert set(files) == expected


def test_read_files_own_includes(kit, tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.inc").write_text(".include leaf.inc\n")
    (tmp_path / "cells" / "leaf.inc").write_text("r1 a 0 1k\n")
    (tmp_path / "corners.lib").write_text(".lib fast\n.include cells/top.inc\n.endl fast\n"
                                          ".lib slow\n.include absent.inc\n.endl slow\n")
    deck = f".lib corners.lib fast\n.control\npre_osdi {kit.root}/libs.tech/ngspice/osdi/r3_cmc.osdi\n.endc\n"
    (tmp_path / "absent.inc").write_text("r2 b 0 1k\n")
    files = kit.read_files(deck, tmp_path)
    assert {tmp_path / "corners.lib", tmp_path / "cells" / "top.inc", tmp_path / "cells" / "leaf.inc",
            tmp_path / "absent.inc"} <= set(files)

    # ngspice stops on a missing include of an unused section too
    (tmp_path / "absent.inc").unlink()
    with pytest.raises(KitError, match="absent.inc"):
        kit.read_files(".lib corners.lib fast\n", tmp_path)
    with pytest.raises(KitError, match="absent.inc"):
        kit.read_files(".lib corners.lib slow\n", tmp_path)
    (tmp_path / "absent.inc").write_text("r2 b 0 1k\n")
    with pytest.raises(KitError, match="corners.lib: section typical not found"):
        kit.read_files(".lib corners.lib typical\n", tmp_path)
    with pytest.raises(KitError, match="nothere.osdi"):
        kit.read_files(".control\npre_osdi nothere.osdi\n.endc\n", tmp_path)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        find_kit()


LV_SUBCIRCUITS = ("sg13_lv_nmos", "sg13_lv_pmos", "nmoscl_2", "nmoscl_4")


def with_section_include(kit, tmp_path, section: str, include: str, files: dict[str, str]):
    text = kit.corner_lib.read_text()
    block = section_block(text, section)
    assert block.count(".include sg13g2_moslv_mod.lib") == 1
    copy_kit(kit, tmp_path, text.replace(block, block.replace(".include sg13g2_moslv_mod.lib", include)))
    models = tmp_path / kit.name / "libs.tech" / "ngspice" / "models"
    for name, body in files.items():
        (models / name).write_text(body)
    return find_kit(tmp_path)


def test_subcircuits_of_the_corner_sections(kit):
    assert [kit.subcircuits(corner) for corner in ("tt", "ff", "ss")] == [LV_SUBCIRCUITS] * 3
    with pytest.raises(KitError, match="no section for corner 'sf'"):
        kit.subcircuits("sf")


FF_ONLY = """* nmos only, in capitals, with a local subcircuit
.subckt SG13_LV_NMOS d g s b
.subckt inner a b
r1 a b 1k
.ends inner
.include sg13g2_moslv_parm.lib
.ends SG13_LV_NMOS
.lib parts.lib extra
"""
PARTS = """.lib extra
.subckt extra_cell a b
r1 a b 1k
.ends
.endl extra
.lib other
.subckt other_cell a b
r1 a b 1k
.ends
.endl other
"""


def test_subcircuits_follow_the_section(kit, tmp_path):
    copied = with_section_include(kit, tmp_path, "mos_ff", ".include ff_only.lib",
                                  {"ff_only.lib": FF_ONLY, "parts.lib": PARTS})
    assert copied.subcircuits("ff") == ("SG13_LV_NMOS", "extra_cell")
    assert copied.subcircuits("tt") == LV_SUBCIRCUITS

    # The first device matches without case, as ngspice reads it, and the second is missing from mos_ff.
    plan = plan_module.load()
    with pytest.raises(PlanError) as raised:
        plan_module.check_devices(plan, copied)
    assert str(raised.value) == (f'{plan.path}: [[device]] 2 name: "sg13_lv_pmos" is not a subcircuit of '
                                 "section mos_ff of cornerMOSlv.lib")


def test_subcircuits_of_a_broken_include(kit, tmp_path):
    copied = with_section_include(kit, tmp_path / "absent", "mos_ss", ".include absent.lib", {})
    with pytest.raises(KitError, match=r"absent\.lib: file not found \(included by .*cornerMOSlv\.lib, line \d+\)"):
        copied.subcircuits("ss")
    plan = plan_module.load()
    with pytest.raises(KitError, match=r"absent\.lib: file not found"):
        plan_module.check_devices(plan, copied)

    copied = with_section_include(kit, tmp_path / "section", "mos_ss", ".lib parts.lib nosuch", {"parts.lib": PARTS})
    with pytest.raises(KitError, match=r"parts\.lib: section nosuch not found"):
        copied.subcircuits("ss")
