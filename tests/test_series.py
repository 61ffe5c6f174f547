import dataclasses
import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from damage import damaging_ngspice
from misses import miss

from caswing import findings, report, series
from caswing import plan as plan_module
from caswing.cli import main
from caswing.kit import find_kit
from caswing.plan import Corner, Device
from caswing.pool import Job, run_jobs
from caswing.selection import select
from caswing.series import LOW_CORRELATION, OFF_INTERSECTION, USED, OwnSweep, SeriesError, SeriesSweep, regress

SMALL = str(Path(__file__).parent / "cases" / "plan_small.toml")
LENGTHS = np.array([1.0, 2.0, 5.0, 10.0])
GATES = np.array([0.6, 0.9, 1.2, 1.5])
CURRENTS = np.array([0.7e-6, 1.3e-6, 1.7e-6, 2.0e-6])
RHO = np.array([6800.0, 3800.0, 2900.0, 2500.0])
DELTA_L = 0.05
RESISTANCE = 300.0
NMOS = Device("sg13_lv_nmos", "n")
PMOS = Device("sg13_lv_pmos", "p")
TT = Corner("tt", "mos_tt", 25.0, 1.2)


def drains(delta_l=DELTA_L, resistance=RESISTANCE, rho=RHO):
    # Drain voltage of a device of mask length L at forced current I: I (Rs + Rd + rho (L - dL)).
    return CURRENTS[None, :] * (resistance + rho[None, :] * (LENGTHS[:, None] - delta_l))


def run(vd, lengths=LENGTHS, voltages=GATES, currents=CURRENTS, correlation=0.999, spread=0.01, lines=3, **options):
    return regress(lengths, voltages, currents, vd, correlation, spread, lines, **options)


def test_known_lines_recovered_exactly():
    result = run(drains())
    assert result.common
    assert result.delta_l_um == pytest.approx(DELTA_L, abs=1e-9)
    assert result.resistance_ohm == pytest.approx(RESISTANCE, abs=1e-6)
    assert [line.status for line in result.lines] == [USED] * 4
    assert all(abs(line.miss_um) < 1e-9 for line in result.lines)
    assert all(line.correlation == pytest.approx(1.0) for line in result.lines)

    # The slope is I rho in V/um and the intercept I (Rs + Rd - rho dL) in V.
    first = result.lines[0]
    assert first.slope == pytest.approx(CURRENTS[0] * RHO[0])
    assert first.intercept == pytest.approx(CURRENTS[0] * (RESISTANCE - RHO[0] * DELTA_L))


def test_negative_delta_l_and_resistance_recovered():
    result = run(drains(delta_l=-0.2, resistance=-400.0))
    assert (result.delta_l_um, result.resistance_ohm) == (pytest.approx(-0.2, abs=1e-9), pytest.approx(-400.0))


def test_both_orders_of_length_and_gate_voltage():
    expected = run(drains())
    vd = drains()
    flipped_lengths = run(vd[::-1], lengths=LENGTHS[::-1])
    flipped_gates = run(vd[:, ::-1], voltages=GATES[::-1], currents=CURRENTS[::-1])
    for result in (flipped_lengths, flipped_gates):
        assert result.delta_l_um == pytest.approx(expected.delta_l_um, abs=1e-12)
        assert result.resistance_ohm == pytest.approx(expected.resistance_ohm, abs=1e-9)
        assert [line.vg for line in result.lines] == list(GATES)
        assert [line.current for line in result.lines] == list(CURRENTS)


def bent(vd, column, size):
    bent = vd.copy()
    bent[:, column] += size * np.array([1.0, -1.0, -1.0, 1.0]) * CURRENTS[column] * 100
    return bent


def test_line_just_under_the_correlation_bound_is_flagged():
    vd = bent(drains(), 3, 1.0)
    correlation = float(np.corrcoef(LENGTHS, vd[:, 3])[0, 1])
    assert 0.99 < correlation < 1
    under = run(vd, correlation=correlation + 1e-9, spread=1.0)
    assert [line.status for line in under.lines] == [USED, USED, USED, LOW_CORRELATION]
    assert under.lines[3].correlation == pytest.approx(correlation)
    at = run(vd, correlation=correlation - 1e-9, spread=1.0)
    assert at.lines[3].status == USED


def shifted(vd, column, miss_um):
    # Move one line sideways so that it reaches the common resistance miss_um away from dL.
    moved = vd.copy()
    moved[:, column] -= CURRENTS[column] * RHO[column] * miss_um
    return moved


def test_line_off_the_intersection_is_dropped():
    result = run(shifted(drains(), 3, 0.05))
    assert [line.status for line in result.lines] == [USED, USED, USED, OFF_INTERSECTION]
    assert result.delta_l_um == pytest.approx(DELTA_L, abs=1e-9)
    assert result.resistance_ohm == pytest.approx(RESISTANCE, abs=1e-6)
    assert result.lines[3].miss_um == pytest.approx(0.05, abs=1e-9)
    assert result.spread_um == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_a_far_line_at_either_end_is_left_out(first, second):
    # One line far off and one a little off: the far one goes, whether it is the steepest line or the flattest.
    vd = shifted(shifted(drains(), first, 0.2), second, 0.004)
    result = run(vd, spread=0.01, lines=3)
    assert result.lines[first].status == OFF_INTERSECTION
    assert [line.status for k, line in enumerate(result.lines) if k != first] == [USED] * 3
    assert abs(result.delta_l_um - DELTA_L) < 0.01


SEVEN_GATES = np.array([0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2])
SEVEN_CURRENTS = np.linspace(0.7e-6, 1.7e-6, 7)
SEVEN_RHO = np.array([6800.0, 5300.0, 4400.0, 3800.0, 3400.0, 3100.0, 2900.0])


