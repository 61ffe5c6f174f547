import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from damage import damaging_ngspice

from caswing import plan as plan_module
from caswing import series
from caswing.cli import main
from caswing.kit import find_kit
from caswing.plan import Corner, Device
from caswing.pool import Job, run_jobs
from caswing.series import LOW_CORRELATION, OFF_INTERSECTION, USED, SeriesError, SeriesSweep, regress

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


def test_garbled_or_missing_record_refused(tmp_path):
    path = tmp_path / "series.npz"
    path.write_text("not an archive")
    with pytest.raises(SeriesError, match="not a zip archive"):
        SeriesSweep.load(path)
    with pytest.raises(SeriesError, match="cannot read"):
        SeriesSweep.load(tmp_path / "none.npz")
    arrays = {field.name: getattr(record(), field.name) for field in dataclasses.fields(SeriesSweep)}
    del arrays["vth_psp"]
    np.savez(path, **arrays)
    with pytest.raises(SeriesError, match="lacks the array vth_psp"):
        SeriesSweep.load(path)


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

def result_of(plain=None, added=None):
    plan = plan_module.load()
    plain = plain or record(vg=GATES, current=CURRENTS, vd=drains())
    added = added or record(added_ohms=100.0, vd=drains(resistance=RESISTANCE + 200))
    return plan, series.result(dataclasses.replace(plan, series=dataclasses.replace(plan.series, min_lines=3)),
                               plain, added)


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
    results = run_jobs([plain, added, longer], kit=kit, build=folder, workers=2, stage="test", progress=False)
    records = {name: series.load_series(plan, NMOS, TT, results[job.name], job.name, added=name == "added")
               for name, job in (("plain", plain), ("added", added), ("longer", longer))}
    return plan, kit, folder, records


def test_added_resistance_moves_rs_plus_rd_by_twice_its_value(nmos_tt):
    plan, _, _, records = nmos_tt
    found = series.result(plan, records["plain"], records["added"])
    assert found.plain.common and found.added.common
    expected = 2 * plan.series.added_ohms
    assert abs(found.shift_ohm - expected) <= series.SHIFT_TOLERANCE * expected


def test_longer_devices_move_delta_l_by_the_length_added(nmos_tt):
    # The kit's threshold also moves with the drawn length, so dL moves by -0.095 um, not exactly -0.1 um.
    # The 30% bound still tells the move apart from a factor of 2 and from a swapped sign.
    plan, _, _, records = nmos_tt
    base = series.result(plan, records["plain"], records["added"]).plain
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
    point = run_jobs([job], kit=kit, build=folder, workers=1, stage="test", progress=False)["series-op"]
    assert -point["i(vl)"][0] == pytest.approx(plain.current[-1], rel=1e-5)
    assert -point["i(vs)"][0] == pytest.approx(plain.current[-1], rel=1e-4)
    shift = point[vectors[3]][0] - point[vectors[2]][0]
    assert shift == pytest.approx(plain.vth_psp[0, -1] - plain.vth_psp[-1, -1], abs=1e-5)
    assert shift > 0.02


# The stage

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
    assert all(message in line for line in error[error.index("caswing: error: 2 deck(s) failed, stage stopped:") + 1:])
    assert not list(build.glob("sweeps/series*"))
