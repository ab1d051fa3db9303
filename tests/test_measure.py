# Known-answer tests of sim/measure.py on synthetic closed-loop tables.
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import measure  # noqa: E402

VDD = 1.8
REF_PERIOD = 10e-9
FIRST_REF_EDGE = 1e-9
RAMP = 100e-12
OUT_DELAY = 400e-12
DAC_DELAY = 1e-9
PS = 1e-12


def ramps(changes, initial, end):
    """Breakpoints of a signal that moves linearly over RAMP, centred on each change time."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new != level:
            points += [(time - RAMP / 2, level), (time + RAMP / 2, new)]
            level = new
    points.append((end, level))
    return points


def build_run(codes, locked, cycle_periods=None, current=None, end_inside_cycle=False):
    """Columns of a run with one entry of codes and locked per reference cycle.

    cycle_periods gives each cycle's eight output periods in ps (1250 each by default) and current
    the breakpoints of i(vdda) as (time, amperes). The grid holds every breakpoint, so linear
    interpolation of the table is exact.
    """
    count = len(codes)
    rising = FIRST_REF_EDGE + REF_PERIOD * np.arange(count + 1)
    falling = rising[:count] + REF_PERIOD / 2
    end = falling[-1] + 2e-9 if end_inside_cycle else rising[-1] + 3e-9
    if end_inside_cycle:
        rising = rising[:count]

    # clocks
    ref = ramps([(time, VDD) for time in rising] + [(time, 0.0) for time in falling], 0.0, end)
    cycle_periods = cycle_periods or [[1250.0] * 8] * (count + 1)
    out_periods = np.concatenate([np.asarray(periods) * PS for periods in cycle_periods])
    out_rising = rising[0] + OUT_DELAY + np.concatenate(([0.0], np.cumsum(out_periods)))
    out_rising = out_rising[out_rising < end - RAMP]
    out_falling = out_rising[:-1] + np.diff(out_rising) / 2
    out = ramps([(time, VDD) for time in out_rising] + [(time, 0.0) for time in out_falling], 0.0, end)

    # logic outputs, changed after the reference rising edge
    changes = FIRST_REF_EDGE + REF_PERIOD * np.arange(count) + DAC_DELAY
    bits = [ramps([(time, VDD * ((code >> bit) & 1)) for time, code in zip(changes, codes)],
                  VDD * ((codes[0] >> bit) & 1), end) for bit in range(7)]
    lock = ramps([(time, VDD * bool(flag)) for time, flag in zip(changes, locked)], VDD * bool(locked[0]), end)
    supply = current or [(0.0, -5e-3), (end, -5e-3)]

    # uneven grid plus every breakpoint
    steps = np.resize(np.array([13, 71, 29, 150, 47, 96]) * PS, int(end / 60e-12))
    grid = np.cumsum(steps)
    signals = [ref, out, lock, supply, *bits]
    grid = np.unique(np.concatenate([grid[grid < end], [0.0, end], *[[time for time, _ in s] for s in signals]]))

    def sample(points):
        times, values = zip(*points)
        return np.interp(grid, times, values)

    table = {"time": grid, "v(clk_out)": sample(out), "v(clk_ref)": sample(ref), "v(locked)": sample(lock),
             "i(vdda)": sample(supply)}
    table.update({f"v(dac{bit})": sample(points) for bit, points in enumerate(bits)})
    return table


def write_table(table, path, columns=None):
    columns = columns or measure.COLUMNS
    lines = ["".join(f" {name:<15}" for name in columns)]
    for row in zip(*(table[name] for name in columns)):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(capsys, *argv):
    status = measure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# edges and periods

def test_crossings_pick_one_direction():
    time = [0.0, 1.0, 4.0, 5.0]
    value = [0.0, 2.0, -1.0, 2.0]
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([0.25, 4.5])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([2.5])


def test_crossings_of_uneven_square_wave():
    table = build_run([0] * 3, [0] * 3)
    rising = measure.crossings(table["time"], table["v(clk_ref)"], VDD / 2, rising=True)
    falling = measure.crossings(table["time"], table["v(clk_ref)"], VDD / 2, rising=False)
    assert rising == pytest.approx(FIRST_REF_EDGE + REF_PERIOD * np.arange(4), abs=1e-3 * PS)
    assert falling == pytest.approx(FIRST_REF_EDGE + REF_PERIOD * (np.arange(3) + 0.5), abs=1e-3 * PS)


def test_periods_are_successive_differences():
    assert list(measure.periods([0.0, 1.0, 3.0, 6.0])) == [1.0, 2.0, 3.0]


# code sequence

def test_codes_sampled_at_falling_edge_lsb_first():
    codes = [1, 64, 3, 96, 127, 0, 2]
    locked = [0, 1, 0, 1, 1, 0, 1]
    samples, found, lock = measure.sample_cycles(build_run(codes, locked), VDD)
    assert list(found) == codes
    assert list(lock) == [bool(flag) for flag in locked]
    assert samples == pytest.approx(FIRST_REF_EDGE + REF_PERIOD * (np.arange(7) + 0.5), abs=1e-3 * PS)


def test_code_read_before_an_early_move_at_the_falling_edge():
    # the port moves from 5 to 7 at the second falling edge, a fine decision half a cycle early
    table = build_run([5, 5, 5], [1, 1, 1])
    move = FIRST_REF_EDGE + REF_PERIOD * 1.5
    table["v(dac1)"] = np.where(table["time"] >= move - 0.1e-9, VDD, 0.0)
    _, found, _ = measure.sample_cycles(table, VDD)
    assert list(found) == [5, 5, 7]


@pytest.mark.parametrize("supply", [1.0, 3.0])
@pytest.mark.parametrize("share, expected", [(0.4, False), (0.6, True)])
def test_logic_threshold_is_half_supply(supply, share, expected):
    table = build_run([5] * 3, [0] * 3)
    for name in measure.COLUMNS[1:-1]:
        table[name] = table[name] * supply / VDD
    table["v(locked)"] = np.full_like(table["time"], share * supply)
    assert list(measure.sample_cycles(table, supply)[2]) == [expected] * 3


# lock count

def test_lock_held_over_whole_run():
    assert measure.lock_cycles([50] * 20, [1] * 20) == 20


def test_lock_tolerates_two_lsb_dither():
    assert measure.lock_cycles([50, 52, 48, 51, 49] * 4, [1] * 20) == 20


@pytest.mark.parametrize("offset", [3, -3])
def test_lock_code_glitch_in_middle(offset):
    codes = [50] * 20
    codes[12] += offset
    assert measure.lock_cycles(codes, [1] * 20) == 7


def test_lock_flag_glitch_in_middle():
    locked = [1] * 20
    locked[12] = 0
    assert measure.lock_cycles([50] * 20, locked) == 7


@pytest.mark.parametrize("offset", [3, -3])
def test_lock_code_glitch_at_end(offset):
    codes = [50] * 20
    codes[-1] += offset
    assert measure.lock_cycles(codes, [1] * 20) == 0


def test_lock_flag_dropped_at_end():
    assert measure.lock_cycles([50] * 20, [1] * 19 + [0]) == 0


def test_lock_median_ignores_unlocked_cycles():
    assert measure.lock_cycles([80] * 12 + [50] * 10, [0] * 12 + [1] * 10) == 10


# deterministic jitter and the last cycle

LONG_FIRST = [1285.0] + [1245.0] * 7
SHORT_LAST = [1255.0] * 7 + [1215.0]
SHORT_FIRST = [1215.0] + [1255.0] * 7
LONG_LAST = [1245.0] * 7 + [1285.0]
UNLOCKED = [1400.0, 1100.0] + [1250.0] * 6


def jitter_run(first_locked, last_locked, current=None):
    """Two unlocked cycles, then four locked ones with the given first and last cycle periods."""
    codes = [60, 55, 50, 51, 49, 50]
    locked = [0, 0, 1, 1, 1, 1]
    periods = [[1250.0] * 8, UNLOCKED, first_locked, [1250.0] * 8, [1250.0] * 8, last_locked, [1250.0] * 8]
    return build_run(codes, locked, periods, current)


@pytest.mark.parametrize("first_locked, last_locked, last_max, last_min", [
    (LONG_FIRST, SHORT_LAST, 1255.0, 1215.0),
    (SHORT_FIRST, LONG_LAST, 1285.0, 1245.0),
])
def test_spread_over_locked_window(first_locked, last_locked, last_max, last_min):
    result = measure.measure(jitter_run(first_locked, last_locked), VDD)
    assert result["lock_cycles"] == 4
    assert result["dj_pp_ps"] == pytest.approx(70.0, abs=0.01)
    assert list(result["periods_ps"]) == pytest.approx(last_locked, abs=0.01)
    assert result["spread_ps"] == pytest.approx(last_max - last_min, abs=0.01)


def test_window_starts_at_first_locked_cycle():
    result = measure.measure(jitter_run([1250.0] * 8, [1250.0] * 8), VDD)
    assert result["dj_pp_ps"] == pytest.approx(0.0, abs=0.01)


# power

def test_power_is_trapezoid_mean_over_window():
    time = [0.0, 1.0, 1.1, 1.2, 1.3, 3.0]
    current = [-(1.0 + value) for value in time]
    assert measure.average_power(time, current, 1.0, 0.5, 2.5) == pytest.approx(2.5)
    assert measure.average_power(time, current, 2.0, 0.5, 2.5) == pytest.approx(5.0)


def test_power_constant_supply_current():
    result = measure.measure(jitter_run(LONG_FIRST, SHORT_LAST), VDD)
    assert result["power_mw"] == pytest.approx(9.0, abs=1e-4)


def test_power_window_bounds():
    start = FIRST_REF_EDGE + 2 * REF_PERIOD
    step = 0.5 * PS
    end = FIRST_REF_EDGE + 6 * REF_PERIOD
    current = [(0.0, -20e-3), (start - step, -20e-3), (start + step, -7e-3),
               (start + REF_PERIOD - step, -7e-3), (start + REF_PERIOD + step, -5e-3),
               (end - step, -5e-3), (end + step, -50e-3), (end + 3e-9, -50e-3)]
    result = measure.measure(jitter_run(LONG_FIRST, SHORT_LAST, current), VDD)
    assert result["power_mw"] == pytest.approx((7 + 3 * 5) / 4 * VDD, abs=1e-3)


# command line

def test_cli_prints_figures(tmp_path, capsys):
    path = write_table(jitter_run(LONG_FIRST, SHORT_LAST), tmp_path / "loop.dat")
    status, out, err = run_cli(capsys, path, "--vdd", VDD)
    assert status == 0, err
    found = figures(out)
    assert found["lock_cycles"] == 4
    assert found["dj_pp_ps"] == pytest.approx(70.0, abs=0.02)
    assert found["power_mw"] == pytest.approx(9.0, abs=1e-3)
    assert [found[f"period_{index}_ps"] for index in range(1, 9)] == pytest.approx(SHORT_LAST, abs=0.02)
    assert found["spread_ps"] == pytest.approx(40.0, abs=0.02)
    assert out.splitlines()[:3] == ["cycle 0 code 60 locked 0", "cycle 1 code 55 locked 0",
                                    "cycle 2 code 50 locked 1 spread_ps 40.0 injected_ps 1245.0"]


def test_cli_without_lock_prints_no_jitter_or_power(tmp_path, capsys):
    path = write_table(build_run([50] * 5, [1] * 4 + [0]), tmp_path / "loop.dat")
    status, out, err = run_cli(capsys, path, "--vdd", VDD)
    assert status == 0
    found = figures(out)
    assert found["lock_cycles"] == 0
    assert "dj_pp_ps" not in found and "power_mw" not in found
    assert "lock is not held" in err


def test_cli_exit_status(tmp_path):
    path = write_table(jitter_run(LONG_FIRST, SHORT_LAST), tmp_path / "loop.dat")
    good = subprocess.run([sys.executable, ROOT / "sim" / "measure.py", path, "--vdd", "1.8"],
                          capture_output=True, text=True)
    bad = subprocess.run([sys.executable, ROOT / "sim" / "measure.py", tmp_path / "none.dat", "--vdd", "1.8"],
                         capture_output=True, text=True)
    assert good.returncode == 0 and "dj_pp_ps = 70.00" in good.stdout
    assert bad.returncode != 0 and "no such file" in bad.stderr


# inputs that must fail

def edit_row(path, row, edit):
    lines = path.read_text().splitlines()
    fields = lines[row].split()
    lines[row] = "  ".join(edit(fields))
    path.write_text("\n".join(lines) + "\n")


def garble(fields):
    fields[2] = "1.8000O000e+00"
    return fields


def shorten(fields):
    return fields[:-1]


def put_nan(fields):
    fields[-1] = "nan"
    return fields


@pytest.mark.parametrize("edit, message", [
    (garble, "not a number"),
    (shorten, "fields"),
    (put_nan, "NaN"),
])
def test_bad_row_fails(tmp_path, capsys, edit, message):
    path = write_table(jitter_run(LONG_FIRST, SHORT_LAST), tmp_path / "loop.dat")
    edit_row(path, 40, edit)
    status, out, err = run_cli(capsys, path, "--vdd", VDD)
    assert status != 0
    assert message in err and ":41:" in err
    assert "dj_pp_ps" not in out


def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run_cli(capsys, tmp_path / "loop.dat", "--vdd", VDD)
    assert status != 0 and "no such file" in err


def test_missing_column_fails(tmp_path, capsys):
    columns = [name for name in measure.COLUMNS if name != "v(dac3)"]
    path = write_table(jitter_run(LONG_FIRST, SHORT_LAST), tmp_path / "loop.dat", columns)
    status, out, err = run_cli(capsys, path, "--vdd", VDD)
    assert status != 0 and "missing column v(dac3)" in err


def test_missing_header_fails(tmp_path, capsys):
    path = write_table(jitter_run(LONG_FIRST, SHORT_LAST), tmp_path / "loop.dat")
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    status, out, err = run_cli(capsys, path, "--vdd", VDD)
    assert status != 0 and "header of column names" in err


def test_no_reference_edges_fails(tmp_path, capsys):
    table = build_run([50] * 4, [1] * 4)
    table["v(clk_ref)"] = np.zeros_like(table["time"])
    status, out, err = run_cli(capsys, write_table(table, tmp_path / "loop.dat"), "--vdd", VDD)
    assert status != 0 and "no clk_ref edges" in err


def test_too_few_output_edges_in_window_fails(tmp_path, capsys):
    table = build_run([50] * 4, [0, 0, 0, 1], end_inside_cycle=True)
    status, out, err = run_cli(capsys, write_table(table, tmp_path / "loop.dat"), "--vdd", VDD)
    assert status != 0 and "at least 9" in err
    assert "lock_cycles" not in out


def test_wrong_ratio_fails(tmp_path, capsys):
    path = write_table(jitter_run(LONG_FIRST, SHORT_LAST), tmp_path / "loop.dat")
    status, out, err = run_cli(capsys, path, "--vdd", VDD, "--ratio", 4)
    assert status != 0 and "expected 4" in err


# TDC count beside the code

def with_taps(table, counts, taps=None):
    """Thermometer taps q0..q7 holding each cycle's count from 1 ns after that cycle's rising edge."""
    grid = table["time"]
    edges = FIRST_REF_EDGE + REF_PERIOD * np.arange(len(counts)) + 1e-9
    for bit in range(8):
        level = np.zeros_like(grid)
        for edge, count in zip(edges, counts):
            on = (taps[bit] if taps else bit < count)
            level = np.where(grid >= edge, VDD * on, level)
        table[f"v(q{bit})"] = level
    return table


def test_counts_sampled_with_the_codes():
    counts = [0, 8, 3, 5, 4, 1]
    table = with_taps(build_run([10] * 6, [0] * 6), counts)
    falling, _, _ = measure.sample_cycles(table, VDD)
    assert list(measure.sample_counts(table, VDD, falling)) == counts


def test_count_ignores_tap_order():
    # A bubble (q2 clear under q3 set) still counts the ones
    table = with_taps(build_run([10], [0]), [0], taps=[1, 1, 0, 1, 0, 0, 0, 0])
    falling, _, _ = measure.sample_cycles(table, VDD)
    assert list(measure.sample_counts(table, VDD, falling)) == [3]


def test_counts_absent_without_taps():
    table = build_run([10] * 3, [0] * 3)
    falling, _, _ = measure.sample_cycles(table, VDD)
    assert measure.sample_counts(table, VDD, falling) is None


def test_cli_prints_count_beside_code(tmp_path, capsys):
    table = with_taps(build_run([20, 21, 22], [0, 0, 0]), [7, 2, 5])
    path = write_table(table, tmp_path / "loop.dat", measure.COLUMNS + measure.TDC_BITS)
    status, out, _ = run_cli(capsys, path, "--vdd", VDD)
    assert status == 0
    assert "cycle 0 count 7 code 20 locked 0" in out.splitlines()
    assert "cycle 2 count 5 code 22 locked 0" in out.splitlines()


# free-running error before injection

def with_ring(table, ring_period, enable_at, later_period=None):
    """A ring of the given period with ramped edges, and inj_en rising at enable_at; the grid is
    refined to hold every breakpoint, so interpolation stays exact."""
    end = table["time"][-1]
    edges, time, period = [], 0.0, ring_period
    while time < end:
        edges.append(time)
        if later_period and time >= enable_at:
            period = later_period
        time += period / 2
    ring = ramps([(edge, VDD * (index % 2 == 0)) for index, edge in enumerate(edges[1:])], 0.0, end)
    ring = [(RAMP / 2, 0.0)] + ring[1:] if ring[0][0] == 0.0 else ring
    enable = ramps([(enable_at, VDD)], 0.0, end)
    grid = np.unique(np.concatenate([table["time"], [t for t, _ in ring], [t for t, _ in enable]]))
    refined = {name: np.interp(grid, table["time"], values) for name, values in table.items()}
    refined["time"] = grid
    refined[measure.RING] = np.interp(grid, *zip(*ring))
    refined[measure.INJECTION] = np.interp(grid, *zip(*enable))
    return refined


@pytest.mark.parametrize("ring_period, expected", [(1287.5 * PS, 300.0), (1212.5 * PS, -300.0), (1250 * PS, 0.0)])
def test_start_error_sign_and_size(ring_period, expected):
    table = with_ring(build_run([30] * 12, [0] * 12), ring_period, FIRST_REF_EDGE + 9 * REF_PERIOD)
    assert measure.start_error(table, VDD) * 1e12 == pytest.approx(expected, abs=2.0)


def test_start_error_uses_only_cycles_before_injection():
    # A ring that changes speed when injection starts is measured at its earlier speed
    enable_at = FIRST_REF_EDGE + 9 * REF_PERIOD
    table = with_ring(build_run([30] * 12, [0] * 12), 1300 * PS, enable_at, later_period=1200 * PS)
    assert measure.start_error(table, VDD) * 1e12 == pytest.approx(8 * 1300 - 10000, abs=2.0)


def test_start_error_absent_without_columns():
    assert measure.start_error(build_run([30] * 3, [0] * 3), VDD) is None


def test_start_error_without_injection_fails():
    table = with_ring(build_run([30] * 12, [0] * 12), 1250 * PS, FIRST_REF_EDGE + 9 * REF_PERIOD)
    table[measure.INJECTION] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="never enabled"):
        measure.start_error(table, VDD)


def test_start_error_too_early_fails():
    table = with_ring(build_run([30] * 12, [0] * 12), 1250 * PS, FIRST_REF_EDGE + 2 * REF_PERIOD)
    with pytest.raises(measure.MeasureError, match="free-running ring edges"):
        measure.start_error(table, VDD)


# eight-period error, per-cycle periods and the phase step

STEP = 300 * PS
WINDOW_BEFORE = 300 * PS
WINDOW_AFTER = 350 * PS
REF_MUX_DELAY = 60 * PS


def physical_run(errors, step_cycle=None, codes=None, locked=None, step=STEP):
    """Closed-loop table built from each cycle's eight-period error (ps), with the reference stepping by
    step at the rising edge of step_cycle.

    The ring restarts on each injected reference edge and runs eight equal periods whose sum is the next
    reference period plus the next cycle's error, so the injected period is a ring period less that
    error. The ring's own eighth edge lies inside a select window, and its seven other edges outside."""
    count = len(errors)
    codes = codes or [50] * count
    locked = locked or [1] * count
    rising = FIRST_REF_EDGE + REF_PERIOD * np.arange(count + 1)
    if step_cycle is not None:
        rising[step_cycle:] += step
    falling = rising[:count] + REF_PERIOD / 2
    end = rising[-1] + 3e-9
    errors_s = np.asarray(list(errors) + [0.0]) * PS

    injected = rising + REF_MUX_DELAY
    out_edges, ring_edges, windows = [], [], []
    for cycle in range(count):
        ring_period = (injected[cycle + 1] - injected[cycle] + errors_s[cycle + 1]) / 8
        out_edges += [injected[cycle] + OUT_DELAY + index * ring_period for index in range(8)]
        ring_edges += [injected[cycle] + index * ring_period for index in range(1, 8)]
        own = injected[cycle] + errors_s[cycle]
        ring_edges.append(own)
        windows.append((own - WINDOW_BEFORE, own + WINDOW_AFTER))
    out_edges.append(injected[count] + OUT_DELAY)
    ring_edges = sorted(edge for edge in ring_edges if edge > RAMP)

    def square(edges):
        edges = np.asarray(edges)
        middles = edges[:-1] + np.diff(edges) / 2
        return ramps([(time, VDD) for time in edges] + [(time, 0.0) for time in middles], 0.0, end)

    ref = ramps([(time, VDD) for time in rising] + [(time, 0.0) for time in falling], 0.0, end)
    ref_mux = ramps([(time + REF_MUX_DELAY, VDD) for time in rising] +
                    [(time + REF_MUX_DELAY, 0.0) for time in falling], 0.0, end)
    select = ramps([(start, VDD) for start, _ in windows] + [(stop, 0.0) for _, stop in windows], 0.0, end)
    changes = rising[:count] + DAC_DELAY
    bits = [ramps([(time, VDD * ((code >> bit) & 1)) for time, code in zip(changes, codes)],
                  VDD * ((codes[0] >> bit) & 1), end) for bit in range(7)]
    lock = ramps([(time, VDD * bool(flag)) for time, flag in zip(changes, locked)], VDD * bool(locked[0]), end)
    signals = {"v(clk_out)": square(out_edges), measure.CLOCK_REF: ref, measure.REFERENCE: ref_mux,
               measure.SELECT: select, measure.RING: square(ring_edges), measure.LOCKED: lock,
               measure.SUPPLY_CURRENT: [(0.0, -5e-3), (end, -5e-3)]}
    signals.update({f"v(dac{bit})": points for bit, points in enumerate(bits)})

    grid = np.arange(0.0, end, 50 * PS)
    grid = np.unique(np.concatenate([grid, [end], *[[time for time, _ in points] for points in signals.values()]]))
    table = {"time": grid}
    table.update({name: np.interp(grid, *zip(*points)) for name, points in signals.items()})
    return table


