#!/usr/bin/env python3
"""Per-cycle log, lock count, deterministic jitter, step response and power of a closed-loop run."""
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
SELECT = "v(xcore.sel)"
REFERENCE = "ref_mux"
STATE_BITS = [f"v(state{bit})" for bit in range(4)]
LOSS = "v(lor)"
OPTIONAL = [*TDC_BITS, RING, INJECTION, SELECT, REFERENCE, *STATE_BITS, LOSS]

# Free-running cycles measured before injection starts, the last one before it left out
FREE_CYCLES = 4
# The cycle's code is read this long before the falling edge of clk_ref
CODE_LEAD = 0.5e-9
CODE_TOLERANCE = 2
# The step response has settled once the error is back within the range that it keeps over the second
# half of the cycles after the step, widened by this share of the step
SETTLED_SHARE = 0.1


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
    """Falling edges of clk_ref, and the DAC code and lock bit of every reference cycle, read
    CODE_LEAD before each falling edge.

    The code and lock flag change on the rising edge, and a fine decision moves the DAC port on the
    falling edge, so the code of the cycle is read just before that edge."""
    half = vdd / 2
    falling = crossings(table["time"], table[CLOCK_REF], half, rising=False)
    before = falling - CODE_LEAD
    codes = np.zeros(len(falling), dtype=int)
    for bit, name in enumerate(DAC_BITS):
        level = np.interp(before, table["time"], table[name])
        codes += (level > half).astype(int) << bit
    locked = np.interp(before, table["time"], table[LOCKED]) > half
    return falling, codes, locked


def sample_counts(table, vdd, falling):
    """Ones among the TDC taps q0..q7 at each sample, or None where the table has no taps.

    The taps settle within a nanosecond of the stop edge, so a falling-edge sample holds the count
    of the stop that began the cycle, which the logic captures on that same edge."""
    if not all(name in table for name in TDC_BITS):
        return None
    half = vdd / 2
    return sum((np.interp(falling, table["time"], table[name]) > half).astype(int) for name in TDC_BITS)


def sample_states(table, vdd, falling):
    """The logic's state code and lor flag at each sample, or None where the table has no status."""
    if not all(name in table for name in [*STATE_BITS, LOSS]):
        return None
    half = vdd / 2
    states = sum((np.interp(falling, table["time"], table[name]) > half).astype(int) << bit
                 for bit, name in enumerate(STATE_BITS))
    return states, np.interp(falling, table["time"], table[LOSS]) > half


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


def output_edge(out_edges, edge):
    """Index of the first output edge at or after a clk_ref rising edge, or None.

    clk_out follows clk_ref through the multiplexer, the gate and the buffer, 0.4 to 0.6 ns at the
    corners, which is close to half an output period, so the first edge after the reference edge is
    the one that carries it and the nearest edge is not."""
    index = int(np.searchsorted(out_edges, edge))
    return index if index < len(out_edges) else None


def last_cycle_periods(out_edges, ref_rising, ratio):
    """Output periods between the output edges of the last two reference rising edges."""
    if len(ref_rising) < 2:
        raise MeasureError("fewer than two clk_ref rising edges, no complete reference cycle")
    if len(out_edges) < 2:
        raise MeasureError("fewer than two clk_out rising edges")
    first, last = (output_edge(out_edges, edge) for edge in ref_rising[-2:])
    if first is None or last is None:
        raise MeasureError("no clk_out rising edge after the last clk_ref rising edge")
    found = periods(out_edges[first:last + 1])
    if len(found) != ratio:
        raise MeasureError(f"last reference cycle holds {len(found)} output periods, expected {ratio}")
    return found


def cycle_periods(out_edges, ref_rising, falling):
    """Output periods of each reference cycle, from the output edge of the clk_ref rising edge before
    its sample to that of the next rising edge, so the last period ends on the injected edge; None
    where the run has no such edges."""
    found = []
    for sample in falling:
        before = ref_rising[ref_rising < sample]
        after = ref_rising[ref_rising > sample]
        if len(before) == 0 or len(after) == 0:
            found.append(None)
            continue
        first, last = output_edge(out_edges, before[-1]), output_edge(out_edges, after[0])
        found.append(periods(out_edges[first:last + 1]) if first is not None and last is not None
                     and last > first else None)
    return found


