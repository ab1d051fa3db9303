#!/usr/bin/env python3
"""Lock count, deterministic jitter and power of a closed-loop run, from its wrdata table."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

CLOCK_OUT = "v(clk_out)"
CLOCK_REF = "v(clk_ref)"
LOCKED = "v(locked)"
DAC_BITS = [f"v(dac{bit})" for bit in range(7)]
SUPPLY_CURRENT = "i(vdda)"
COLUMNS = ["time", CLOCK_OUT, CLOCK_REF, LOCKED, *DAC_BITS, SUPPLY_CURRENT]
TDC_BITS = [f"v(q{bit})" for bit in range(8)]
RING = "v(xcore.ring)"
INJECTION = "v(xcore.inj_en)"
OPTIONAL = [*TDC_BITS, RING, INJECTION]

# Free-running cycles measured before injection starts, the last one before it left out
FREE_CYCLES = 4
CODE_TOLERANCE = 2


class MeasureError(Exception):
    pass


def read_table(path, columns=COLUMNS, optional=()):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames), keyed by lower-case name.
    Optional columns are read where the header has them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty, no header line")

    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: first line is not a header of column names starting with time "
                           "(set wr_singlescale and wr_vecnames)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        bad = [names[index] for index, value in enumerate(row) if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{path}:{number}: NaN or infinite value in {', '.join(bad)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, too short to measure")

    data = np.array(rows)
    table = {name: data[:, names.index(name)] for name in [*columns, *optional] if name in names}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return table


def crossings(time, value, level, rising):
    """Times where value crosses level upwards (rising) or downwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    return np.diff(np.asarray(edges, dtype=float))


def sample_cycles(table, vdd):
    """DAC code and lock bit of every reference cycle, sampled at the falling edge of clk_ref.

    The DAC register and lock flag change on the rising edge, so the falling edge sees settled levels.
    """
    half = vdd / 2
    falling = crossings(table["time"], table[CLOCK_REF], half, rising=False)
    codes = np.zeros(len(falling), dtype=int)
    for bit, name in enumerate(DAC_BITS):
        level = np.interp(falling, table["time"], table[name])
        codes += (level > half).astype(int) << bit
    locked = np.interp(falling, table["time"], table[LOCKED]) > half
    return falling, codes, locked


def sample_counts(table, vdd, falling):
    """Ones among the TDC taps q0..q7 at each sample, or None where the table has no taps.

    The taps settle within a nanosecond of the stop edge, so a falling-edge sample holds the count
    of the stop that began the cycle, which the logic captures on that same edge."""
    if not all(name in table for name in TDC_BITS):
        return None
    half = vdd / 2
    return sum((np.interp(falling, table["time"], table[name]) > half).astype(int) for name in TDC_BITS)


def start_error(table, vdd, ratio=8):
    """Eight-period error of the free-running ring just before injection is enabled, in seconds
    (positive when the ring is slow), or None where the table has no ring or injection column."""
    if RING not in table or INJECTION not in table:
        return None
    half = vdd / 2
    time = table["time"]
    enabled = crossings(time, table[INJECTION], half, rising=True)
    reference = crossings(time, table[CLOCK_REF], half, rising=True)
    if len(enabled) == 0:
        raise MeasureError("injection is never enabled, so there is no start error")
    if len(reference) < 2:
        raise MeasureError("fewer than two clk_ref rising edges")
    period = float(np.mean(np.diff(reference)))
    start, end = enabled[0] - (FREE_CYCLES + 1) * period, enabled[0] - period
    ring = crossings(time, table[RING], half, rising=True)
    ring = ring[(ring >= start) & (ring <= end)]
    if start < time[0] or len(ring) < 2 * ratio:
        raise MeasureError(f"{len(ring)} free-running ring edges before injection, at least {2 * ratio} needed")
    return ratio * float(np.mean(np.diff(ring))) - period


def lock_cycles(codes, locked, tolerance=CODE_TOLERANCE):
    """Reference cycles held in lock at the end of the run.

    The median is taken over the trailing run of cycles with lock asserted. Counting then goes back
    from the last cycle while lock is asserted and the code stays within tolerance of that median, so
    a code glitch in the last cycle gives zero.
    """
    codes = np.asarray(codes)
    locked = np.asarray(locked, dtype=bool)
    run = 0
    while run < len(locked) and locked[len(locked) - 1 - run]:
        run += 1
    if run == 0:
        return 0
    median = np.median(codes[len(codes) - run:])

    count = 0
    while count < run and abs(codes[len(codes) - 1 - count] - median) <= tolerance:
        count += 1
    return count