def step_errors(after):
    """Sixteen cycles before the step dithering +-10 ps, the step's cycle at -300, then after."""
    return [10.0, -10.0] * 8 + [-300.0] + list(after)


def test_eight_period_error_known_answer():
    errors = [40.0, -25.0, 0.0, 120.0, -200.0, 15.0]
    result = measure.measure(physical_run(errors), VDD)
    assert result["errors_ps"] == pytest.approx(errors, abs=0.5)


def test_eight_period_error_ignores_ring_edges_outside_the_window():
    table = physical_run([30.0] * 4)
    # A ring edge 5 ps after the stop, but with the window closed, must not be taken
    table[measure.SELECT] = np.where((table["time"] > FIRST_REF_EDGE + REF_PERIOD - 400 * PS)
                                     & (table["time"] < FIRST_REF_EDGE + REF_PERIOD + 400 * PS), 0.0,
                                     table[measure.SELECT])
    result = measure.measure(table, VDD)
    assert np.isnan(result["errors_ps"][1])
    assert result["errors_ps"][[0, 2, 3]] == pytest.approx([30.0] * 3, abs=0.5)


def test_eight_period_error_absent_without_columns():
    table = physical_run([0.0] * 4)
    del table[measure.SELECT]
    assert measure.measure(table, VDD)["errors_ps"] is None