def stop_edges(reference, falling, period):
    """The reference's rising edge at the multiplexer that stops the TDC in each cycle: the last one
    before the cycle's falling-edge sample and within a reference period of it, else NaN."""
    stops = np.full(len(falling), np.nan)
    for index, sample in enumerate(falling):
        before = reference[(reference < sample) & (reference > sample - period)]
        if len(before):
            stops[index] = before[-1]
    return stops


def eight_period_errors(table, vdd, stops, period):
    """Eight-period error at each stop in seconds, positive when the ring is late (slow), or None where
    the table has no ring, select or reference column.

    The ring's own eighth rising edge is the ring edge inside a select window, and the window encloses
    exactly one. The one nearest the stop is taken, and a stop with none within half a reference period
    gets NaN. The ring node keeps its own edge while the multiplexer passes the reference."""
    if RING not in table or SELECT not in table:
        return None
    half = vdd / 2
    time = table["time"]
    ring = crossings(time, table[RING], half, rising=True)
    ring = ring[np.interp(ring, time, table[SELECT]) > half]
    errors = np.full(len(stops), np.nan)
    if len(ring) == 0:
        return errors
    for index, stop in enumerate(stops):
        if np.isnan(stop):
            continue
        nearest = ring[int(np.argmin(np.abs(ring - stop)))]
        if abs(nearest - stop) <= period / 2:
            errors[index] = nearest - stop
    return errors


def find_step(reference, step):
    """Index of the first reference edge after a phase step of about step seconds (positive when the
    reference comes later), and the measured step. Exactly one reference period may differ from the
    median by more than half the step, in the step's direction."""
    if len(reference) < 3:
        raise MeasureError("fewer than three reference edges at the multiplexer, no phase step to find")
    spacing = np.diff(reference)
    moved = spacing - np.median(spacing)
    beyond = np.flatnonzero(moved * np.sign(step) > abs(step) / 2)
    if len(beyond) != 1:
        raise MeasureError(f"{len(beyond)} reference periods moved by more than half of the "
                           f"{step * 1e12:.0f} ps step, exactly one expected")
    if np.any(np.abs(np.delete(moved, beyond)) > abs(step) / 2):
        raise MeasureError("a reference period moved against the step's direction")
    return int(beyond[0]) + 1, float(moved[beyond[0]])


def step_cycle(stops, step_edge):
    """The cycle whose stop is the first reference edge after the step."""
    matches = np.flatnonzero(np.isclose(stops, step_edge, rtol=0, atol=1e-15))
    if len(matches) == 0:
        raise MeasureError("no cycle is stopped by the first reference edge after the step")
    return int(matches[0])