def seven(misses: dict[int, float]) -> np.ndarray:
    vd = SEVEN_CURRENTS[None, :] * (RESISTANCE + SEVEN_RHO[None, :] * (LENGTHS[:, None] - DELTA_L))
    for column, miss in misses.items():
        vd[:, column] -= SEVEN_CURRENTS[column] * SEVEN_RHO[column] * miss
    return vd


@pytest.mark.parametrize("misses, kept", [
    ({3: 0.2, 0: 0.004}, [4, 5, 6]),
    ({3: 0.2, 6: 0.004}, [0, 1, 2]),
    ({3: 0.2, 0: 0.004, 6: 0.006}, [0, 1, 2]),
    ({3: 0.2, 0: 0.006, 6: 0.004}, [4, 5, 6]),
])
def test_equal_runs_split_by_the_smaller_worst_miss(misses, kept):
    # A far line in the middle leaves two runs of three; the one that meets more closely is kept.
    result = regress(LENGTHS, SEVEN_GATES, SEVEN_CURRENTS, seven(misses), 0.999, 0.01, 3)
    assert [k for k, line in enumerate(result.lines) if line.status == USED] == kept


def test_equal_runs_that_meet_exactly_keep_the_higher_gate_voltages():
    result = regress(LENGTHS, SEVEN_GATES, SEVEN_CURRENTS, seven({3: 0.2}), 0.999, 0.01, 3)
    assert [k for k, line in enumerate(result.lines) if line.status == USED] == [4, 5, 6]
    assert result.resistance_ohm == pytest.approx(RESISTANCE, abs=1e-6)


def test_longer_run_beats_a_closer_shorter_one():
    result = regress(LENGTHS, SEVEN_GATES, SEVEN_CURRENTS, seven({2: 0.2, 3: 0.004}), 0.999, 0.01, 3)
    assert [k for k, line in enumerate(result.lines) if line.status == USED] == [3, 4, 5, 6]


def test_low_correlation_line_splits_the_run():
    vd = seven({})
    vd[:, 4] += np.array([1.0, -1.0, -1.0, 1.0]) * SEVEN_CURRENTS[4] * 200
    result = regress(LENGTHS, SEVEN_GATES, SEVEN_CURRENTS, vd, 0.99999, 0.01, 3)
    assert [line.status for line in result.lines] == [USED] * 4 + [LOW_CORRELATION, OFF_INTERSECTION,
                                                                    OFF_INTERSECTION]


def test_miss_just_past_the_bound():
    # Three lines meet exactly and the fourth is moved aside; its miss after the fit sets the limit.
    moved = shifted(drains(), 3, 0.03)
    miss = max(abs(line.miss_um) for line in run(moved, spread=1.0).lines)
    assert [line.status for line in run(moved, spread=miss * (1 + 1e-9)).lines] == [USED] * 4
    assert [line.status for line in run(moved, spread=miss * (1 - 1e-9)).lines] == [USED] * 3 + [OFF_INTERSECTION]


def test_too_few_lines_give_no_common_point():
    result = run(shifted(shifted(drains(), 0, 0.2), 2, -0.2), lines=3)
    assert not result.common and not result.used
    assert math.isnan(result.delta_l_um) and math.isnan(result.resistance_ohm)
    assert [line.status for line in result.lines] == [OFF_INTERSECTION] * 4
    assert all(math.isfinite(line.miss_um) for line in result.lines)


def test_given_gates_fix_the_lines():
    result = run(shifted(drains(), 2, 0.05), gates=(0.6, 0.9, 1.5))
    assert [line.status for line in result.lines] == [USED, USED, OFF_INTERSECTION, USED]
    assert result.resistance_ohm == pytest.approx(RESISTANCE, abs=1e-6)
    kept_bad = run(shifted(drains(), 2, 0.05), gates=tuple(GATES))
    assert kept_bad.spread_um > 0.04


@pytest.mark.parametrize("options, message", [
    (dict(lengths=np.array([1.0]), vd=np.ones((1, 4))), "two different lengths or more"),
    (dict(lengths=np.array([1.0, 1.0, 5.0, 10.0])), "two different lengths or more"),
    (dict(lengths=np.array([0.0, 2.0, 5.0, 10.0])), "length is not positive"),
    (dict(voltages=np.array([0.6, 0.6, 1.2, 1.5])), "gate voltage is given twice"),
    (dict(currents=CURRENTS[:3]), "3 forced currents against 4 gate voltages"),
    (dict(vd=np.ones((4, 3))), r"shape \(4, 3\)"),
    (dict(vd=np.where(np.eye(4, dtype=bool), np.nan, 1.0)), "not finite and positive"),
    (dict(vd=-np.ones((4, 4))), "not finite and positive"),
    (dict(currents=np.array([1e-6, 0, 1e-6, 1e-6])), "not finite and positive"),
    (dict(lengths=None), "lengths"),
])
def test_bad_input_raises(options, message):
    arguments = dict(vd=drains(), lengths=LENGTHS, voltages=GATES, currents=CURRENTS)
    arguments.update(options)
    with pytest.raises(SeriesError, match=message):
        run(**arguments)


def test_parallel_lines_raise():
    vd = drains(rho=np.full(4, 3000.0))
    with pytest.raises(SeriesError, match="parallel"):
        run(vd)


# The sweep record

def record(**changes) -> SeriesSweep:
    values = dict(device=NMOS.name, polarity="n", corner="tt", section="mos_tt", temp=25.0, added_ohms=0.0,
                  vd_linear=0.05, width=1.0, vg=GATES.copy(), lengths=LENGTHS.copy(), current=CURRENTS.copy(),
                  vd=drains(), vth_psp=np.full((4, 4), 0.25))
    values.update(changes)
    return SeriesSweep(**values)