@pytest.mark.parametrize("errors", [[0.0, 30.0, 0.0, -45.0, 0.0], [0.0, -45.0, 0.0, 30.0, 0.0]])
def test_cycle_spread_and_injected_period(errors):
    result = measure.measure(physical_run(errors), VDD)
    # Cycle k's injected period is a ring period less the next cycle's error, and the spread is that error
    for cycle in range(4):
        found = result["cycle_periods_ps"][cycle]
        ring = (REF_PERIOD / PS + errors[cycle + 1]) / 8
        assert len(found) == 8
        assert found[-1] == pytest.approx(ring - errors[cycle + 1], abs=0.05)
        assert found.max() - found.min() == pytest.approx(abs(errors[cycle + 1]), abs=0.05)
    spread = np.concatenate(result["cycle_periods_ps"][:4])
    assert result["dj_pp_ps"] == pytest.approx(spread.max() - spread.min(), abs=0.05)


def test_cycle_line_prints_every_figure():
    result = measure.measure(with_taps(physical_run([0.0, 24.0, 0.0]), [4, 4, 5]), VDD)
    line = measure.cycle_line(result, 0)
    assert line == "cycle 0 count 4 code 50 locked 1 error_ps 0.0 spread_ps 24.0 injected_ps 1229.0"


def test_cycle_line_leaves_out_periods_of_unlocked_cycles():
    result = measure.measure(physical_run([0.0, 24.0, 0.0], locked=[0, 1, 1]), VDD)
    assert measure.cycle_line(result, 0) == "cycle 0 code 50 locked 0 error_ps 0.0"


