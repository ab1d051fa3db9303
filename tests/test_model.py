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


def test_line_log_is_checked_against_its_jobs():
    text = "band 4 code 64: f_mhz = 800.0\nband 4 code 0: f_mhz = 620.5\n"
    points = model.band_points(text, [(4, 64, 0.0), (4, 0, 570.0)])
    assert points == {4: {64: 800.0, 0: 620.5}}
    with pytest.raises(SystemExit, match=r"did not print band and code \[\(4, 32\)\]"):
        model.band_points(text, [(4, 64, 0.0), (4, 32, 690.0)])


def test_missing_bands_are_filled_log_linear():
    points = {2: {64: 600.0}, 4: {64: 726.0, 0: 560.0}, 6: {64: 1000.0}}
    filled, estimated = model.fill_bands(points)
    assert estimated == [0, 1, 3, 5, 7]
    assert filled[3][64] == pytest.approx(math.sqrt(600 * 726))
    assert filled[5][64] == pytest.approx(math.sqrt(726 * 1000))
    # below band 2 at the step from 2 to 4, above band 6 at the step from 4 to 6
    assert filled[0][64] == pytest.approx(600 * (600 / 726))
    assert filled[7][64] == pytest.approx(1000 * math.sqrt(1000 / 726))
    assert filled[4] == {64: 726.0, 0: 560.0}
    with pytest.raises(SystemExit, match="two bands"):
        model.fill_bands({4: {64: 726.0}})


def test_band_bracket_follows_the_binary_search():
    f64 = {band: 500 * 1.15 ** band for band in range(8)}  # 500, 575, 661, 760, 875, 1006, 1157, 1330
    assert model.band_bracket(f64, 800.0) == (3, 4)
    assert model.band_bracket(f64, 1400.0) == (7, 6)
    assert model.band_bracket(f64, 450.0) == (0, 1)
    # with only bands 2, 4 and 6 known it asks for the odd band that the search visits next
    known = {band: f64[band] for band in (2, 4, 6)}
    assert model.band_bracket(known, 800.0) == (None, 3)
    assert model.band_bracket(known, 900.0) == (None, 5)


def test_survey_jobs_expect_below_the_band():
    jobs, growth = model.survey_jobs([2, 4, 6], {}, 400.0)
    assert jobs == [(2, 64, 400.0), (4, 64, 0.0), (6, 64, 0.0)]
    assert growth == pytest.approx(1.08 ** 2)
    jobs, _ = model.survey_jobs([3], {2: 600.0, 4: 760.0}, 400.0)
    assert jobs == [(3, 64, pytest.approx(600 * 1.08))]
    jobs, _ = model.survey_jobs([0, 1], {1: 500.0, 2: 600.0}, 400.0)
    assert jobs == [(0, 64, pytest.approx(500 / 1.35))]
    assert model.survey_jobs([2], {2: 600.0}, 400.0)[0] == []


def test_a_kept_band_measured_at_code_64_alone_is_fitted(monkeypatch):
    # Bands rise by 15 % and band 4, nearest 800 MHz at code 64, alone is fitted. Its counts at
    # codes 16 and 112 are 51.7 and 65.9, a lock code on its flat top, so the search keeps band 5,
    # which is then fitted too.
    shape = {0: 0.78, 32: 0.91, 64: 1.0, 96: 1.06, 127: 1.10}
    f64 = {band: 760 * 1.15 ** (band - 4) for band in range(8)}
    points = {band: {64: f64[band]} for band in range(8)}
    points[4] = {code: f64[4] * ratio for code, ratio in shape.items()}
    asked = []

    def line_run(corner, folder, jobs, environment=None, growth=1.08):
        asked.append(jobs)
        measured = {}
        for band, code, _ in jobs:
            measured.setdefault(band, {})[code] = f64[band] * shape[code]
        return measured, 2.0

    monkeypatch.setattr(model, "line_run", line_run)
    filled, cpu, estimated = model.fit_kept("tt", Path("unused"), points, [800.0], 1.0)
    assert [band for band, _, _ in asked[0]] == [5, 5, 5, 5]
    assert sorted(filled[5]) == [0, 32, 64, 96, 127]
    assert (cpu, estimated) == (3.0, [])
    # nothing more is measured when the kept band is already fitted
    asked.clear()
    model.fit_kept("tt", Path("unused"), filled, [800.0], 1.0)
    assert asked == []