def test_record_round_trip(tmp_path):
    path = tmp_path / "series.npz"
    record().save(path)
    loaded = SeriesSweep.load(path)
    assert np.array_equal(loaded.vd, drains()) and loaded.device == NMOS.name and loaded.temp == 25.0


@pytest.mark.parametrize("changes, message", [
    (dict(vd=-drains()), "not positive"),
    (dict(current=np.zeros(4)), "not positive"),
    (dict(vd=drains()[:3]), r"vd has shape \(3, 4\), expected \(4, 4\)"),
    (dict(vth_psp=np.full((4, 4), np.nan)), "vth_psp holds a value that is not finite"),
    (dict(vg=GATES[::-1].copy()), "strictly ascending"),
    (dict(polarity="x"), "polarity"),
    (dict(added_ohms=-1.0), "added_ohms is negative"),
])
def test_bad_record_refused(tmp_path, changes, message):
    path = tmp_path / "series.npz"
    record(**changes).save(path)
    with pytest.raises(SeriesError, match=message):
        SeriesSweep.load(path)


@pytest.mark.parametrize("kind, make, dropped", [
    (SeriesSweep, lambda: record(), "vth_psp"),
    (OwnSweep, lambda: own_record(), "current_zero"),
])
def test_garbled_or_missing_record_refused(tmp_path, kind, make, dropped):
    path = tmp_path / "record.npz"
    path.write_text("not an archive")
    with pytest.raises(SeriesError, match="not a zip archive"):
        kind.load(path)
    with pytest.raises(SeriesError, match="cannot read"):
        kind.load(tmp_path / "none.npz")
    arrays = {field.name: getattr(make(), field.name) for field in dataclasses.fields(kind)}
    del arrays[dropped]
    np.savez(path, **arrays)
    with pytest.raises(SeriesError, match=f"lacks the array {dropped}"):
        kind.load(path)


def vectors_for(plan, device, drain=None, current=None, scale=None):
    gates = series.gate_voltages(plan)
    sign = device.sign
    count = len(plan.series.lengths)
    values = {"scale": sign * gates if scale is None else scale,
              "i(vp)": -sign * np.full(len(gates), 1e-6) if current is None else current}
    for index in range(count):
        values[f"v(d{index})"] = sign * np.full(len(gates), 0.01 * (index + 1)) if drain is None else drain
        values[f"@n.x{index}.n{device.name}[vth]"] = np.full(len(gates), 0.3)
    return values


def test_loader_gives_magnitudes_for_both_devices():
    plan = plan_module.load(SMALL)
    for device in (NMOS, PMOS):
        loaded = series.load_series(plan, device, TT, vectors_for(plan, device), "deck")
        assert np.all(loaded.current == 1e-6) and np.all(loaded.vd[1] == pytest.approx(0.02))
        assert loaded.polarity == device.polarity and loaded.added_ohms == 0
    added = series.load_series(plan, NMOS, TT, vectors_for(plan, NMOS), "deck", added=True)
    assert added.added_ohms == plan.series.added_ohms


def test_loader_refuses_wrong_signs_and_grid():
    plan = plan_module.load(SMALL)
    gates = series.gate_voltages(plan)
    wrong = np.full(len(gates), 0.01)
    wrong[2] = -0.01
    with pytest.raises(SeriesError, match=r"L 1 um drain voltage is not positive at Vg 1.2 V"):
        series.load_series(plan, NMOS, TT, vectors_for(plan, NMOS, drain=wrong), "deck")
    with pytest.raises(SeriesError, match="forced current is not positive at Vg 0.6 V"):
        series.load_series(plan, PMOS, TT, vectors_for(plan, PMOS, current=-np.full(len(gates), 1e-6)), "deck")
    with pytest.raises(SeriesError, match="gate sweep is not the plan's 0.6 to 1.5 V"):
        series.load_series(plan, NMOS, TT, vectors_for(plan, NMOS, scale=gates + 0.01), "deck")


def test_stale_record_refused(tmp_path):
    plan = plan_module.load(SMALL)
    loaded = series.load_series(plan, NMOS, TT, vectors_for(plan, NMOS), "deck")
    series.check_slice(loaded, plan, NMOS, TT, False, tmp_path)
    with pytest.raises(SeriesError, match="added_ohms 0.0, the plan 100.0"):
        series.check_slice(loaded, plan, NMOS, TT, True, tmp_path)
    with pytest.raises(SeriesError, match="corner tt, the plan ff"):
        series.check_slice(loaded, plan, NMOS, Corner("ff", "mos_tt", 25.0, 1.2), False, tmp_path)
    other = dataclasses.replace(loaded, vg=loaded.vg[:-1], current=loaded.current[:-1], vd=loaded.vd[:, :-1])
    with pytest.raises(SeriesError, match="sweep vg differs"):
        series.check_slice(other, plan, NMOS, TT, False, tmp_path)


# Results on disk

def result_of(plain=None, added=None, own=None):
    plan = plan_module.load()
    plain = plain or record(vg=GATES, current=CURRENTS, vd=drains())
    added = added or record(added_ohms=100.0, vd=drains(resistance=RESISTANCE + 200))
    own = own or own_record()
    return plan, series.result(dataclasses.replace(plan, series=dataclasses.replace(plan.series, min_lines=3)),
                               plain, added, own)


def test_result_round_trip(tmp_path):
    _, found = result_of()
    assert found.shift_ohm == pytest.approx(200.0)
    assert found.vd_reached == (pytest.approx(drains().min()), pytest.approx(drains().max()))
    path = tmp_path / "series.json"
    series.write_result(path, found)
    again = series.read_result(path)
    assert again.plain.resistance_ohm == pytest.approx(RESISTANCE)
    assert again.added.resistance_ohm == pytest.approx(RESISTANCE + 200)
    assert [line.status for line in again.plain.lines] == [line.status for line in found.plain.lines]
    assert again.lengths == tuple(LENGTHS)