def test_step_response_known_answer():
    after = [-12.0, 4.0, 10.0, -10.0, 0.0]
    result = measure.measure(physical_run(step_errors(after), step_cycle=16), VDD, step=STEP)
    assert result["step_cycle"] == 16
    assert result["step_ps"] == pytest.approx(300.0, abs=0.5)
    # The last three of the six cycles average zero, so the response is the error itself
    assert result["response_ps"] == pytest.approx([-300.0] + after, abs=0.5)
    assert result["settle_cycles"] == 1


def test_step_response_is_taken_from_the_settled_level():
    # A static error of 20 ps and a different level before the step both drop out
    errors = [60.0] * 16 + [e + 20.0 for e in [-300.0, 0.0, 0.0, 0.0, 0.0]]
    result = measure.measure(physical_run(errors, step_cycle=16), VDD, step=STEP)
    assert result["response_ps"] == pytest.approx([-300.0, 0, 0, 0, 0], abs=0.5)


def test_step_response_takes_the_model_cycles():
    # Only the model's four cycles count, so the settled level comes from cycles 2 and 3
    errors = step_errors([10.0, -10.0, 10.0, 90.0])
    result = measure.measure(physical_run(errors, step_cycle=16), VDD, step=STEP,
                             model=np.array([-300.0, 10.0, -10.0, 10.0]) * PS)
    assert result["response_ps"] == pytest.approx([-300.0, 10.0, -10.0, 10.0], abs=0.5)
    assert result["agree_pct"] == pytest.approx(0.0, abs=0.2)


