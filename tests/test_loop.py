"""Preset choice, free-ring measurement, MOSFET count and deck parameters of the closed-loop runner."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sim"))
import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def band_log(path):
    """{band: [(code, MHz), ...]} from a hand-written band table."""
    table = {}
    for band, code, mhz in re.findall(r"^band (\d+) code (\d+): f_mhz = (\S+)", path.read_text(), re.M):
        table.setdefault(int(band), []).append((int(code), float(mhz)))
    return {band: sorted(points) for band, points in table.items()}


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
    table = band_log(CASES / "band_log.txt")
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


def test_set_params_rejects_an_unknown_name(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param cycles=72 ref_period=10n\n")
    with pytest.raises(SystemExit, match="no .param ref_mhz"):
        loop.set_params(deck, [("ref_mhz", "75")])


# free-running ring

def test_band_estimate_follows_the_band_ratio():
    # Bands 1.15 apart: band 3 at 600 MHz puts 800 MHz near band 5.06
    low, high = (3, 600.0), (5, 600.0 * 1.15 ** 2)
    assert loop.band_estimate(low, high, 800.0) == 5
    assert loop.band_estimate(low, high, 600.0 / 1.15) == 2
    # Far outside the bands, the estimate stops at the end bands
    assert loop.band_estimate(low, high, 5000.0) == 7
    assert loop.band_estimate(low, high, 50.0) == 0


def test_band_estimate_rejects_a_ring_that_slows_with_band():
    with pytest.raises(SystemExit, match="does not speed up"):
        loop.band_estimate((3, 800.0), (5, 700.0), 750.0)


@pytest.mark.parametrize("points, expected", [
    ([(16, 700.0), (64, 760.0), (112, 790.0)], 6),    # 800 MHz is above the band
    ([(16, 790.0), (64, 850.0), (112, 900.0)], 4),    # 776.7 MHz, the start, is below it
    ([(16, 740.0), (64, 805.0), (112, 850.0)], None),
])
def test_next_band_moves_toward_the_frequencies(points, expected):
    assert loop.next_band(5, points, 10e-9) == expected


def test_next_band_stops_at_the_end_bands():
    assert loop.next_band(7, [(16, 600.0), (112, 700.0)], 10e-9) is None
    assert loop.next_band(0, [(16, 900.0), (112, 950.0)], 10e-9) is None


def write_ring(path, period, start=0.3e-9, end=20e-9, vdd=1.8):
    """wrdata table of a square ring of the given period with 40 ps ramps."""
    points, level, time = [(0.0, 0.0)], 0.0, start
    while time < end - 50e-12:
        new = vdd - level
        points += [(time - 20e-12, level), (time + 20e-12, new)]
        level, time = new, time + period / 2
    points.append((end, level))
    grid = np.unique(np.concatenate([np.arange(0, end, 7e-12), [t for t, _ in points]]))
    values = np.interp(grid, *zip(*points))
    path.write_text(" time v(xcore.ring)\n" + "".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(grid, values)))
    return path


@pytest.mark.parametrize("period, expected", [(1.25e-9, 800.0), (1.6e-9, 625.0)])
def test_ring_frequency_known_answer(tmp_path, period, expected):
    path = write_ring(tmp_path / "ring.dat", period)
    assert loop.ring_frequency(path, 1.8) == pytest.approx(expected, rel=1e-4)


def test_ring_frequency_skips_the_start(tmp_path):
    # A slow first cycle before the settle time does not count
    path = write_ring(tmp_path / "ring.dat", 1.25e-9, start=1.9e-9)
    assert loop.ring_frequency(path, 1.8) == pytest.approx(800.0, rel=1e-4)


def test_ring_frequency_with_too_few_edges_fails(tmp_path):
    path = write_ring(tmp_path / "ring.dat", 4e-9, end=12e-9)
    with pytest.raises(SystemExit, match="ring edges"):
        loop.ring_frequency(path, 1.8)


def test_ring_frequency_of_a_garbled_table_fails(tmp_path):
    path = write_ring(tmp_path / "ring.dat", 1.25e-9)
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="not a number"):
        loop.ring_frequency(path, 1.8)


def test_ring_deck_sets_active_low_controls():
    text = loop.ring_deck([(5, 41), (2, 127)], 10e-9, trim=6)
    first, second = text.split("wrdata ring_5_41.dat")
    # Code 41 is 0101001: bits 0, 3 and 5 are set, so their core inputs go low
    levels = dict(re.findall(r"alter vdac(\d) dc = (\d) \* vdd", first))
    assert levels == {"0": "0", "1": "1", "2": "1", "3": "0", "4": "1", "5": "0", "6": "1"}
    assert dict(re.findall(r"alter vband(\d) dc = (\d) \* vdd", first)) == {"0": "0", "1": "1", "2": "0"}
    assert set(re.findall(r"alter vdac\d dc = (\d) \* vdd", second)) == {"0"}
    # Trim 6 is 0110, held through the whole run
    assert re.findall(r"^vtrim(\d) trim\d_n 0 \{vdd \* (\d)\}", text, re.M) == [
        ("0", "1"), ("1", "0"), ("2", "0"), ("3", "1")]
    assert "wrdata ring_2_127.dat" in second
    assert ".param ref_period=1e-08" in text