def test_likely_kept_bands_from_code_64():
    # Code 64 of every band at tt and at ss_hot (line bench). At tt the search keeps the bands
    # nearest 600 and 800 MHz, at ss_hot it keeps the band above each, and the choice follows.
    tt = {0: 454.2, 1: 509.4, 2: 577.9, 3: 657.0, 4: 774.7, 5: 876.2, 6: 991.0, 7: 1108.4}
    ss_hot = {0: 323.2, 1: 365.4, 2: 417.3, 3: 479.4, 4: 569.1, 5: 652.8, 6: 750.4, 7: 850.7}
    assert model.likely_kept(tt, [600.0, 800.0]) == {2, 4}
    assert model.likely_kept(ss_hot, [600.0, 800.0]) == {5, 7}
    # a target that no band holds takes the nearest band
    assert model.likely_kept(tt, [300.0]) == {0}


def chords(points, default=lambda band: (300 + 200 * band, 320 + 200 * band)):
    """8 x 128 table, straight through {band: (MHz at code 16, MHz at code 112)}."""
    table = np.zeros((8, 128))
    for band in range(8):
        low, high = points.get(band, default(band))
        table[band] = low + (high - low) * (np.arange(128) - 16) / 96
    return table


# At 100 MHz the band search counts 64 f / 800 MHz edges.

def test_lock_band_brackets_most_evenly_in_either_order():
    # band 4 counts 56 and 68.8 (balance 3.2), band 5 counts 62.4 and 72 (balance 6.4)
    assert model.lock_band(chords({4: (700, 860), 5: (780, 900)}), 100.0) == 4
    # band 4 counts 56 and 67.2 (balance 4.8), band 5 counts 63.2 and 66.4 (balance 1.6)
    assert model.lock_band(chords({4: (700, 840), 5: (790, 830)}), 100.0) == 5


def test_lock_band_is_the_binary_search_result_and_its_neighbour():
    # band 2 is the fastest band not fast at code 64 (54 against 64.8), and only band 3 brackets
    assert model.lock_band(chords({2: (650, 700), 3: (760, 860)}), 100.0) == 3
    # band 7 is not fast at code 64, so band 6 is its neighbour
    assert model.lock_band(chords({}, lambda band: (340 + 60 * band, 400 + 60 * band)), 100.0) == 7


def test_lock_band_leaves_a_flat_top():
    # band 4 counts 59.2 and 65.6 (lock code 88, balance 3.2), band 5 counts 60.8 and 72 (balance 4.8)
    assert model.lock_band(chords({4: (740, 820), 5: (760, 900)}), 100.0) == 4
    # band 4 counts 56 and 64.8, the more even (7.2 against 8.8), but its lock code is 103;
    # band 5 counts 61.6 and 75.2 with its lock code at 33
    assert model.lock_band(chords({4: (700, 810), 5: (770, 940)}), 100.0) == 5


def test_slope_gains_known_answer():
    # 1.25 MHz a code: 128 cycles at 100 MHz count 0.16 f, so 12.8 edges over 64 codes
    codes = np.arange(128.0)
    gains = model.slope_gains(700 + 1.25 * codes, 100.0, 5, 64.0)
    assert gains["slope_counts"] == pytest.approx(12.8)
    assert (gains["ki_fine"], gains["scale"]) == (15, 9)
    # 1.28 times as steep: 212 / 16.38 = 12.9 rounds to 13, the smallest gain kept above half a code
    gains = model.slope_gains(700 + 1.6 * codes, 100.0, 5, 64.0)
    assert (gains["ki_fine"], gains["scale"]) == (13, 7)
    # 1.4 times as steep: 212 / 17.92 = 11.8 rounds to 12, which is held to half a code, 8
    gains = model.slope_gains(700 + 1.75 * codes, 100.0, 5, 64.0)
    assert (gains["ki_fine"], gains["scale"]) == (8, 6)
    # 2.6 times as steep: 212 / 33.28 = 6.4 stays 6, and 112 / 33.28 = 3.4
    gains = model.slope_gains(700 + 3.25 * codes, 100.0, 5, 64.0)
    assert (gains["ki_fine"], gains["scale"]) == (6, 3)
    # three times steeper above code 63: a lock code near the top counts from 63 to 127, one near
    # the bottom from 0 to 64
    bent = 700 + np.where(codes < 63, codes, 63 + 3 * (codes - 63))
    assert model.slope_gains(bent, 100.0, 5, 120.0)["slope_counts"] == pytest.approx(0.16 * 192)
    assert model.slope_gains(bent, 100.0, 5, 20.0)["slope_counts"] == pytest.approx(0.16 * 66)
    with pytest.raises(SystemExit, match="does not rise"):
        model.slope_gains(np.full(128, 800.0), 100.0, 5, 64.0)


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
