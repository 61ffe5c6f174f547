import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benchmarks" / "model_speed.py"

specification = importlib.util.spec_from_file_location("model_speed", SCRIPT)
speed = importlib.util.module_from_spec(specification)
specification.loader.exec_module(speed)

INVERTER = """\
* kit cells
.subckt other Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=2u l=130n ng=1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13
XP0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=130.00n ng=1 m=1
.ends
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# SPICE numbers

def test_spice_number_scales():
    assert speed.spice_number("740.00n") == pytest.approx(7.4e-7)
    assert speed.spice_number("1.12u") == pytest.approx(1.12e-6)
    assert speed.spice_number("2meg") == pytest.approx(2e6)
    assert speed.spice_number("1.5") == 1.5


@pytest.mark.parametrize("text", ["", "1.12um", "u", "1..2n", "abc"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(speed.BenchmarkError):
        speed.spice_number(text)


# The cell's transistors

def test_cell_devices_reads_the_named_cell(tmp_path):
    sizes = speed.cell_devices(netlist(tmp_path, INVERTER), "sg13g2_inv_1")
    assert sizes["sg13_lv_nmos"] == pytest.approx((0.74, 0.13))
    assert sizes["sg13_lv_pmos"] == pytest.approx((1.12, 0.13))


@pytest.mark.parametrize("text, message", [
    (INVERTER.replace("sg13g2_inv_1", "sg13g2_inv_2"), "not found"),
    (INVERTER.rsplit(".ends", 1)[0], "no .ends"),
    (INVERTER.replace("w=740.00n ", ""), "gives no w"),
    (INVERTER.replace("w=740.00n", "w=740.00q"), "not a SPICE number"),
    (INVERTER.replace("ng=1 ad", "ng=2 ad"), "not one finger"),
    (INVERTER.replace("XP0 Y A VDD VDD sg13_lv_pmos", "XP0 Y A VDD VDD sg13_lv_nmos"), "more than one"),
    (INVERTER.replace("sg13_lv_pmos", "sg13_hv_pmos"), "no sg13_lv_pmos"),
])
def test_cell_devices_bad_netlist_fails(tmp_path, text, message):
    with pytest.raises(speed.BenchmarkError, match=message):
        speed.cell_devices(netlist(tmp_path, text), "sg13g2_inv_1")


def test_cell_devices_missing_file_fails(tmp_path):
    with pytest.raises(speed.BenchmarkError, match="cannot read"):
        speed.cell_devices(tmp_path / "absent.spice", "sg13g2_inv_1")


# Decks

def test_with_rusage_needs_one_control_end():
    assert "rusage all\n.endc" in speed.with_rusage(".control\nrun\n.endc\n.end\n")
    with pytest.raises(speed.BenchmarkError):
        speed.with_rusage(".control\nrun\n.end\n")


def test_chain_decks_differ_only_in_model_lines():
    sizes = {"sg13_lv_nmos": (0.74, 0.13), "sg13_lv_pmos": (1.12, 0.13)}
    decks = speed.chain_decks(sizes, Path("card.mod"), Path("module.osdi"), "mos_tt")
    psp, compiled = (decks[model].splitlines() for model in ("psp", "compiled"))
    assert ".lib cornerMOSlv.lib mos_tt" in psp and ".include card.mod" in compiled
    assert "pre_osdi module.osdi" in compiled and not any("osdi" in line for line in psp)
    assert "x1n n1 n0 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1" in psp
    assert "n1p n1 n0 vdd vdd caswing_sg13_lv_pmos_tt w=1.12u l=0.13u ng=1" in compiled
    capacitors = [[line for line in deck if line.startswith("c")] for deck in (psp, compiled)]
    assert capacitors[0] == capacitors[1] and len(capacitors[0]) == speed.STAGES + 1


def test_chain_decks_unequal_lengths_fail():
    with pytest.raises(speed.BenchmarkError, match="differ"):
        speed.chain_decks({"sg13_lv_nmos": (0.74, 0.13), "sg13_lv_pmos": (1.12, 0.15)}, Path("c"), Path("o"),
                          "mos_tt")


# ngspice's rusage lines

RUSAGE_LOG = "Total iterations = 9464\nAccepted timepoints = 4026\nTotal analysis time (seconds) = 0.149057\n"


def test_read_rusage(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(RUSAGE_LOG)
    assert speed.read_rusage(log) == {"analysis": 0.149057, "iterations": 9464, "timepoints": 4026}


@pytest.mark.parametrize("text", [RUSAGE_LOG.replace("Total iterations = 9464\n", ""),
                                  RUSAGE_LOG.replace("0.149057", "nan?"), RUSAGE_LOG + RUSAGE_LOG])
def test_read_rusage_missing_or_garbled_fails(tmp_path, text):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(speed.BenchmarkError):
        speed.read_rusage(log)


def test_read_rusage_without_log_fails(tmp_path):
    with pytest.raises(speed.BenchmarkError, match="cannot read"):
        speed.read_rusage(tmp_path / "ngspice.log")


# Outputs

def write_table(path, names, columns):
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def chain_waves(stages=speed.STAGES, delay=20e-12, vdd=1.2):
    time = np.linspace(0, 4e-9, 4001)

    def square(shift, inverted):
        high = ((time > 0.2e-9 + shift) & (time < 1.7e-9 + shift)) | (time > 3.4e-9 + shift)
        wave = np.where(high != inverted, vdd, 0.0)
        return np.convolve(wave, np.ones(21) / 21, mode="same")

    return time, [square(stage * delay, stage % 2 == 1) for stage in range(stages + 1)]


def test_check_chain_gives_the_delay(tmp_path):
    time, waves = chain_waves()
    path = tmp_path / "out.txt"
    write_table(path, speed.chain_vectors(), [time, *waves])
    assert speed.check_chain(path) == pytest.approx(speed.STAGES * 20e-12, abs=2e-12)


def stuck(waves):
    waves[3] = np.full_like(waves[3], 0.7)


def not_inverting(waves):
    waves[2] = waves[1]


def ahead_of_its_driver(waves):
    waves[4] = chain_waves(delay=-1e-12)[1][4]


@pytest.mark.parametrize("damage, message", [
    (stuck, "v\\(n3\\) swings only"),
    (not_inverting, "not inverting"),
    (ahead_of_its_driver, "before the stage"),
])
def test_check_chain_bad_stage_fails(tmp_path, damage, message):
    time, waves = chain_waves()
    damage(waves)
    path = tmp_path / "out.txt"
    write_table(path, speed.chain_vectors(), [time, *waves])
    with pytest.raises(speed.BenchmarkError, match=message):
        speed.check_chain(path)


def test_check_chain_missing_or_garbled_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    with pytest.raises(speed.BenchmarkError, match="cannot read"):
        speed.check_chain(path)
    time, waves = chain_waves()
    write_table(path, speed.chain_vectors(), [time, *waves])
    path.write_text(path.read_text().replace("1.200000000e+00", "1.2x", 1))
    with pytest.raises(speed.BenchmarkError, match="not numeric"):
        speed.check_chain(path)


def transfer_table(path, current):
    gate = np.array([0.0, 0.5, 1.0])
    scale = np.tile(gate, 2)
    write_table(path, ["i(bd0)", "i(bd1)"], [scale, -np.full(6, 1e-5), -np.full(6, current)])
    return gate


def test_check_transfer_current_just_past_the_floor(tmp_path):
    path = tmp_path / "out.txt"
    gate = transfer_table(path, 1.01e-6)
    speed.check_transfer(path, ("i(bd0)", "i(bd1)"), 6, gate)
    gate = transfer_table(path, 0.99e-6)
    with pytest.raises(speed.BenchmarkError, match="i\\(bd1\\) reaches"):
        speed.check_transfer(path, ("i(bd0)", "i(bd1)"), 6, gate)


def test_check_transfer_short_or_missing_output_fails(tmp_path):
    path = tmp_path / "out.txt"
    gate = transfer_table(path, 1e-5)
    with pytest.raises(speed.BenchmarkError, match="rows"):
        speed.check_transfer(path, ("i(bd0)", "i(bd1)"), 9, gate)
    with pytest.raises(speed.BenchmarkError, match="gate sweep"):
        speed.check_transfer(path, ("i(bd0)", "i(bd1)"), 6, np.array([0.0, 0.5, 1.5]))
    path.unlink()
    with pytest.raises(speed.BenchmarkError):
        speed.check_transfer(path, ("i(bd0)", "i(bd1)"), 6, gate)


# Table

def test_ratio_is_compiled_over_psp_in_both_orders():
    assert "| 0.250 ± 0.000 |" in speed.table_row("x", [2.0, 2.0], [0.5, 0.5])
    assert "| 4.000 ± 0.000 |" in speed.table_row("x", [0.5, 0.5], [2.0, 2.0])


def test_ratio_is_taken_run_by_run():
    # Means of 1.5 and 0.3 would give 0.2; the runs give 0.1 and 0.25.
    assert "| 0.175 ± 0.106 |" in speed.table_row("x", [1.0, 2.0], [0.1, 0.5])


def test_ratio_of_a_zero_or_unpaired_time_fails():
    with pytest.raises(speed.BenchmarkError):
        speed.table_row("x", [0.0, 1.0], [0.1, 0.1])
    with pytest.raises(speed.BenchmarkError):
        speed.table_row("x", [1.0, 1.0], [0.1])


def test_spread_is_mean_and_standard_deviation():
    assert speed.spread([1.0, 2.0, 3.0]) == "2.000 ± 1.000"


def test_only_needs_equal_counts():
    assert speed.only([5, 5, 5], "iterations") == 5
    with pytest.raises(speed.BenchmarkError, match="differs"):
        speed.only([5, 6], "iterations")
    with pytest.raises(speed.BenchmarkError, match="differs"):
        speed.only([6, 5], "iterations")


# Arguments

def test_one_run_is_refused(capsys):
    assert speed.main(["--runs", "1"]) == 1
    assert "two runs or more" in capsys.readouterr().err


def test_more_than_one_core_is_refused(monkeypatch, capsys):
    monkeypatch.setattr(speed.os, "sched_getaffinity", lambda pid: {0, 1})
    assert speed.main(["--runs", "2"]) == 1
    assert "2 cores" in capsys.readouterr().err


def test_missing_compiled_module_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(speed.os, "sched_getaffinity", lambda pid: {0})
    assert speed.main(["--runs", "2", "--va", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err
