from dataclasses import dataclass

from caswing.stages.corners import corner_record


@dataclass(frozen=True)
class Named:
    name: str
    section: str = "mos_tt"
    temp: float = 25.0


@dataclass(frozen=True)
class Chosen:
    devices: tuple


TT, FF = Named("tt"), Named("ff", "mos_ff", -40.0)
NMOS, PMOS = Named("sg13_lv_nmos"), Named("sg13_lv_pmos")


def test_left_out_device_keeps_its_entry(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text("{}")
    record = corner_record(path, TT, Chosen((NMOS,)), [(TT, NMOS), (FF, NMOS)], [{"new": 1}, {"other": 2}],
                           lambda _: {"sg13_lv_nmos": {"old": 0}, "sg13_lv_pmos": {"kept": 3}})
    assert record == {"corner": "tt", "section": "mos_tt", "temp_c": 25.0,
                      "devices": {"sg13_lv_nmos": {"new": 1}, "sg13_lv_pmos": {"kept": 3}}}


def test_unreadable_or_missing_record_starts_afresh(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text("garbled")
    assert corner_record(path, TT, Chosen((NMOS,)), [(TT, NMOS)], [{"new": 1}], lambda _: {})["devices"] == \
        {"sg13_lv_nmos": {"new": 1}}

    def never(_):
        raise AssertionError("a missing record is not read")

    assert corner_record(tmp_path / "ff.json", FF, Chosen((PMOS,)), [(FF, PMOS)], [{"new": 2}],
                         never)["devices"] == {"sg13_lv_pmos": {"new": 2}}
