"""Measurements of the model bench: line table, TDC fit, transfer, bandwidth, peaking, lock time,
loss of reference and the step response."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sim"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def curve(band, code):
    return (500 + 60 * band) * (1 + 0.0032 * (code - 64) - 0.000012 * (code - 64) ** 2)


# Line table

def test_line_table_follows_the_measured_curve():
    points = model.band_points((CASES / "model_line_log.txt").read_text())
    table = model.line_table(points)
    for code in (0, 17, 64, 100, 127):
        assert table[5][code] == pytest.approx(curve(5, code), rel=1e-6)
    # Band 6 was measured at code 64 alone and takes band 5's shape
    assert table[6][64] == pytest.approx(curve(6, 64), rel=1e-6)
    assert table[6][0] / table[6][64] == pytest.approx(curve(5, 0) / curve(5, 64), rel=1e-6)


def test_line_log_without_a_band_fails():
    with pytest.raises(SystemExit, match="code 64 of every band"):
        model.band_points((CASES / "model_line_missing_band.txt").read_text())


def test_line_log_with_nan_fails():
    with pytest.raises(SystemExit, match="bad frequency"):
        model.band_points((CASES / "model_line_garbled.txt").read_text())


def test_lock_code_and_dac_step_of_a_known_curve():
    points = model.band_points((CASES / "model_line_log.txt").read_text())
    table = model.line_table(points)
    # band 5 at code 64 is 800 MHz, so 100 MHz locks there
    code = model.code_for_error(table[5], 100.0, 0.0)
    assert code == pytest.approx(64.0, abs=0.02)
    slope = 800 * 0.0032                        # MHz per code at code 64
    assert model.dac_step_ps(table[5], 100.0, code) == pytest.approx(8e6 / 800**2 * slope, rel=0.01)
    # 300 ps slow is a lower code, by about 300 / 32 codes
    slow = model.code_for_error(table[5], 100.0, 300.0)
    assert 64 - 300 / 32 * 1.2 < slow < 64 - 300 / 32 * 0.8


def test_code_outside_the_reach_fails():
    table = model.line_table(model.band_points((CASES / "model_line_log.txt").read_text()))
    with pytest.raises(SystemExit, match="outside the band's reach"):
        model.code_for_error(table[5], 100.0, 5000.0)


def test_lock_band_brackets_most_evenly_in_either_order():
    table = np.zeros((8, 128))
    for band in range(8):
        table[band] = np.linspace(600, 700, 128) + 30 * band
    # bands 1 and 2 bracket 700 MHz at codes 16 and 112; band 2 is the more even
    assert model.lock_band(table, 87.5) == 2
    flipped = table[::-1].copy()
    assert model.lock_band(flipped, 87.5) == 5


def test_lock_band_without_a_bracket_fails():
    table = np.tile(np.linspace(600, 700, 128), (8, 1))
    with pytest.raises(SystemExit, match="no band brackets"):
        model.lock_band(table, 120.0)


# TDC

def test_tdc_thresholds_shift_to_the_calibration_flip():
    figures = model.tdc_figures((CASES / "model_tdc_log.txt").read_text())
    tdc = model.tdc_parameters(figures)
    # crossings put q4 at 0 ps at trim 0 and 8 ps a code; calibration turns at 9 with a 10 ps skew,
    # so the model's q4 threshold sits at 10 ps between codes 8 and 9
    assert tdc["aperture_ps"] == pytest.approx(0 + 8 * 8.5 - 10)
    assert tdc["thresholds"][4] + 8 * 8.5 == pytest.approx(10.0)
    assert tdc["thresholds"][0] == pytest.approx(-400 - 58)
    assert model.search_trim(tdc) == 8


def test_tdc_log_without_the_flip_fails():
    with pytest.raises(SystemExit, match="cal_flip_trim"):
        model.tdc_figures((CASES / "model_tdc_missing.txt").read_text())


def test_tdc_thresholds_out_of_order_fail():
    with pytest.raises(SystemExit, match="out of order"):
        model.tdc_figures((CASES / "model_tdc_disorder.txt").read_text())


def test_acquisition_gain_known_answer():
    # 10 * 8 / 128 LSB per half tap of 50 ps, 20 ps an LSB
    assert model.acquisition_gain(20.0, 100.0) == pytest.approx(0.25)
    assert model.acquisition_gain(20.0, 100.0, scale=4) == pytest.approx(0.125)


# Transfer, bandwidth and peaking

def modulated(gain, lag, frequency=3.0, amplitude=20.0, cycles=400):
    stop = 10000.0 * np.arange(1, cycles + 1)
    phase = 2 * np.pi * frequency * 1e-6 * stop
    period = 10000.0 + amplitude * np.sin(phase)
    ring = 10000.0 + gain * amplitude * np.sin(phase - lag)
    return stop, period, ring - period


def test_transfer_known_gain_and_lag():
    stop, period, error = modulated(0.5, 0.3)
    value = model.transfer(stop, period, error, 3.0)
    assert abs(value) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.3, abs=1e-6)


def test_transfer_reads_a_swapped_error_sign():
    # a ring that tracks exactly has zero error; with the error's sign swapped the gain doubles
    stop, period, error = modulated(1.0, 0.0)
    assert abs(model.transfer(stop, period, error, 3.0)) == pytest.approx(1.0, abs=1e-6)
    stop, period, error = modulated(0.0, 0.0)
    assert abs(model.transfer(stop, period, -error, 3.0)) == pytest.approx(2.0, rel=1e-6)


def test_transfer_without_modulation_fails():
    stop = 10000.0 * np.arange(1, 100)
    with pytest.raises(SystemExit, match="no reference modulation"):
        model.transfer(stop, np.full(99, 10000.0), np.zeros(99), 3.0)


def test_bandwidth_interpolates_on_log_frequency():
    value, note = model.bandwidth_mhz([1, 2, 3, 4, 5], [0, -1, -2, -4, -6])
    assert value == pytest.approx(math.sqrt(12))
    assert note == ""


def test_bandwidth_bounds_are_noted():
    value, note = model.bandwidth_mhz([1, 2, 4], [-0.5, -1, -2])
    assert value == 4 and "above -3 dB" in note
    value, note = model.bandwidth_mhz([1, 2, 4], [-4, -5, -6])
    assert value == 1 and "below -3 dB" in note


@pytest.mark.parametrize("frequencies, gains", [
    ([1, 2, 3], [0, float("nan"), -5]),
    ([1, 2], [0, -1, -5]),
    ([3, 2, 1], [0, -1, -5]),
    ([1], [0]),
])
def test_bandwidth_of_garbled_input_fails(frequencies, gains):
    with pytest.raises(SystemExit):
        model.bandwidth_mhz(frequencies, gains)


def test_peaking_known_answer():
    assert model.peaking_db([0.2, 1.3, -3.0]) == pytest.approx(1.3)
    assert model.peaking_db([-0.1, -3.0]) == 0.0


@pytest.mark.parametrize("gains", [[], [0.1, float("nan")]])
def test_peaking_of_garbled_input_fails(gains):
    with pytest.raises(SystemExit):
        model.peaking_db(gains)


def test_worst_peaking_in_both_orders():
    assert model.worst_peaking([0.5, 1.2]) == 1.2
    assert model.worst_peaking([1.2, 0.5]) == 1.2
    with pytest.raises(SystemExit):
        model.worst_peaking([])


# Lock time, failures, cycles, step response and loss of reference

def test_lock_time_is_read():
    assert model.lock_us("x\nlock_us = 0.581\nfails = 0\n") == pytest.approx(0.581)
    assert model.lock_us("fails = 1\n") is None


@pytest.mark.parametrize("text", ["lock_us = nan\n", "lock_us = -1.0\n"])
def test_garbled_lock_time_fails(text):
    with pytest.raises(SystemExit):
        model.lock_us(text)


def test_fails_are_read():
    assert model.model_fails("FAIL 1 us: x\nfails = 3\n") == 3


def test_step_errors_start_at_the_step():
    rows = model.read_cycles(CASES / "model_cycles.txt")
    assert model.step_errors(rows, 3) == [-300.0, -2.0, 60.0]
    with pytest.raises(SystemExit, match="cycles after the step"):
        model.step_errors(rows, 6)


@pytest.mark.parametrize("name, match", [
    ("model_cycles_short_row.txt", "fields"),
    ("model_cycles_nan.txt", "NaN"),
    ("no_such_cycles.txt", "no such file"),
])
def test_garbled_cycle_log_fails(name, match):
    with pytest.raises(SystemExit, match=match):
        model.read_cycles(CASES / name)


def test_lor_periods_worst_in_both_orders():
    text = (CASES / "model_lor.txt").read_text()
    # 2.5, 3.6 and 3.0 divided periods
    assert model.lor_periods(text) == pytest.approx(3.6)
    lines = text.splitlines()
    assert model.lor_periods("\n".join([lines[1], lines[0], lines[2]])) == pytest.approx(3.6)


@pytest.mark.parametrize("name", ["model_lor_short.txt", "model_lor_nan.txt"])
def test_garbled_lor_events_fail(name):
    with pytest.raises(SystemExit):
        model.lor_periods((CASES / name).read_text())


def test_no_lor_event_fails():
    with pytest.raises(SystemExit, match="no loss-of-reference event"):
        model.lor_periods("fails = 0\n")


def test_far_environment_is_the_opposite_extreme():
    assert model.other_environment(1.8, 27) == (1.89, -40.0)
    assert model.other_environment(1.71, 125) == (1.89, -40.0)
    assert model.other_environment(1.89, -40) == (1.71, 125.0)


def test_header_environment_is_replaced_or_refused():
    header = ".lib x\n.temp 27\n.param vdd=1.8\n"
    changed = model.with_environment(header, 1.89, -40.0)
    assert model.header_values(changed) == (1.89, -40.0)
    with pytest.raises(SystemExit, match="no .param vdd"):
        model.header_values(".lib x\n")