@pytest.mark.parametrize("old, new, message", [
    ('"corner": "tt",', '"corner": "tt"', "not a series result"),
    ('"status": "used"', '"status": "fine"', "line status 'fine'"),
    ('"width_um": 1.0', '"width_um": true', "width_um True is not a finite number"),
    ('"vd_reached_v": [', '"vd_reached_v": [1, ', "vd_reached_v is not a pair"),
])
def test_garbled_result_refused(tmp_path, old, new, message):
    _, found = result_of()
    path = tmp_path / "series.json"
    series.write_result(path, found)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SeriesError, match=re.escape(message)):
        series.read_result(path)
    with pytest.raises(SeriesError, match="cannot read"):
        series.read_result(tmp_path / "none.json")


# PSP's own series resistance

OWN = np.array([[210.0, 200.0, 190.0, 180.0], [214.0, 204.0, 194.0, 184.0]])
ZERO_CURRENTS = np.array([[20e-6, 30e-6, 40e-6, 50e-6], [2e-6, 3e-6, 4e-6, 5e-6]])


def own_record(resistance=OWN, **changes) -> OwnSweep:
    # Currents that give the table: Vd / I less Vd / I0 is the resistance.
    current = 0.05 / (0.05 / ZERO_CURRENTS + resistance)
    values = dict(device=NMOS.name, polarity="n", corner="tt", section="mos_tt", temp=25.0, vd_linear=0.05,
                  width=1.0, multiplier="sg13g2_lv_nmos_rsw1", multiplier_value=0.72, vg=GATES.copy(),
                  lengths=np.array([1.0, 10.0]), current=current, current_zero=ZERO_CURRENTS.copy())
    values.update(changes)
    return OwnSweep(**values)


def test_own_record_reads_its_resistance(tmp_path):
    path = tmp_path / "own.npz"
    own_record().save(path)
    loaded = OwnSweep.load(path)
    assert loaded.resistance == pytest.approx(OWN, rel=1e-9)
    assert loaded.multiplier == "sg13g2_lv_nmos_rsw1" and loaded.multiplier_value == 0.72


@pytest.mark.parametrize("changes, message", [
    (dict(current=-ZERO_CURRENTS), "current is not positive at L 1 um, Vg 0.6 V"),
    (dict(current_zero=np.where(np.eye(2, 4, 2) > 0, 0, ZERO_CURRENTS)),
     "current with the multiplier at 0 is not positive at L 1 um, Vg 1.2 V"),
    (dict(resistance=np.where(np.eye(2, 4, 2) > 0, 0, OWN)),
     "with sg13g2_lv_nmos_rsw1 at 0 the current is not above the section's at L 1 um, Vg 1.2 V"),
    (dict(current_zero=ZERO_CURRENTS[:1]), r"current_zero has shape (1, 4), expected (2, 4)"),
    (dict(vd_linear=0.0), "vd_linear is not positive"),
    (dict(lengths=np.array([10.0, 1.0])), "lengths is not positive and strictly ascending"),
    (dict(multiplier=""), "multiplier is empty"),
])
def test_bad_own_record_refused(tmp_path, changes, message):
    path = tmp_path / "own.npz"
    own_record(**changes).save(path)
    with pytest.raises(SeriesError, match=re.escape(message)):
        OwnSweep.load(path)


def own_vectors(plan, device, section=1e-6, zero=2e-6, scale=None):
    gates = series.gate_voltages(plan)
    sign = device.sign
    values = []
    for current in (section, zero):
        vectors = {"scale": sign * gates if scale is None else scale}
        for index in range(2):
            vectors[f"i(vi{index})"] = sign * np.full(len(gates), current)
        values.append(vectors)
    return values


def test_own_loader_gives_magnitudes_and_refuses_an_override_that_did_not_take():
    plan = plan_module.load(SMALL)
    for device in (NMOS, PMOS):
        loaded = series.load_own(plan, device, TT, 0.7, *own_vectors(plan, device), ("a", "b"))
        assert loaded.resistance == pytest.approx(np.full((2, 4), 0.05 / 1e-6 - 0.05 / 2e-6))
        assert list(loaded.lengths) == [1, 10] and loaded.multiplier == series.multiplier_name(device)
    with pytest.raises(SeriesError, match=r"^a and b: with sg13g2_lv_pmos_rsw1 at 0 the current is not above the "
                                          r"section's at L 1 um, Vg 0.6 V, so the override did not take$"):
        series.load_own(plan, PMOS, TT, 0.7, *own_vectors(plan, PMOS, zero=1e-6), ("a", "b"))
    with pytest.raises(SeriesError, match="current is not positive at L 1 um, Vg 0.6 V"):
        series.load_own(plan, PMOS, TT, 0.7, *own_vectors(plan, PMOS, section=-1e-6), ("a", "b"))
    with pytest.raises(SeriesError, match="^a: gate sweep is not the plan's 0.6 to 1.5 V"):
        series.load_own(plan, NMOS, TT, 0.7, *own_vectors(plan, NMOS, scale=np.zeros(4)), ("a", "b"))


def test_own_decks_set_the_multiplier_to_zero_after_the_lib_line():
    plan = plan_module.load(SMALL)
    section, zero = series.own_jobs(plan, PMOS, TT)
    assert ".param" not in section.deck
    lines = zero.deck.splitlines()
    assert lines.index(".param sg13g2_lv_pmos_rsw1 = 0") > lines.index(".lib cornerMOSlv.lib mos_tt")
    for job in (section, zero):
        assert "vd d 0 -0.05" in lines and "dc vg -0.6 -1.5 -0.3" in job.deck
        assert "l=1u" in job.deck and "l=10u" in job.deck and "l=2u" not in job.deck
    assert section.name == "series_psp-sg13_lv_pmos-tt-25" and zero.name == "series_psp_zero-sg13_lv_pmos-tt-25"


