"""Register writes, model response, MOSFET count and deck parameters of the closed-loop runner."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sim"))
import loop  # noqa: E402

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


# register writes

def levels(text, name):
    """(time, level) breakpoints of one PWL source in the written text."""
    found = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M)
    words = found[1].split()
    return [(float(time), level) for time, level in zip(words[::2], words[1::2])]


def level_at(points, time):
    """Level of a PWL at a time away from its ramps."""
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


@pytest.mark.parametrize("period", [10e-9, 1e-6 / 75])
def test_register_writes_one_a_cycle(period):
    writes = [(0, 0x08), (1, 5), (2, 41), (3, 6)]
    text = loop.register_writes(writes, period)
    for slot, (address, value) in enumerate(writes):
        # sampled on the rising edge at 2 ns + (slot + 3) periods, set up half a period before
        sample = 2e-9 + (slot + 3) * period
        assert level_at(levels(text, "vwe"), sample) == "{vdd}"
        for bit in range(4):
            expected = "{vdd}" if (address >> bit) & 1 else "0"
            assert level_at(levels(text, f"vaddr{bit}"), sample) == expected
        for bit in range(8):
            expected = "{vdd}" if (value >> bit) & 1 else "0"
            assert level_at(levels(text, f"vwdata{bit}"), sample) == expected
        # no change within a quarter period of the sampling edge
        for name in ["vwe"] + [f"vwdata{bit}" for bit in range(8)]:
            assert all(abs(time - sample) > period / 4 for time, _ in levels(text, name)[1:])
    after = 2e-9 + 7 * period
    assert level_at(levels(text, "vwe"), after) == "0"
    assert all(level_at(levels(text, f"vwdata{bit}"), after) == "0" for bit in range(8))


def test_register_writes_reach_the_deck_values(tmp_path):
    # Value 41 is 0101001: bits 0, 3 and 5
    text = loop.register_writes([(2, 41)], 10e-9)
    sample = 2e-9 + 3 * 10e-9
    assert [level_at(levels(text, f"vwdata{bit}"), sample) for bit in range(7)] == [
        "{vdd}", "0", "0", "{vdd}", "0", "{vdd}", "0"]
    assert [level_at(levels(text, f"vaddr{bit}"), sample) for bit in range(4)] == ["0", "{vdd}", "0", "0"]


# model response

def test_model_response_less_its_settled_level(monkeypatch, tmp_path):
    asked = {}

    def step_response(blocks, step_ps, cycles, folder):
        asked.update(step_ps=step_ps, cycles=cycles)
        return [-290.0, -2.0, 14.0, 10.0, 8.0, 12.0]

    monkeypatch.setattr(loop.model, "step_response", step_response)
    response = loop.model_response(object(), 6, tmp_path)
    assert asked == {"step_ps": 300.0, "cycles": 6}
    assert list(response) == pytest.approx([-300.0, -12.0, 4.0, 0.0, -2.0, 2.0])


# free ring on the core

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


@pytest.mark.parametrize("period", [1.25e-9, 1.6e-9])
def test_ring_period_known_answer(tmp_path, period):
    assert loop.ring_period(write_ring(tmp_path / "ring.dat", period), 1.8) == pytest.approx(period, rel=1e-5)


def test_ring_period_skips_the_start(tmp_path):
    # Edges before the settle time, here a slow first half cycle, do not count
    path = write_ring(tmp_path / "ring.dat", 1.25e-9, start=1.9e-9)
    assert loop.ring_period(path, 1.8) == pytest.approx(1.25e-9, rel=1e-5)


def test_ring_period_with_too_few_edges_fails(tmp_path):
    with pytest.raises(SystemExit, match="ring edges"):
        loop.ring_period(write_ring(tmp_path / "ring.dat", 4e-9, end=12e-9), 1.8)


def test_ring_period_of_a_garbled_table_fails(tmp_path):
    path = write_ring(tmp_path / "ring.dat", 1.25e-9)
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="not a number"):
        loop.ring_period(path, 1.8)


def test_ring_deck_holds_active_low_controls():
    text = loop.ring_deck(5, 41, 6, 10e-9)
    # Code 41 is 0101001: bits 0, 3 and 5 are set, so their core inputs go low
    assert re.findall(r"^vdac(\d) dac\d_n 0 \{vdd \* (\d)\}", text, re.M) == [
        ("0", "0"), ("1", "1"), ("2", "1"), ("3", "0"), ("4", "1"), ("5", "0"), ("6", "1")]
    assert re.findall(r"^vband(\d) band\d_n 0 \{vdd \* (\d)\}", text, re.M) == [("0", "0"), ("1", "1"), ("2", "0")]
    assert re.findall(r"^vtrim(\d) trim\d_n 0 \{vdd \* (\d)\}", text, re.M) == [
        ("0", "1"), ("1", "0"), ("2", "0"), ("3", "1")]
    assert ".param ref_period=1e-08" in text
    assert re.search(r"^\.tran 5p 1\.7e-08 0 25p$", text, re.M)


@pytest.mark.parametrize("error, expected", [
    (395e-12, 42),     # 95 ps too slow: four codes faster
    (204e-12, 34),     # 96 ps too fast: four codes slower
    (300e-12, 38),
])
def test_corrected_start_moves_toward_the_start_error(error, expected):
    assert loop.corrected_start(38, error, 24e-12) == expected


def test_corrected_start_clamps_to_the_code_range():
    assert loop.corrected_start(120, 900e-12, 20e-12) == 127
    assert loop.corrected_start(5, -900e-12, 20e-12) == 0


def test_corrected_start_rejects_a_step_that_is_not_positive():
    with pytest.raises(SystemExit, match="not positive"):
        loop.corrected_start(38, 300e-12, 0.0)


def test_register_writes_leave_the_address_on_read():
    text = loop.register_writes([(0, 0x08), (1, 5)], 10e-9, read=7)
    after = 2e-9 + 6 * 10e-9
    assert [level_at(levels(text, f"vaddr{bit}"), after) for bit in range(4)] == ["{vdd}", "{vdd}", "{vdd}", "0"]
    assert level_at(levels(text, "vwe"), after) == "0"
    # while the writes run, the address is the written one
    assert [level_at(levels(text, f"vaddr{bit}"), 2e-9 + 4 * 10e-9) for bit in range(4)] == ["{vdd}", "0", "0", "0"]


# trim searched on the core

def test_searched_trim_known_answer():
    log = "conversion 4: trial_code = 11 q4 = 0\nresults\ntrim_code = 10\ntrim_lsb_ps = 7.6\n"
    assert loop.searched_trim(log) == 10


@pytest.mark.parametrize("log, message", [
    ("results\ntrim_lsb_ps = 7.6\n", "0 trim_code lines"),
    ("trim_code = 10\ntrim_code = 11\n", "2 trim_code lines"),
    ("trim_code = nan\n", "not a code"),
    ("trim_code = 16\n", "not a code"),
    ("trim_code = -1\n", "not a code"),
    ("trim_code = 7.5\n", "not a code"),
])
def test_searched_trim_of_garbled_log_fails(log, message):
    with pytest.raises(SystemExit, match=message):
        loop.searched_trim(log)
