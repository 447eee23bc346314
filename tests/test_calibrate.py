# ----------------------------------------------------------------------------
# test_calibrate.py    Cycle and hit counts of the calibration bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from loupe import calibrate
from loupe.calibrate import Window, calibration_figures, code_at, rising_edges

US = 1e-6
PULSE_600 = Window(90 * US, 100 * US)
PULSE_150 = Window(100 * US, 110 * US)
COMMAND = ["--level", "0.9", "--pulse-600", "84e-6:90e-6", "--pulse-150", "90e-6:96e-6"]


def square(time, edges, high=1.8, ramp=1e-9):
    level = np.zeros_like(time)
    for index, start in enumerate(edges):
        step = np.clip((time - start) / ramp, 0, 1)
        level += step if index % 2 == 0 else -step
    return high * level


@pytest.fixture
def record():
    time = np.arange(0, 110 * US, 10e-9)
    clock = square(time, [start for cycle in range(220) for start in (cycle * 0.5 * US, (cycle + 0.5) * 0.5 * US)])
    reset_n = square(time, [21.25 * US])
    done = square(time, [21.5 * US + 120 * 0.5 * US + 2e-9])
    return time, clock, reset_n, done


def figures(record, hit_edges):
    time, clock, reset_n, done = record
    return calibration_figures(time, clock, reset_n, done, square(time, hit_edges), 0.9, PULSE_600, PULSE_150)


# --- Edges ------------------------------------------------------------------

def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert rising_edges(time, signal, 0.9) == pytest.approx([1.5])


def test_falling_edge_is_not_rising():
    time = np.array([0.0, 1.0, 2.0])
    assert rising_edges(time, np.array([1.8, 0.0, 0.0]), 0.9).size == 0


# --- Known calibrations -------------------------------------------------------

def test_good_run(record):
    result = figures(record, [90.3 * US, 90.5 * US])
    assert result.cal_cycles == 121
    assert (result.hits_600, result.hits_150, result.stray_hits, result.errors) == (1, 0, 0, 0)


def test_missed_600_and_hit_150(record):
    result = figures(record, [100.3 * US, 100.5 * US])
    assert (result.hits_600, result.hits_150) == (0, 1)
    assert result.errors == 2


def test_double_hit_counts(record):
    result = figures(record, [90.3 * US, 90.4 * US, 90.45 * US, 90.5 * US])
    assert result.hits_600 == 2
    assert result.errors == 1


def test_hit_at_done_is_stray(record):
    done = 21.5 * US + 120 * 0.5 * US + 2e-9
    result = figures(record, [done - 1e-12, done + 5 * US, 90.3 * US, 90.5 * US])
    assert result.stray_hits == 1
    assert result.errors == 1


def test_hit_left_high_is_stray(record):
    result = figures(record, [90.3 * US, 90.5 * US, 108 * US])
    assert result.hits_150 == 1
    assert result.stray_hits == 1
    assert result.errors == 2


def test_slow_calibration_fails(record):
    time, clock, reset_n, _ = record
    late_done = square(time, [21.5 * US + 130 * 0.5 * US + 2e-9])
    result = calibration_figures(time, clock, reset_n, late_done, square(time, [90.3 * US, 90.5 * US]),
                                 0.9, PULSE_600, PULSE_150)
    assert result.cal_cycles == 131
    assert result.errors == 1


def test_no_done_is_an_error(record):
    time, clock, reset_n, _ = record
    result = calibration_figures(time, clock, reset_n, np.zeros_like(time), np.zeros_like(time),
                                 0.9, PULSE_600, PULSE_150)
    assert result.errors == 1
    assert result.cal_cycles == 0


# --- Codes ------------------------------------------------------------------

def test_code_at_reads_bit_order():
    time = np.arange(0, 10 * US, 10e-9)
    bits = [np.full_like(time, 1.8 * (bit in (0, 6))) for bit in range(7)]
    assert code_at(time, bits, time[-1], 0.9) == 65


def test_latched_code_one_step_away_passes(record):
    time, clock, reset_n, done = record
    hit = square(time, [90.3 * US, 90.5 * US])
    result = calibration_figures(time, clock, reset_n, done, hit, 0.9, PULSE_600, PULSE_150,
                                 codes=(71, 72))
    assert result.errors == 0


def test_latched_code_two_steps_away_fails_either_side(record):
    time, clock, reset_n, done = record
    hit = square(time, [90.3 * US, 90.5 * US])
    for codes in [(71, 73), (73, 71)]:
        result = calibration_figures(time, clock, reset_n, done, hit, 0.9, PULSE_600, PULSE_150,
                                     codes=codes)
        assert result.errors == 1


# --- Command line -------------------------------------------------------------

def test_command_on_case(cases, capsys):
    status = calibrate.main([str(cases / "calibration.txt"), *COMMAND])
    printed = capsys.readouterr().out
    assert status == 0
    assert "cal_cycles = 121" in printed
    assert "hits_600 = 1" in printed
    assert "null_code = 71" in printed
    assert "latched_code = 72" in printed
    assert "errors = 0" in printed


def test_command_refuses_truncated(cases, capsys):
    status = calibrate.main([str(cases / "calibration_truncated.txt"), *COMMAND])
    assert status == 1
    assert "calibrate:" in capsys.readouterr().err


def test_command_refuses_unfinished_reference(cases, capsys):
    status = calibrate.main([str(cases / "calibration_unfinished.txt"), *COMMAND])
    assert status == 1
    assert "reference search" in capsys.readouterr().err


def test_command_refuses_record_without_codes(cases, capsys):
    status = calibrate.main([str(cases / "pulse_positive.txt"), *COMMAND])
    assert status == 1
    assert "calibrate:" in capsys.readouterr().err


def test_window_must_be_ordered():
    with pytest.raises(Exception):
        calibrate.window("100e-6:90e-6")