def step_response(errors, cycle, cycles=None):
    """Eight-period errors from the step's cycle on, less their settled level, the mean over the last
    half of them (seconds). cycles sets how many are taken (default: up to the last cycle that has an
    error).

    The settled level is taken after the step rather than before it, because the cycles just after
    lock still carry the ring's shift when the clock gate opens."""
    response = np.asarray(errors[cycle:], dtype=float)
    while len(response) and np.isnan(response[-1]):
        response = response[:-1]
    if cycles is not None:
        if len(response) < cycles:
            raise MeasureError(f"{len(response)} cycles with an error after the step, {cycles} needed")
        response = response[:cycles]
    if len(response) < 2:
        raise MeasureError(f"{len(response)} cycles with an error after the step, at least 2 needed")
    if np.any(np.isnan(response)):
        raise MeasureError("the ring has no edge in the window near a stop after the step")
    return response - float(np.mean(response[len(response) // 2:]))


def settle_cycles(errors, low, high):
    """Cycles from the step until the eight-period error stays within low to high, or None."""
    outside = np.flatnonzero((np.asarray(errors) < low) | (np.asarray(errors) > high))
    settled = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return settled if settled < len(errors) else None


def agreement(response, model, step):
    """Largest difference between two step responses, cycle by cycle, in percent of the step."""
    model = np.asarray(model, dtype=float)
    if len(model) == 0:
        raise MeasureError("the model's step response is empty")
    if len(response) < len(model):
        raise MeasureError(f"{len(response)} transistor cycles after the step, the model gives {len(model)}")
    return float(np.max(np.abs(np.asarray(response[:len(model)]) - model))) / abs(step) * 100


def read_response(path):
    """Per-cycle step response in seconds from a file of picosecond values, one a line; # starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        values.append(value * 1e-12)
    if not values:
        raise MeasureError(f"{path}: no values")
    return np.array(values)


def measure(table, vdd, ratio=8, result=None, step=None, model=None, after=None):
    """Every figure of the run in a dict; a figure that can't be computed is None, with a reason in notes.

    step is the reference's phase step in seconds (None for a run without one), model the model's
    response to it cycle by cycle, and after the cycles of response taken (default: the model's).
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
    period = float(np.median(np.diff(ref_rising))) if len(ref_rising) > 1 else float(time[-1] - time[0])

    result.update(ratio=ratio, codes=codes, locked=locked, counts=sample_counts(table, vdd, falling),
                  status=sample_states(table, vdd, falling),
                  lock_cycles=lock_cycles(codes, locked), dj_pp_ps=None, errors_ps=None,
                  power_mw=None, periods_ps=None, spread_ps=None, notes=[],
                  step_ps=None, step_cycle=None, settle_cycles=None, response_ps=None, agree_pct=None)
    count = result["lock_cycles"]

    # eight-period error at each stop
    reference = crossings(time, table[REFERENCE], half, rising=True) if REFERENCE in table else None
    stops = None if reference is None else stop_edges(reference, falling, period)
    errors = None if stops is None else eight_period_errors(table, vdd, stops, period)
    result["errors_ps"] = None if errors is None else errors * 1e12

    # output periods of each locked cycle
    each = cycle_periods(out_edges, ref_rising, falling)
    result["cycle_periods_ps"] = [None if found is None or not flag else found * 1e12
                                  for found, flag in zip(each, locked)]

    # free-running error before injection, which a ring that is still starting up leaves unmeasured
    try:
        error = start_error(table, vdd, ratio)
    except MeasureError as problem:
        result["notes"].append(f"no start_error_ps: {problem}")
        error = None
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
        if step is not None:
            result["notes"].append("no step response: lock is not held at the end of the run")
        return result

    # phase step
    skipped = set()
    if step is not None:
        if errors is None:
            raise MeasureError(f"a step response needs the columns {RING}, {SELECT} and {REFERENCE}")
        edge, moved = find_step(reference, step)
        cycle = step_cycle(stops, reference[edge])
        result.update(step_ps=moved * 1e12, step_cycle=cycle)
        try:
            response = step_response(errors, cycle, after or (None if model is None else len(model)))
            result["response_ps"] = response * 1e12
            if model is not None:
                result["agree_pct"] = agreement(response, model, moved)
        except MeasureError as problem:
            result["notes"].append(f"no step response: {problem}")

        # settling, against the range that the error keeps over the second half of the cycles after
        # the step, so that a fine-gear dither counts as settled
        later = errors[cycle:]
        finite = np.flatnonzero(~np.isnan(later))
        later = np.nan_to_num(later[:finite[-1] + 1] if len(finite) else later[:0], nan=np.inf)
        tail = later[len(later) // 2:]
        if len(later) >= 4 and np.all(np.isfinite(tail)):
            margin = SETTLED_SHARE * abs(moved)
            result["settle_cycles"] = settle_cycles(later, tail.min() - margin, tail.max() + margin)

        # The step's transient stays out of the jitter. The cycle before the step ends on the first
        # late edge, and the injected period of each later cycle carries the next cycle's error, so
        # the cycles up to the one before the error has settled are left out, and every cycle from
        # the step on when it never settles.
        settled = result["settle_cycles"]
        last = len(falling) if settled is None else cycle + settled - 1
        skipped.update(range(cycle - 1, last))
        if settled is None:
            result["notes"].append("dj_pp_ps is taken before the step only, since the error after it "
                                   "did not settle within the run")

    # locked window
    first_cycle = len(falling) - count
    inside = [each[cycle] for cycle in range(first_cycle, len(falling)) if cycle not in skipped]
    if any(found is None for found in inside[:-1]):
        raise MeasureError("a locked cycle has no output edges at its reference edges")
    inside = [found for found in inside if found is not None]
    spread = np.concatenate(inside) if inside else np.array([])
    if len(spread) < ratio:
        raise MeasureError(f"{len(spread) + 1 if len(spread) else 0} clk_out rising edges in the locked window, "
                           f"at least {ratio + 1} needed")
    result["dj_pp_ps"] = float(spread.max() - spread.min()) * 1e12

    first_sample = falling[first_cycle]
    before = ref_rising[ref_rising <= first_sample]
    start = before[-1] if len(before) else ref_rising[0]
    result["power_mw"] = average_power(time, table[SUPPLY_CURRENT], vdd, start, ref_rising[-1]) * 1e3
    return result


def cycle_line(result, cycle):
    """One reference cycle: TDC count, DAC code, lock, eight-period error, and for a locked cycle the
    spread of its output periods and its injected (last) period."""
    counts, errors = result.get("counts"), result.get("errors_ps")
    locked = result["locked"][cycle]
    words = [f"cycle {cycle}"]
    if counts is not None:
        words.append(f"count {counts[cycle]}")
    words += [f"code {result['codes'][cycle]}", f"locked {int(locked)}"]
    if result.get("status") is not None:
        states, lost = result["status"]
        words.append(f"state {states[cycle]}" + (" lor" if lost[cycle] else ""))
    if errors is not None and not np.isnan(errors[cycle]):
        words.append(f"error_ps {errors[cycle]:.1f}")
    found = (result.get("cycle_periods_ps") or [None] * (cycle + 1))[cycle]
    if found is not None and len(found):
        words.append(f"spread_ps {found.max() - found.min():.1f} injected_ps {found[-1]:.1f}")
        if len(found) != result.get("ratio", len(found)):
            words.append(f"periods {len(found)}")
    return " ".join(words)


def print_cycles(result):
    for cycle in range(len(result.get("codes", []))):
        print(cycle_line(result, cycle))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata output of the closed-loop deck")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage of the run (V)")
    parser.add_argument("--ratio", type=int, default=8, help="output periods per reference period")
    parser.add_argument("--step-ps", type=float, help="phase step of the reference (ps, positive when later)")
    parser.add_argument("--model", help="the model's step response, one eight-period error in ps a cycle")
    parser.add_argument("--after", type=int, help="cycles of step response from the step on (default: the model's, "
                        "else every cycle with an error)")
    args = parser.parse_args(argv)

    result = {}
    try:
        if args.vdd <= 0 or args.ratio < 1:
            raise MeasureError("--vdd and --ratio must be positive")
        if args.model and args.step_ps is None:
            raise MeasureError("--model needs --step-ps")
        model = read_response(args.model) if args.model else None
        step = None if args.step_ps is None else args.step_ps * 1e-12
        measure(read_table(args.table, optional=OPTIONAL), args.vdd, args.ratio, result, step, model, args.after)
    except MeasureError as problem:
        print_cycles(result)
        print(f"measure.py: {problem}", file=sys.stderr)
        return 1

    print_cycles(result)
    if result.get("start_error_ps") is not None:
        print(f"start_error_ps = {result['start_error_ps']:.1f}")
    if result["step_ps"] is not None:
        print(f"step_ps = {result['step_ps']:.1f}")
        print(f"step_cycle = {result['step_cycle']}")
    if result["response_ps"] is not None:
        for index, value in enumerate(result["response_ps"]):
            print(f"step cycle {index} response_ps {value:.1f}")
    if result["settle_cycles"] is not None:
        print(f"settle_cycles = {result['settle_cycles']}")
    if result["agree_pct"] is not None:
        print(f"agree_pct = {result['agree_pct']:.1f}")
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