def test_section_parameter_read_from_its_own_section(tmp_path):
    library = tmp_path / "corner.lib"
    library.write_text("* head\n.LIB mos_tt\n  .param sg13g2_lv_nmos_rsw1   = 0.7200 $ typical\n.ENDL mos_tt\n"
                       ".LIB mos_ss\n  .lib other.lib mos_tt\n  .param sg13g2_lv_nmos_rsw1 = 0.6560\n.ENDL mos_ss\n"
                       ".LIB mos_ff\n  .param sg13g2_lv_nmos_rsw1 = fast\n.ENDL mos_ff\n")
    assert series.section_parameter(library, "mos_tt", "sg13g2_lv_nmos_rsw1") == 0.72
    assert series.section_parameter(library, "mos_ss", "sg13g2_lv_nmos_rsw1") == 0.656
    with pytest.raises(SeriesError, match=r"corner.lib: section mos_tt sets no sg13g2_lv_pmos_rsw1, so PSP's own"):
        series.section_parameter(library, "mos_tt", "sg13g2_lv_pmos_rsw1")
    with pytest.raises(SeriesError, match=r"corner.lib: line 10: sg13g2_lv_nmos_rsw1 'fast' is not a number"):
        series.section_parameter(library, "mos_ff", "sg13g2_lv_nmos_rsw1")
    with pytest.raises(SeriesError, match="cannot read"):
        series.section_parameter(tmp_path / "none.lib", "mos_tt", "sg13g2_lv_nmos_rsw1")
    with pytest.raises(SeriesError, match="nokit: no rsw1 multiplier name"):
        series.multiplier_name(Device("nokit", "n"))


def test_own_figure_taken_at_the_gate_voltages_used():
    _, found = result_of(plain=record(vd=shifted(drains(), 3, 0.05)))
    assert [line.status for line in found.plain.lines] == [USED, USED, USED, OFF_INTERSECTION]
    assert found.own.gates == (0.6, 0.9, 1.2)
    assert (found.own.mean_ohm, found.own.low_ohm, found.own.high_ohm) == (pytest.approx(202.0), 190.0, 214.0)
    assert found.own_error == pytest.approx((RESISTANCE - 202.0) / 202.0)
    assert not found.meets_own

    # Without a common point the figure is taken over every gate voltage, and there is no error.
    _, none = result_of(plain=record(vd=shifted(shifted(drains(), 0, 0.2), 2, -0.2)))
    assert not none.plain.common and none.own.gates == tuple(GATES)
    assert none.own.mean_ohm == pytest.approx(197.0) and math.isnan(none.own_error) and not none.meets_own


@pytest.mark.parametrize("table", [OWN, OWN[::-1, ::-1]])
def test_own_lowest_and_highest_in_either_order(table):
    _, found = result_of(own=own_record(resistance=table.copy()))
    assert (found.own.low_ohm, found.own.high_ohm, found.own.mean_ohm) == (180.0, 214.0, pytest.approx(197.0))


def test_own_run_of_another_grid_refused():
    with pytest.raises(SeriesError, match="PSP's own run differs from the constant-current run"):
        result_of(own=own_record(lengths=np.array([1.0, 5.0])))
    with pytest.raises(SeriesError, match="PSP's own run differs from the constant-current run"):
        result_of(own=own_record(corner="ss"))


def test_own_round_trip(tmp_path):
    _, found = result_of()
    path = tmp_path / "series.json"
    series.write_result(path, found)
    again = series.read_result(path)
    assert again.own == found.own
    assert again.own_error == pytest.approx((RESISTANCE - 197.0) / 197.0)


def garble(data, change):
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("own"), "own missing; run `caswing extract` again"),
    (lambda data: data["own"].pop("resistance_ohm"), "resistance_ohm missing"),
    (lambda data: data["own"]["resistance_ohm"].pop(), "own resistance_ohm is not 2 rows of 4 values"),
    (lambda data: data["own"]["resistance_ohm"][1].__setitem__(2, -5.0), "holds a value that is not positive"),
    (lambda data: data["own"]["resistance_ohm"][1].__setitem__(2, "x"), "resistance_ohm 'x' is not a finite"),
    (lambda data: data["own"].__setitem__("mean_ohm", 150.0), "own mean_ohm 150 is not 197 from its table"),
    (lambda data: data["own"].__setitem__("gates_v", [0.6, 0.7]), "own gates_v [0.6, 0.7] are not gate voltages"),
    (lambda data: data["own"].update(gates_v=[0.6, 0.9], mean_ohm=207.0, low_ohm=200.0, high_ohm=214.0),
     "own gates_v [0.6, 0.9] are not the regression's [0.6, 0.9, 1.2, 1.5]"),
    (lambda data: data["own"].__setitem__("vg_v", [0.6, 0.9, 1.2, 1.4]), "are not gate voltages of its table"),
    (lambda data: data.__setitem__("error_against_own", 0.1), "error_against_own 0.1 is not 0.522843"),
    (lambda data: data.__setitem__("error_against_own", None), "error_against_own nan is not 0.522843"),
])
def test_garbled_own_result_refused(tmp_path, change, message):
    _, found = result_of()
    path = tmp_path / "series.json"
    series.write_result(path, found)
    path.write_text(json.dumps(garble(json.loads(path.read_text()), change)))
    with pytest.raises(SeriesError, match=f"^{re.escape(str(path))}: .*{re.escape(message)}"):
        series.read_result(path)


