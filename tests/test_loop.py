"""Preset choice, MOSFET count and deck parameters of the closed-loop runner."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sim"))
import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_band_table_reads_every_line():
    table = loop.band_table((CASES / "band_log.txt").read_text())
    assert sorted(table) == [4, 5, 6]
    assert table[5] == [(0, 700.0), (64, 790.0), (127, 850.0)]


def test_band_table_without_lines_fails():
    with pytest.raises(SystemExit, match="no 'band B code C"):
        loop.band_table("f_low_mhz = 400\n")


def test_code_for_inverts_a_known_quadratic():
    def curve(code):
        return 700.0 + 2.0 * code - 0.004 * code * code
    points = [(code, curve(code)) for code in (0, 64, 127)]
    for code in (0.0, 20.0, 64.0, 101.5, 127.0):
        assert loop.code_for(points, curve(code)) == pytest.approx(code, abs=1e-6)
    assert loop.code_for(points, curve(0) - 1) is None
    assert loop.code_for(points, curve(127) + 1) is None


def test_code_for_two_points_is_a_line():
    assert loop.code_for([(0, 800.0), (127, 900.0)], 850.0) == pytest.approx(63.5)
    # A curve written high to low still inverts
    assert loop.code_for([(0, 900.0), (127, 800.0)], 850.0) == pytest.approx(63.5)


def test_choose_preset_starts_slow_by_the_error():
    table = loop.band_table((CASES / "band_log.txt").read_text())
    band, preset, lock_code = loop.choose_preset(table, reference_period=10e-9)
    # Band 5 holds 800 MHz and 776.7 MHz; band 6 starts above both, band 4 ends below
    assert band == 5
    assert lock_code == pytest.approx(loop.code_for(table[5], 800.0))
    start = 8 / (10e-9 + 300e-12) / 1e6
    assert preset == round(loop.code_for(table[5], start))
    assert 64 < lock_code < 127 and 0 < preset < lock_code


def test_choose_preset_prefers_the_band_centred_on_the_target():
    # Both bands reach 776.7 and 800 MHz; the one whose code 64 is nearer 800 wins, whatever the order
    near = [(0, 740.0), (64, 801.0), (127, 860.0)]
    far = [(0, 700.0), (64, 770.0), (127, 830.0)]
    assert loop.choose_preset({2: far, 3: near}, 10e-9)[0] == 3
    assert loop.choose_preset({2: near, 3: far}, 10e-9)[0] == 2


def test_choose_preset_fails_when_no_band_reaches():
    with pytest.raises(SystemExit, match="no band reaches"):
        loop.choose_preset({0: [(0, 500.0), (127, 700.0)]}, 10e-9)


def test_count_mosfets_expands_subcircuits(tmp_path):
    design = tmp_path / "design.spice"
    design.write_text(
        ".subckt pair a b vdd vss\n"
        "XM1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4\n"
        "XM2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
        "* XM3 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
        "R1 a b 1k\n"
        ".ends\n"
        ".subckt block a y vdd vss\n"
        "X1 a m vdd vss pair\n"
        "X2 m\n+ y vdd vss pair\n"
        "XC1 y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"
        ".ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include \"design.spice\"\nxdut in out vdd 0 block\nxone in out vdd 0 pair\n.end\n")
    # Two pairs in the block and one at the top, two devices each; m= counts once, the comment not at all
    assert loop.count_mosfets(deck, design) == 6


def test_count_mosfets_rejects_a_loop(tmp_path):
    design = tmp_path / "design.spice"
    design.write_text(".subckt self a\nX1 a self\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdut a self\n.end\n")
    with pytest.raises(SystemExit, match="instantiates itself"):
        loop.count_mosfets(deck, design)


def test_set_params_replaces_only_the_named_value(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param cycles=72 ref_period=10n\n.param band=3 dac_preset=45\n")
    loop.set_params(deck, [("dac_preset", "30"), ("cycles", "90")])
    assert deck.read_text() == ".param cycles=90 ref_period=10n\n.param band=3 dac_preset=30\n"


def test_supply_of_missing_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(SystemExit, match="no .param vdd"):
        loop.supply_of(header)
    header.write_text(".temp 27\n.param vdd=1.71\n")
    assert loop.supply_of(header) == 1.71


def test_corrected_preset_moves_toward_the_error():
    def curve(code):
        return 700.0 + 2.0 * code - 0.004 * code * code
    points = [(code, curve(code)) for code in (0, 64, 127)]
    per_code = 8 / curve(50) / 1e6 - 8 / curve(51) / 1e6
    # Measured 121 ps slow at code 50: the preset must go 179 ps further slow, to lower codes
    expected = round(50 + (121e-12 - 300e-12) / per_code)
    assert loop.corrected_preset(50, 121e-12, points) == expected
    assert expected < 50
    # Measured 500 ps slow: move up, toward the target
    assert loop.corrected_preset(50, 500e-12, points) > 50
    # Already right: stays
    assert loop.corrected_preset(50, 300e-12, points) == 50


def test_corrected_preset_clamps_to_the_code_range():
    points = [(0, 700.0), (64, 790.0), (127, 850.0)]
    assert loop.corrected_preset(5, -3e-9, points) == 0
    assert loop.corrected_preset(120, 3e-9, points) == 127


def test_corrected_preset_rejects_a_falling_curve():
    with pytest.raises(SystemExit, match="does not rise"):
        loop.corrected_preset(50, 0.0, [(0, 900.0), (127, 800.0)])