def test_step_cycle_is_left_out_of_the_jitter():
    # The cycle before the step ends on the first late edge, 300 ps long. Without it, a +-10 ps dither
    # gives injected periods of 1241.25 and 1258.75 ps, and the other periods lie between.
    result = measure.measure(physical_run(step_errors([10.0, -10.0] * 3), step_cycle=16), VDD, step=STEP)
    assert result["dj_pp_ps"] == pytest.approx(17.5, abs=0.05)
    plain = measure.measure(physical_run(step_errors([10.0, -10.0] * 3), step_cycle=16), VDD)
    assert plain["dj_pp_ps"] > 300.0


def test_step_transient_is_left_out_of_the_jitter():
    # The response is outside 30 ps for the step's cycle and the next two, so cycles 15 to 17 are
    # left out; with them the injected period of cycle 16 (1250 + 60 ps) would set the spread.
    after = [-100.0, -60.0, 10.0, -10.0, 10.0, -10.0, 0.0]
    result = measure.measure(physical_run(step_errors(after), step_cycle=16), VDD, step=STEP)
    assert result["settle_cycles"] == 3
    assert result["dj_pp_ps"] == pytest.approx(17.5, abs=0.05)


def test_step_too_late_to_settle_keeps_the_jitter_before_it():
    # Two cycles after the step show no settling, so the jitter comes from before the step only,
    # and the 200 ps cycle does not count
    result = measure.measure(physical_run(step_errors([200.0, 10.0]), step_cycle=16), VDD, step=STEP)
    assert result["settle_cycles"] is None
    assert result["dj_pp_ps"] == pytest.approx(17.5, abs=0.05)
    assert any("before the step only" in note for note in result["notes"])


