import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sim" / "tdc.py"

specification = importlib.util.spec_from_file_location("tdc", SCRIPT)
tdc = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tdc)


def conversions(name):
    return tdc.parse((CASES / name).read_text())


# q4 turns at +13 ps at mid code, the search keeps code 5, where q4 turns at -6 ps and cell 6 takes
# 101 ps (the other codes' taps would move the mean to 103.5 ps)
def test_offset_known_answer():
    figures = tdc.offset_figures(conversions("tdc_offset_known.log"))
    assert figures["threshold_raw_ps"] == pytest.approx(13.0, abs=0.01)
    assert figures["threshold_trim_ps"] == pytest.approx(-6.0, abs=0.01)
    assert figures["offset_raw_ps"] == pytest.approx(13.0, abs=0.01)
    assert figures["offset_trim_ps"] == pytest.approx(6.0, abs=0.01)
    assert figures["trim_code"] == 5
    assert figures["trim_rail"] == 0
    assert figures["tap_ps"] == pytest.approx(101.0, abs=0.01)
    assert figures["trim_bracket_ps"] == pytest.approx(1.0, abs=0.01)


# A search on either rail is a failed calibration, and the sample has no trimmed offset
@pytest.mark.parametrize("case, code, trimmed, raw", [
    ("tdc_offset_rail_low.log", 0, 25.0, 80.0),
    ("tdc_offset_rail_high.log", 15, -30.0, -90.0),
])
def test_offset_search_on_a_rail(case, code, trimmed, raw):
    figures = tdc.offset_figures(conversions(case))
    assert figures["trim_code"] == code
    assert figures["trim_rail"] == 1
    assert "offset_trim_ps" not in figures
    assert figures["threshold_trim_ps"] == pytest.approx(trimmed, abs=0.01)
    assert figures["threshold_raw_ps"] == pytest.approx(raw, abs=0.01)
    assert figures["offset_raw_ps"] == pytest.approx(abs(raw), abs=0.01)


# tdc_offset_repeated_trial.log: the first conversion reads one at +8.2 ps, so it is a raw point and the
# trial at code 8 is repeated. tdc_offset_repeated_later_trial.log: the second trial reads one at +0.6 ps,
# so the deck repeats it at zero and the first reading stays a point.
@pytest.mark.parametrize("case", ["tdc_offset_repeated_trial.log", "tdc_offset_repeated_later_trial.log"])
def test_offset_with_repeated_trial(case):
    figures = tdc.offset_figures(conversions(case))
    assert figures["threshold_raw_ps"] == pytest.approx(5.0, abs=0.01)
    assert figures["threshold_trim_ps"] == pytest.approx(-6.0, abs=0.01)
    assert figures["trim_code"] == 5
    assert figures["tap_ps"] == pytest.approx(101.0, abs=0.01)


# the deck names the flops' held nodes as the extraction does, and the schematic keeps them in tdc_tspc
def test_flop_nodes_kept_for_the_extraction():
    deck = (ROOT / "benches" / "tdc_offset.sp").read_text()
    assert tdc.flop_nodes_for(deck, (CASES / "tdc_flops_extracted.spice").read_text()) == deck


def test_flop_nodes_renamed_for_the_schematic():
    deck = (ROOT / "benches" / "tdc_offset.sp").read_text()
    renamed = tdc.flop_nodes_for(deck, (ROOT / "blocks" / "tdc.spice").read_text())
    assert "v(xtdc.xflop4.b)={state_b4} v(xtdc.xflop4.qb)={state_qb4}" in renamed
    assert "v(xtdc.xflop4.x)=x_level" in renamed
    assert "xtdc.xflop8.qb" in renamed
    assert not re.search(r"xflop\d_", renamed)
    assert renamed.count("xtdc.xflop") == deck.count("xtdc.xflop") >= 19


def test_flop_node_missing_fails():
    deck = (ROOT / "benches" / "tdc_offset.sp").read_text()
    with pytest.raises(tdc.TdcError, match="restores: xflop7_qb$"):
        tdc.flop_nodes_for(deck, (CASES / "tdc_flops_partial.spice").read_text())