def average_power(time, current, vdd, start, end):
    """Mean of -current*vdd over [start, end] in watts, trapezoidal over the uneven time steps."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"power window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return -energy * vdd / (end - start)


def last_cycle_periods(out_edges, ref_rising, ratio):
    """Output periods between the output edges nearest to the last two reference rising edges."""
    if len(ref_rising) < 2:
        raise MeasureError("fewer than two clk_ref rising edges, no complete reference cycle")
    if len(out_edges) < 2:
        raise MeasureError("fewer than two clk_out rising edges")
    first, last = (int(np.argmin(np.abs(out_edges - edge))) for edge in ref_rising[-2:])
    found = periods(out_edges[first:last + 1])
    if len(found) != ratio:
        raise MeasureError(f"last reference cycle holds {len(found)} output periods, expected {ratio}")
    return found


def measure(table, vdd, ratio=8, result=None):
    """Every figure of the run in a dict; a figure that can't be computed is None, with a reason in notes.

    The dict is filled as the figures are found, so a caller that passes its own still has the code
    sequence when a later step raises.
    """
    result = {} if result is None else result
    half = vdd / 2
    time = table["time"]
    ref_rising = crossings(time, table[CLOCK_REF], half, rising=True)
    falling, codes, locked = sample_cycles(table, vdd)
    if len(ref_rising) == 0 and len(falling) == 0:
        raise MeasureError("no clk_ref edges")
    if len(falling) == 0:
        raise MeasureError("no clk_ref falling edges, no reference cycle to sample")
    out_edges = crossings(time, table[CLOCK_OUT], half, rising=True)

    result.update(codes=codes, locked=locked, counts=sample_counts(table, vdd, falling),
                  lock_cycles=lock_cycles(codes, locked), dj_pp_ps=None,
                  power_mw=None, periods_ps=None, spread_ps=None, notes=[])
    count = result["lock_cycles"]

    # free-running error, after the code sequence so a failure here still leaves it printed
    error = start_error(table, vdd, ratio)
    result["start_error_ps"] = None if error is None else error * 1e12

    # last reference cycle
    try:
        last = last_cycle_periods(out_edges, ref_rising, ratio) * 1e12
        result["periods_ps"] = last
        result["spread_ps"] = float(last.max() - last.min())
    except MeasureError as problem:
        if count:
            raise
        result["notes"].append(f"no last-cycle periods: {problem}")

    if count == 0:
        result["notes"].append("no dj_pp_ps or power_mw: lock is not held at the end of the run")
        return result

    # locked window
    first_sample = falling[len(falling) - count]
    before = ref_rising[ref_rising <= first_sample]
    start = before[-1] if len(before) else ref_rising[0]
    end = ref_rising[-1]

    # clk_out lags clk_ref through the gate and buffer, so the output edges nearest to the window's
    # reference edges bound it. A plain time window would drop the last period, which holds the
    # injected edge.
    first, last = (int(np.argmin(np.abs(out_edges - edge))) for edge in (start, end))
    window = out_edges[first:last + 1]
    if len(window) < 9:
        raise MeasureError(f"{len(window)} clk_out rising edges in the locked window, at least 9 needed")
    spread = periods(window)
    result["dj_pp_ps"] = float(spread.max() - spread.min()) * 1e12
    result["power_mw"] = average_power(time, table[SUPPLY_CURRENT], vdd, start, end) * 1e3
    return result


def print_cycles(result):
    counts = result.get("counts")
    for cycle, (code, locked) in enumerate(zip(result.get("codes", []), result.get("locked", []))):
        count = "" if counts is None else f"count {counts[cycle]} "
        print(f"cycle {cycle} {count}code {code} locked {int(locked)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata output of the closed-loop deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage of the run (V)")
    parser.add_argument("--ratio", type=int, default=8, help="output periods per reference period")
    args = parser.parse_args(argv)

    result = {}
    try:
        if args.vdd <= 0 or args.ratio < 1:
            raise MeasureError("--vdd and --ratio must be positive")
        measure(read_table(args.table, optional=OPTIONAL), args.vdd, args.ratio, result)
    except MeasureError as problem:
        print_cycles(result)
        print(f"measure.py: {problem}", file=sys.stderr)
        return 1

    print_cycles(result)
    if result.get("start_error_ps") is not None:
        print(f"start_error_ps = {result['start_error_ps']:.1f}")
    print(f"lock_cycles = {result['lock_cycles']}")
    if result["dj_pp_ps"] is not None:
        print(f"dj_pp_ps = {result['dj_pp_ps']:.2f}")
    if result["periods_ps"] is not None:
        for index, period in enumerate(result["periods_ps"], start=1):
            print(f"period_{index}_ps = {period:.2f}")
        print(f"spread_ps = {result['spread_ps']:.2f}")
    if result["power_mw"] is not None:
        print(f"power_mw = {result['power_mw']:.3f}")
    for note in result["notes"]:
        print(f"measure.py: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