@pytest.mark.parametrize("late, expected", [([50.0] + [0.0] * 5, 2), ([0.0, 0.0, -50.0] + [0.0] * 5, 4),
                                            ([0.0] * 6, 1)])
def test_settle_cycles(late, expected):
    result = measure.measure(physical_run(step_errors(late), step_cycle=16), VDD, step=STEP)
    assert result["settle_cycles"] == expected


def test_settle_never_reached():
    assert measure.settle_cycles(np.array([-300.0, 0.0, 0.0, 60.0]) * PS, -40 * PS, 40 * PS) is None
    assert measure.settle_cycles(np.array([-300.0, 0.0, 60.0, 0.0]) * PS, -40 * PS, 40 * PS) == 3


def test_settle_follows_the_dither_after_the_step():
    # A dither of +-35 ps is the range the error keeps after the step, so it settles at once
    errors = [35.0, -35.0] * 8 + [-300.0] + [35.0, -35.0] * 3
    result = measure.measure(physical_run(errors, step_cycle=16), VDD, step=STEP)
    assert result["settle_cycles"] == 1
    # injected periods of 1219.375 and 1280.625 ps, the free ones between
    assert result["dj_pp_ps"] == pytest.approx(61.25, abs=0.05)


@pytest.mark.parametrize("model, expected", [
    ([-280.0, 0.0, 0.0, 30.0], 10.0),    # worst gap last
    ([-330.0, 0.0, 0.0, 20.0], 10.0),    # worst gap first
    ([-300.0, 0.0, 0.0, 0.0], 0.0),
    ([300.0, 0.0, 0.0, 0.0], 200.0),     # a model of the wrong sign
])
def test_agreement_picks_the_largest_gap(model, expected):
    result = measure.measure(physical_run(step_errors([0.0] * 4), step_cycle=16), VDD, step=STEP,
                             model=np.array(model) * PS)
    assert result["agree_pct"] == pytest.approx(expected, abs=0.2)