def with_error(error: float, common: bool = True):
    # A result whose regression lies the given fraction from PSP's own 197 ohm
    _, found = result_of()
    value = 197.0 * (1 + error) if common else math.nan
    return dataclasses.replace(found, plain=dataclasses.replace(found.plain, resistance_ohm=value),
                               added=dataclasses.replace(found.added, resistance_ohm=value + 200.0))


@pytest.mark.parametrize("error", [0.2 - 1e-6, -0.2 + 1e-6])
def test_finding_gives_a_regression_just_inside_the_bound_as_a_series_resistance(error):
    found = with_error(error)
    assert found.meets_own
    measured = findings.series_resistance(found, 3, 0.01).measured
    assert measured.startswith(f"dL 0.0500 um, Rs + Rd {197 * (1 + error):.1f} ohm from the lines at Vg "
                               "0.6, 0.9, 1.2, 1.5 V")
    assert ("PSP's own Rs + Rd 197.0 ohm, the mean of 180.0 to 214.0 ohm over the gate voltages used at L 1 and "
            "10 um, from the drop in Vd/Id with sg13g2_lv_nmos_rsw1 at 0") in measured
    assert f"the regression lies {error:+.1%} from it, within 20%" in measured
    assert "misses" not in measured


@pytest.mark.parametrize("error", [0.2 + 1e-6, -0.2 - 1e-6, -2.467])
def test_finding_gives_a_regression_just_outside_the_bound_as_missing_psp_own(error):
    found = with_error(error)
    assert not found.meets_own
    measured = findings.series_resistance(found, 3, 0.01).measured
    value = 197 * (1 + error)
    assert measured.startswith("the regression misses PSP's own Rs + Rd, so it gives no series resistance: the "
                               f"lines at Vg 0.6, 0.9, 1.2, 1.5 V meet at {value:.1f} ohm and dL 0.0500 um")
    assert f"against PSP's own Rs + Rd 197.0 ohm, the mean of 180.0 to 214.0 ohm" in measured
    assert f"{error:+.1%} from it and outside 20%" in measured
    assert f"Rs + Rd {value:.1f}" not in measured
    assert "moves the regression by 200.0 ohm (within 5% of 200 ohm)" in measured


def test_finding_without_a_common_point_gives_psp_own_over_every_gate_voltage():
    _, found = result_of(plain=record(vd=shifted(shifted(drains(), 0, 0.2), 2, -0.2)))
    measured = findings.series_resistance(found, 3, 0.01).measured
    assert measured.startswith("no common intersection: no 3 neighbouring lines above the correlation bound meet "
                               "within 10 nm; PSP's own Rs + Rd 197.0 ohm, the mean of 180.0 to 214.0 ohm over "
                               "every gate voltage at L 1 and 10 um")
    assert "moves the regression" not in measured


def test_report_names_a_miss_and_gives_no_series_resistance():
    plan = plan_module.load()
    inside, outside = with_error(0.2 - 1e-6), with_error(0.2 + 1e-6)
    text = "\n".join(report.series_section(plan, [inside, outside]))
    rows = [line for line in text.splitlines() if "`sg13g2_lv_nmos_rsw1` = 0.72" in line]
    assert len(rows) == 2
    assert rows[0].endswith("| 197.0 | 180.0 to 214.0 | +20.0% | Rs + Rd 236.4 ohm, dL 0.0500 um |")
    assert rows[1].endswith("| 197.0 | 180.0 to 214.0 | +20.0% | none, misses PSP's own by more than 20% |")
    assert "| 0.6 | 0.7000 |" in text and "| used | 210.0 and 214.0 |" in text


# Second simulations on the kit

@pytest.fixture(scope="module")
def nmos_tt(tmp_path_factory):
    plan = plan_module.load()
    kit = find_kit()
    folder = tmp_path_factory.mktemp("series")
    plain = series.series_job(plan, NMOS, TT)
    added = series.series_job(plan, NMOS, TT, added=True)

    # The same deck with every measured device drawn 0.1 um longer than its label
    longer = dataclasses.replace(plain, name=plain.name + "-longer", deck=re.sub(
        r"^(x\d+ .* l=)([0-9.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) + 0.1:g}u", plain.deck,
        flags=re.M))
    assert longer.deck.count("l=1.1u") == 1 and longer.deck.count("l=10.1u") == 1
    section, zero = series.own_jobs(plan, NMOS, TT)
    results = run_jobs([plain, added, longer, section, zero], kit=kit, build=folder, workers=2, stage="test",
                       planned=5, progress=False)
    records = {name: series.load_series(plan, NMOS, TT, results[job.name], job.name, added=name == "added")
               for name, job in (("plain", plain), ("added", added), ("longer", longer))}
    multiplier = series.section_parameter(kit.corner_lib, TT.section, series.multiplier_name(NMOS))
    records["own"] = series.load_own(plan, NMOS, TT, multiplier, results[section.name], results[zero.name],
                                     (section.name, zero.name))
    return plan, kit, folder, records


def test_added_resistance_moves_rs_plus_rd_by_twice_its_value(nmos_tt):
    plan, _, _, records = nmos_tt
    found = series.result(plan, records["plain"], records["added"], records["own"])
    assert found.plain.common and found.added.common
    expected = 2 * plan.series.added_ohms
    assert abs(found.shift_ohm - expected) <= series.SHIFT_TOLERANCE * expected


def test_longer_devices_move_delta_l_by_the_length_added(nmos_tt):
    # The kit's threshold also moves with the drawn length, so dL moves by -0.095 um, not exactly -0.1 um.
    # The 30% bound still tells the move apart from a factor of 2 and from a swapped sign.
    plan, _, _, records = nmos_tt
    base = series.result(plan, records["plain"], records["added"], records["own"]).plain
    longer = regress(records["longer"].lengths, records["longer"].vg, records["longer"].current,
                     records["longer"].vd, plan.series.min_correlation, plan.series.intersection_spread_um,
                     plan.series.min_lines, gates=tuple(line.vg for line in base.used))
    assert longer.delta_l_um - base.delta_l_um == pytest.approx(-0.1, rel=0.3)


