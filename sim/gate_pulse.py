#!/usr/bin/env python3
"""Narrowest output pulse of the clock gate, from the gate bench's waveform table."""
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as measure_loop  # noqa: E402

COLUMNS = ("time", "v(out)", "v(clk)", "v(en)", "v(vdd_gate)")

# A low stretch longer than this many periods is the output parked between bursts
PARKED_PERIODS = 1.5


def fail(message):
    raise SystemExit(f"gate_pulse: {message}")


def read_table(path):
    try:
        return measure_loop.read_table(path, COLUMNS)
    except measure_loop.MeasureError as error:
        fail(str(error))


def crossings(time, signal, supply):
    """(time, rising) of every crossing of half the supply, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before = signal[index - 1] - supply[index - 1] / 2
        after = signal[index] - supply[index] / 2
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), after >= 0))
    return found


def high_times(edges):
    return [fall - rise for (rise, up), (fall, down) in zip(edges, edges[1:]) if up and not down]


def low_times(edges):
    return [rise - fall for (fall, down), (rise, up) in zip(edges, edges[1:]) if not down and up]


def measure(path):
    table = read_table(path)
    time, supply = table["time"], table["v(vdd_gate)"]

    clock = crossings(time, table["v(clk)"], supply)
    clock_rises = [moment for moment, up in clock if up]
    if len(clock_rises) < 3:
        fail("the clock has fewer than three rising edges")
    period = statistics.median(later - earlier for earlier, later in zip(clock_rises, clock_rises[1:]))

    output = crossings(time, table["v(out)"], supply)
    highs = high_times(output)
    lows = low_times(output)
    running_lows = [width for width in lows if width <= PARKED_PERIODS * period]
    if not highs or not running_lows:
        fail("the output has no whole high and low pulse")

    # Latency counts from enable at half supply to the first output rise
    enable = crossings(time, table["v(en)"], supply)
    output_rises = [moment for moment, up in output if up]
    latencies = []
    for moment, up in enable:
        following = [rise for rise in output_rises if rise > moment]
        if up and following:
            latencies.append((following[0] - moment) / period)
    if not latencies:
        fail("no enable edge is followed by an output pulse")

    narrowest_high = min(highs) / period * 100
    narrowest_low = min(running_lows) / period * 100
    return {
        "min_pulse_pct": min(narrowest_high, narrowest_low),
        "min_high_pct": narrowest_high,
        "min_low_pct": narrowest_low,
        "duty_pct": statistics.median(highs) / period * 100,
        "clk_duty_pct": statistics.median(high_times(clock)) / period * 100,
        "period_ps": period * 1e12,
        "bursts": len(lows) - len(running_lows) + 1,
        "pulses": len(highs) + len(running_lows),
        "latency_min_cycles": min(latencies),
        "latency_max_cycles": max(latencies),
    }


def main(arguments):
    if len(arguments) > 1:
        fail("usage: gate_pulse.py [WAVE]")
    if arguments:
        path = arguments[0]
    elif "SIGNOFF_DIR" in os.environ:
        # A deck bench writes into the run folder itself, sim/run.py into a folder named after the deck
        folder = Path(os.environ["SIGNOFF_DIR"])
        found = [path for path in (folder / "gate_wave.txt", folder / "gate" / "gate_wave.txt") if path.is_file()]
        path = found[0] if found else folder / "gate_wave.txt"
    else:
        fail("no waveform named and SIGNOFF_DIR is not set")
    for name, value in measure(path).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