def test_agreement_needs_the_model_cycles():
    # Too few cycles after the step leave agree_pct out with a note, and the other figures stand
    result = measure.measure(physical_run(step_errors([0.0] * 3), step_cycle=16), VDD, step=STEP,
                             model=np.zeros(6))
    assert result["agree_pct"] is None and result["response_ps"] is None
    assert any("4 cycles with an error after the step, 6 needed" in note for note in result["notes"])
    assert result["step_cycle"] == 16 and result["lock_cycles"] == 20
    assert result["dj_pp_ps"] < 50.0


def test_step_against_its_direction_fails():
    with pytest.raises(measure.MeasureError, match="exactly one expected"):
        measure.measure(physical_run(step_errors([0.0] * 4), step_cycle=16), VDD, step=-STEP)


def test_missing_step_fails():
    with pytest.raises(measure.MeasureError, match="0 reference periods"):
        measure.measure(physical_run([0.0] * 20), VDD, step=STEP)


def test_two_steps_fail():
    edges = FIRST_REF_EDGE + REF_PERIOD * np.arange(24)
    edges[16:] += STEP
    edges[19:] += STEP
    with pytest.raises(measure.MeasureError, match="2 reference periods"):
        measure.find_step(edges, STEP)
    edges[19:] -= 2 * STEP
    with pytest.raises(measure.MeasureError, match="against the step"):
        measure.find_step(edges, STEP)


def test_step_without_ring_columns_fails():
    table = physical_run(step_errors([0.0] * 4), step_cycle=16)
    del table[measure.RING]
    with pytest.raises(measure.MeasureError, match="needs the columns"):
        measure.measure(table, VDD, step=STEP)