def test_forced_current_and_vth_against_an_operating_point(nmos_tt):
    # An .op of the longest and shortest devices at the biases the constant-current run reached: the longest
    # device sits at the probe's drain bias and draws the forced current, and PSP's vth reads the same.
    plan, kit, folder, records = nmos_tt
    plain = records["plain"]
    gate = plain.vg[-1]
    shortest_drain = plain.vd[0, -1]
    assert plain.vd[-1, -1] == pytest.approx(plan.series.vd_linear, rel=1e-6)
    deck = "\n".join([
        "* operating point", f".lib cornerMOSlv.lib {TT.section}", f".temp {TT.temp:g}",
        ".option gmin=1e-15 abstol=1e-14 reltol=1e-5",
        "vg g 0 0", f"vl dl 0 {plan.series.vd_linear:g}", f"vs ds 0 {shortest_drain:.9g}",
        f"xl dl g 0 0 {NMOS.name} w=1u l={plan.series.lengths[-1]:g}u ng=1",
        f"xs ds g 0 0 {NMOS.name} w=1u l={plan.series.lengths[0]:g}u ng=1",
        ".control", "set num_threads=1", f"save i(vl) i(vs) @n.xl.n{NMOS.name}[vth] @n.xs.n{NMOS.name}[vth]",
        f"dc vg {gate:g} {gate:g} 1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"wrdata out.txt i(vl) i(vs) @n.xl.n{NMOS.name}[vth] @n.xs.n{NMOS.name}[vth]", ".endc", ".end", ""])
    vectors = ("i(vl)", "i(vs)", f"@n.xl.n{NMOS.name}[vth]", f"@n.xs.n{NMOS.name}[vth]")
    job = Job(name="series-op", deck=deck, vectors=vectors, points=1)
    point = run_jobs([job], kit=kit, build=folder, workers=1, stage="test", planned=1,
                     progress=False)["series-op"]
    assert -point["i(vl)"][0] == pytest.approx(plain.current[-1], rel=1e-5)
    assert -point["i(vs)"][0] == pytest.approx(plain.current[-1], rel=1e-4)
    shift = point[vectors[3]][0] - point[vectors[2]][0]
    assert shift == pytest.approx(plain.vth_psp[0, -1] - plain.vth_psp[-1, -1], abs=1e-5)
    assert shift > 0.02


# The regression against PSP's own, on the shipped plan

@pytest.fixture(scope="module")
def shipped(tmp_path_factory):
    plan = plan_module.load()
    kit = find_kit(name=plan.kit)
    slices = select(plan, kit).slices()
    decks = {}
    for corner, device in slices:
        own = series.own_jobs(plan, device, corner)
        decks[device.name, corner.name] = (series.series_job(plan, device, corner),
                                           series.series_job(plan, device, corner, added=True), *own)
    jobs = [job for group in decks.values() for job in group]
    results = run_jobs(jobs, kit=kit, build=tmp_path_factory.mktemp("shipped"), workers=2, stage="test",
                       planned=len(jobs), progress=False)
    found = {}
    for corner, device in slices:
        plain, added, section, zero = decks[device.name, corner.name]
        multiplier = series.section_parameter(kit.corner_lib, corner.section, series.multiplier_name(device))
        own = series.load_own(plan, device, corner, multiplier, results[section.name], results[zero.name],
                              (section.name, zero.name))
        found[device.name, corner.name] = series.result(
            plan, series.load_series(plan, device, corner, results[plain.name], plain.name),
            series.load_series(plan, device, corner, results[added.name], added.name, added=True), own)
    return plan, kit, found


@pytest.mark.parametrize("device, corner", [
    pytest.param("sg13_lv_nmos", "tt", marks=miss(
        "miss:series_own_nmos_tt", "the regression gives -259.4 ohm at dL -0.1624 um against PSP's own 176.9 ohm "
        "(171.7 to 182.9 ohm), -246.7%")),
    pytest.param("sg13_lv_nmos", "ff", marks=miss(
        "miss:series_own_nmos_ff", "the regression gives -94.1 ohm at dL -0.1589 um against PSP's own 195.4 ohm "
        "(188.9 to 202.6 ohm), -148.1%")),
    pytest.param("sg13_lv_nmos", "ss", marks=miss(
        "miss:series_own_nmos_ss", "the regression gives -628.7 ohm at dL -0.1844 um against PSP's own 187.0 ohm "
        "(181.5 to 193.6 ohm), -436.2%")),
    pytest.param("sg13_lv_pmos", "tt", marks=miss(
        "miss:series_own_pmos_tt", "the regression gives 1431.4 ohm at dL 0.1389 um against PSP's own 789.5 ohm "
        "(705.8 to 887.0 ohm), +81.3%")),
    pytest.param("sg13_lv_pmos", "ff", marks=miss(
        "miss:series_own_pmos_ff", "the regression gives 922.4 ohm at dL 0.1177 um against PSP's own 462.7 ohm "
        "(414.7 to 519.3 ohm), +99.4%")),
    pytest.param("sg13_lv_pmos", "ss", marks=miss(
        "miss:series_own_pmos_ss", "the regression gives 1955.3 ohm at dL 0.1573 um against PSP's own 1066.2 ohm "
        "(952.4 to 1196.8 ohm), +83.4%")),
])
def test_regression_within_twenty_percent_of_psp_own(shipped, device, corner):
    _, _, found = shipped
    result = found[device, corner]
    assert result.plain.common, "no common point"
    assert abs(result.own_error) <= series.OWN_TOLERANCE, (
        f"the regression gives {result.plain.resistance_ohm:.1f} ohm at dL {result.plain.delta_l_um:.4f} um "
        f"against PSP's own {result.own.mean_ohm:.1f} ohm ({result.own.low_ohm:.1f} to {result.own.high_ohm:.1f} "
        f"ohm), {result.own_error:+.1%}")


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_added_resistance_moves_every_regression_by_twice_its_value(shipped, device, corner):
    plan, _, found = shipped
    expected = 2 * plan.series.added_ohms
    assert abs(found[device, corner].shift_ohm - expected) <= series.SHIFT_TOLERANCE * expected


def card_parameters(kit, section: str, model: str) -> tuple[dict[str, str], dict[str, float]]:
    # The section's .param lines, and the named model card of the files that the section includes
    text = kit.corner_lib.read_text(encoding="latin-1")
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.I | re.M | re.S).group(1)
    multipliers = {name: float(value) for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", body, re.M)}
    pending = [kit.models / name for name in re.findall(r"^\s*\.include\s+(\S+)", body, re.I | re.M)]
    seen = []
    while pending:
        path = pending.pop()
        seen.append(path)
        content = path.read_text(encoding="latin-1")
        card = re.search(rf"^\.model\s+{model}\s+\S+(.*?)(?=^\.model|\Z)", content, re.I | re.M | re.S)
        if card:
            pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card.group(1))
            return {name.lower(): value.strip("'") for name, value in pairs}, multipliers
        pending += [path.parent / name for name in re.findall(r"^\s*\.include\s+(\S+)", content, re.I | re.M)]
    raise AssertionError(f"no model card {model} in {seen}")


def test_nmos_psp_own_against_twice_the_card_rsw1(shipped):
    # PSP 103 takes RS = RSW1 (1 um / WE) (1 + RSW2 (1 um / WE)) at each of source and drain, with the
    # effective width WE = W + WVARO - 2 WOT, so Rs + Rd is twice that.
    plan, kit, found = shipped
    card, multipliers = card_parameters(kit, TT.section, "sg13g2_lv_nmos_psp")
    factor, name = re.fullmatch(r"([0-9.eE+-]+)\*(\w+)", card["rsw1"]).groups()
    assert name == "sg13g2_lv_nmos_rsw1" and float(card["wvaro"]) == 0
    width = plan.series.width * 1e-6 - 2 * float(card["wot"])
    scaled = 1e-6 / width
    hand = 2 * float(factor) * multipliers[name] * scaled * (1 + float(card["rsw2"]) * scaled)

    # PSP lowers RS with the gate charge (RSGO), so the drop at 1.2 V lies a few percent under the card's figure.
    own = found[NMOS.name, TT.name].own
    gate = own.vg.index(1.2)
    for row in own.resistance_ohm:
        assert row[gate] == pytest.approx(hand, rel=0.1)
    # The bound tells the sum from one side alone and from twice the sum.
    assert not any(row[gate] == pytest.approx(wrong, rel=0.1) for wrong in (hand / 2, 2 * hand)
                   for row in own.resistance_ohm)


# The stage

def test_stage_writes_psp_own_beside_the_regression(small_build):
    names = sorted(path.name for path in (small_build / "sweeps").glob("series_psp*"))
    assert names == [f"series_psp-{device}-{corner}.npz" for device in ("sg13_lv_nmos", "sg13_lv_pmos")
                     for corner in ("ff--40", "ss-125", "tt-25")]
    found = series.read_result(small_build / "extract" / "series-sg13_lv_pmos-tt-25.json")
    assert found.own.multiplier == "sg13g2_lv_pmos_rsw1" and found.own.multiplier_value == 0.772
    assert found.own.lengths == (1, 10) and found.own.vg == (0.6, 0.9, 1.2, 1.5)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "sweep missing; run `caswing sweep` first"),
    (lambda path: path.write_text("not an archive"), "cannot read sweep (not a zip archive of arrays)"),
])
def test_missing_or_garbled_psp_own_record_fails_the_extract_stage(small_build, tmp_path, error_line, damage,
                                                                   message):
    build = tmp_path / "build"
    shutil.copytree(small_build, build, ignore=shutil.ignore_patterns("cache", "runs", "caswing.lock"))
    record = build / "sweeps" / "series_psp-sg13_lv_nmos-ss-125.npz"
    damage(record)
    assert main(["extract", "--plan", SMALL, "--build", str(build)]) == 1
    assert error_line() == f"{record}: {message}"