def test_offset_from_the_command_line():
    done = subprocess.run([sys.executable, str(SCRIPT), "offset", "--log", str(CASES / "tdc_offset_known.log")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "offset_trim_ps = 6.00" in done.stdout
    assert "trim_code = 5" in done.stdout
    assert "trim_rail = 0" in done.stdout


def test_rail_from_the_command_line():
    done = subprocess.run([sys.executable, str(SCRIPT), "offset", "--log", str(CASES / "tdc_offset_rail_low.log")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "trim_rail = 1" in done.stdout
    assert "offset_trim_ps" not in done.stdout


# thresholds -350 -220 -90 -20 50 120 220 350 ps, and the same widths in reverse order
@pytest.mark.parametrize("case, largest_inl_flop, inl_sign", [
    ("tdc_linearity_known.log", 2, 1),
    ("tdc_linearity_reversed.log", 5, -1),
])
def test_linearity_in_either_order(case, largest_inl_flop, inl_sign):
    figures = tdc.linearity_figures(conversions(case))
    assert figures["step_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=0.001)
    assert figures["inl_lsb"] == pytest.approx(0.6, abs=0.001)
    assert figures["threshold_q0_ps"] == pytest.approx(-350.0, abs=0.01)
    assert figures["threshold_q7_ps"] == pytest.approx(350.0, abs=0.01)
    inl = (figures[f"threshold_q{largest_inl_flop}_ps"] + 350) / 100 - largest_inl_flop
    assert inl == pytest.approx(0.6 * inl_sign, abs=0.001)


def test_linearity_dnl_by_code():
    figures = tdc.linearity_figures(conversions("tdc_linearity_known.log"))
    expected = [0.3, 0.3, -0.3, -0.3, -0.3, 0.0, 0.3]
    assert [round(figures[f"dnl_code{code}_lsb"], 3) for code in range(1, 8)] == expected


# the same thresholds as the deck brackets them, from one conversion at zero skew and a few around each flop
def test_linearity_from_narrow_brackets():
    figures = tdc.linearity_figures(conversions("tdc_linearity_narrow.log"), tdc.LINEARITY_BRACKET_PS)
    assert figures["step_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=0.001)
    assert figures["inl_lsb"] == pytest.approx(0.6, abs=0.001)
    assert figures["bracket_ps"] == pytest.approx(3.2, abs=0.001)
    assert [round(figures[f"threshold_q{flop}_ps"], 2) for flop in range(8)] == [-350, -220, -90, -20, 50, 120, 220, 350]


def test_linearity_from_the_command_line():
    done = subprocess.run([sys.executable, str(SCRIPT), "linearity", "--log", str(CASES / "tdc_linearity_narrow.log")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "step_ps = 100.00" in done.stdout
    assert "dnl_lsb = 0.30" in done.stdout
    assert "inl_lsb = 0.60" in done.stdout
    assert "bracket_ps = 3.20" in done.stdout


def test_linearity_wide_bracket_fails():
    with pytest.raises(tdc.TdcError, match="q6 lies between 214.0 and 226.0 ps, wider than 3.5 ps"):
        tdc.linearity_figures(conversions("tdc_linearity_wide.log"), tdc.LINEARITY_BRACKET_PS)


def test_missing_log_fails():
    done = subprocess.run([sys.executable, str(SCRIPT), "offset", "--log", str(CASES / "tdc_offset_missing.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "No such file" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("tdc_offset_empty.log", "no conversions"),
    ("tdc_offset_garbled.log", "garbled"),
    ("tdc_offset_nan.log", "garbled"),
    ("tdc_offset_short_bits.log", "garbled"),
    ("tdc_offset_gap.log", "missing or out of order"),
    ("tdc_offset_tap_nan.log", "garbled"),
    ("tdc_linearity_nan.log", "garbled"),
])
def test_garbled_log_fails(case, message):
    with pytest.raises(tdc.TdcError, match=message):
        tdc.parse((CASES / case).read_text())


@pytest.mark.parametrize("case, message", [
    ("tdc_offset_never_turns.log", "never turns"),
    ("tdc_offset_fold.log", "reads one at 8.1 ps and zero at 16.2 ps"),
    ("tdc_offset_wrong_trial.log", "ran code 12, the search wants 4"),
    ("tdc_offset_three_trials.log", "3 conversions"),
    ("tdc_offset_no_tap.log", "no tap delay at trim 5"),
    ("tdc_offset_off_zero.log", "read 1 at 8.2 ps"),
])
def test_bad_offset_run_fails(case, message):
    with pytest.raises(tdc.TdcError, match=message):
        tdc.offset_figures(conversions(case))


@pytest.mark.parametrize("case, message", [
    ("tdc_linearity_missing_edge.log", "q3 never turns"),
    ("tdc_linearity_disorder.log", "out of order"),
])
def test_bad_linearity_run_fails(case, message):
    with pytest.raises(tdc.TdcError, match=message):
        tdc.linearity_figures(conversions(case))


def test_unknown_corner_fails():
    with pytest.raises(tdc.TdcError, match="nokit"):
        tdc.bias("nokit")


def test_core_path_takes_the_lock_code_and_the_tdc_alone_the_current():
    assert tdc.bias("ss_cold") == [("core", 1), ("code", 28)]
    assert tdc.bias("ss_cold", core=False) == [("core", 0), ("it", "24.0u")]


# The core's path drives start from one refbuf and stop from another and biases the taps from the
# DAC; the TDC alone has buffers and a current. Both give the deck its start, stop, vtn and vtp.
def test_offset_front_ends():
    core = (ROOT / tdc.OFFSET_FRONTS[True]).read_text()
    alone = (ROOT / tdc.OFFSET_FRONTS[False]).read_text()
    assert re.search(r"^Xrefa \S+ .* start \S+ \S+ vdda 0 refbuf$", core, re.M)
    assert re.search(r"^Xrefb \S+ .* \S+ stop \S+ vdda 0 refbuf$", core, re.M)
    assert re.search(r"^Xdac .* vtn vtp vdda 0 dac$", core, re.M)
    assert "refbuf" not in alone and "Xdac" not in alone
    assert re.search(r"^Xbstart .* start sky130_fd_sc_hd__buf_4$", alone, re.M)
    assert re.search(r"^Itn vdda vtn \{it\}$", alone, re.M)
    assert '.include "front.spice"' in (ROOT / tdc.OFFSET_DECK).read_text()