# the model's response file

def test_read_response_known_answer(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("# model\n-300.0\n 12.5 # first after\n\n-4\n")
    assert list(measure.read_response(path) / PS) == pytest.approx([-300.0, 12.5, -4.0])


@pytest.mark.parametrize("text, message", [
    ("-300\n12.5x\n", "not a number"),
    ("-300\nnan\n", "NaN"),
    ("# nothing\n", "no values"),
])
def test_read_response_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_response(path)


def test_cli_step_and_agreement(tmp_path, capsys):
    table = physical_run(step_errors([-12.0, 0.0, 4.0, -4.0]), step_cycle=16)
    columns = measure.COLUMNS + [measure.RING, measure.SELECT, measure.REFERENCE]
    path = write_table(table, tmp_path / "loop.dat", columns)
    model = tmp_path / "model.txt"
    model.write_text("-290\n0\n0\n0\n0\n")
    status, out, err = run_cli(capsys, path, "--vdd", VDD, "--step-ps", 300, "--model", model)
    assert status == 0, err
    found = figures(out)
    assert found["agree_pct"] == pytest.approx(4.0, abs=0.2)
    assert found["step_ps"] == pytest.approx(300.0, abs=0.5)
    assert found["settle_cycles"] == 1
    assert "step cycle 0 response_ps -300.0" in out.splitlines()
    assert any(line.startswith("cycle 16 code 50 locked 1 error_ps -300.0 ") for line in out.splitlines())


def test_cli_missing_model_file_fails(tmp_path, capsys):
    table = physical_run(step_errors([0.0] * 4), step_cycle=16)
    path = write_table(table, tmp_path / "loop.dat", measure.COLUMNS + [measure.RING, measure.SELECT, measure.REFERENCE])
    status, out, err = run_cli(capsys, path, "--vdd", VDD, "--step-ps", 300, "--model", tmp_path / "none.txt")
    assert status != 0 and "no such file" in err
    assert "agree_pct" not in out


def test_cli_model_without_step_fails(tmp_path, capsys):
    path = write_table(physical_run([0.0] * 4), tmp_path / "loop.dat")
    model = tmp_path / "model.txt"
    model.write_text("-300\n")
    status, out, err = run_cli(capsys, path, "--vdd", VDD, "--model", model)
    assert status != 0 and "needs --step-ps" in err


def test_unmeasured_start_error_leaves_the_other_figures(tmp_path, capsys):
    # Injection starts two cycles in, before four free cycles have passed
    table = with_ring(build_run([50] * 12, [0] * 4 + [1] * 8), 1250 * PS, FIRST_REF_EDGE + 2 * REF_PERIOD)
    columns = measure.COLUMNS + [measure.RING, measure.INJECTION]
    status, out, err = run_cli(capsys, write_table(table, tmp_path / "loop.dat", columns), "--vdd", VDD)
    assert status == 0
    assert figures(out)["lock_cycles"] == 8
    assert "start_error_ps" not in out
    assert "no start_error_ps" in err and "free-running ring edges" in err


# state and loss of reference beside the code

def with_status(table, states, lost):
    """Status bits holding each cycle's state code and lor flag from 1 ns after its rising edge."""
    grid = table["time"]
    edges = FIRST_REF_EDGE + REF_PERIOD * np.arange(len(states)) + 1e-9
    for bit, name in enumerate(measure.STATE_BITS + [measure.LOSS]):
        level = np.zeros_like(grid)
        for edge, state, flag in zip(edges, states, lost):
            on = ((state >> bit) & 1) if bit < 4 else flag
            level = np.where(grid >= edge, VDD * on, level)
        table[name] = level
    return table


def test_states_sampled_with_the_codes():
    states, lost = [1, 4, 8, 1, 6, 7], [0, 0, 1, 0, 0, 0]
    table = with_status(build_run([10] * 6, [0] * 6), states, lost)
    falling, _, _ = measure.sample_cycles(table, VDD)
    found, flags = measure.sample_states(table, VDD, falling)
    assert list(found) == states and list(flags) == [bool(flag) for flag in lost]


def test_cycle_line_prints_state_and_lor():
    table = with_status(build_run([10, 11], [0, 0]), [8, 5], [1, 0])
    result = measure.measure(table, VDD)
    assert measure.cycle_line(result, 0) == "cycle 0 code 10 locked 0 state 8 lor"
    assert measure.cycle_line(result, 1) == "cycle 1 code 11 locked 0 state 5"


def test_states_absent_without_columns():
    table = with_status(build_run([10] * 3, [0] * 3), [1, 1, 1], [0, 0, 0])
    del table[measure.LOSS]
    falling, _, _ = measure.sample_cycles(table, VDD)
    assert measure.sample_states(table, VDD, falling) is None