@pytest.mark.parametrize("script, message", [
    ("$d", "rows, expected"),
    ("3s/[^ ]+ *$/abc /", "line 3 is not numeric"),
    ("3s/[^ ]+ *$/nan /", "holds nan in @n.x3.nsg13_lv_nmos[vth]"),
])
def test_garbled_operating_point_vector_fails_the_stage(tmp_path, monkeypatch, capsys, script, message):
    folder = damaging_ngspice(tmp_path / "bin", script, title="constant-current sweep")
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    build = tmp_path / "build"
    assert main(["sweep", "--plan", SMALL, "--build", str(build), "--corner", "tt", "--device", "sg13_lv_nmos",
                 "--jobs", "2", "--cache", str(tmp_path / "cache")]) == 1
    error = capsys.readouterr().err.splitlines()
    assert "caswing: error: 2 deck(s) failed, stage stopped:" in error
    failures = error[error.index("caswing: error: 2 deck(s) failed, stage stopped:") + 1:]
    assert len(failures) == 2 and all(message in line for line in failures)
    assert not list(build.glob("sweeps/series*"))

    # In the order of the jobs, the plain run before the one with the added resistance
    decks = [Path(line.split(": ", 1)[0]).read_text() for line in failures]
    assert ["ohm added in series" in deck for deck in decks] == [False, True]
