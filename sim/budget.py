#!/usr/bin/env python3
"""Random-jitter budget of the locked MDLL at one corner, an estimate from impulse sensitivity
functions and .noise (benches/budget_*.sp), folded through the injection's phase reset."""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fold  # noqa: E402
import model  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RING_DECK = ROOT / "benches" / "budget_ring.sp"
NOISE_DECK = ROOT / "benches" / "budget_noise.sp"
EDGE_DECK = ROOT / "benches" / "budget_edge.sp"
EDGE_NOISE_DECK = ROOT / "benches" / "budget_edge_noise.sp"
REFERENCE_MHZ = 100.0
TARGET_MHZ = 800.0

# Ring nodes in the order the ring deck writes them; the first is the phase reference
RING_NODES = ["ring", "mux_out", "xrefbuf.mux_b", "xline.a0", "xline.b0", "xline.a1", "xline.b1",
              "xline.a2", "xline.b2", "xline.a3", "xline.b3", "xline.a4"]

# Kicks: a 10 ps triangle of 1 fC. The largest shift it gives is 3 to 6 ps over the corners, fifty
# times the spread of the paired edges or more, and 2 fC must give twice the shift.
CHARGE = 1e-15
KICK_HALF_WIDTH = 5e-12
KICKS_PER_NODE = 12
# Three kicks at one phase, the middle one of twice the charge, on starved nodes halfway through
# an edge (crossing index: 2 rising, 3 falling), where the sensitivity is large
LINEARITY = (("xline.b2", 2), ("xline.a1", 2), ("xline.b3", 3))
# Kicks one period apart, each read from the edges between half a period after it and the next.
# The paired runs cancel the integration's own error, so 100 steps a period give the shifts of 200
# to 1 % of each source at tt (doc/notes/budget.md).
START = 6e-9
GAP = 1.0
SETTLE = 0.5
STEPS_PER_PERIOD = 100

# Bias steps for the ring's gain, after the kicks: each held for STEP_PERIODS periods, the slope
# read over the last STEP_READ of them
STEP_VOLTS = 4e-3
STEP_PERIODS = 8
STEP_READ = 6

# Noise at the cycle's points: the flicker is read at two frequencies for its slope, the white
# part at the lower one, where no node capacitance shunts it yet
NOISE_PHASES = 24
NEGLIGIBLE = 0.1
NOISE_LOW = 1e5
NOISE_HIGH = 1e7
DAC_FREQUENCIES = "dec 10 1e5 1e8"

# The injected edge's path in the order the edge passes it, and the nodes that hold its state besides.
# The first four are refbuf's and the rest the clock gate's.
EDGE_NODES = ["xrefbuf.ref_b", "xrefbuf.ref", "xrefbuf.mux_b", "mux_out", "xcgate.ckn", "xcgate.clk",
              "xcgate.clkb", "xcgate.clkd", "xcgate.gate_b", "xcgate.buf1", "xcgate.buf2", "clk_out"]
EDGE_REFERENCE = 4
EDGE_STATE = ["ref_in", "sel", "ring", "xrefbuf.stay", "xrefbuf.pass", "xcgate.open"]
EDGE_CYCLE = 1.25e-9
EDGE_FIRST = 1e-9
EDGE_SHAPE_CYCLE = 3
EDGE_POINTS = 5
EDGE_MARGIN = 1.0
EDGE_WINDOW = (0.0, 1.1e-9)
EDGE_QUIET = 6
EDGE_STEP = "10p"

# Sources of the budget: devices of the line by name, the multiplexer's ring path in refbuf
STARVE = re.compile(r"^xm[ab]\d(ps|ns)$")
MULTIPLEXER = re.compile(r"^xm[mo]\d+$")
GRID = 480
RING_SOURCES = ("starve", "switch", "mux")
SOURCES = RING_SOURCES + ("dac", "ref", "gate")

# The bench fails rather than print figures when twice the charge moves the shift by more than 10 %
# from twice, or when the edges that read a shift spread by more than 5 % of the largest one
LINEARITY_TOLERANCE = 0.1
SPREAD_TOLERANCE = 0.05


# ngspice runs at once: the two kick runs and the injected edge's chain
PARALLEL_RUNS = 3
CPU_PARTS = ("line", "cycle", "kicks_plus", "kicks_minus", "noise", "edge", "edge_kicks", "edge_noise")


class BudgetError(SystemExit):
    pass


# Operating point

def operating_point(corner, folder):
    """Band and code that the loop locks on at 800 MHz, from the model's line search."""
    points, cpu, _ = model.search_line(corner, folder / "line", TARGET_MHZ)
    table = model.line_table(points)
    band = model.lock_band(table, REFERENCE_MHZ)
    code = model.code_for_error(table[band], REFERENCE_MHZ, 0.0)
    return band, int(round(code)), code, cpu


def run_bench(deck, corner, folder, params, extra=None):
    """Run a budget bench in its folder with .param defaults set and extra files written beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    return model.run_deck(deck, corner, folder, params)


def read_waves(path, nodes):
    try:
        return measure.read_table(path, columns=["time"] + [f"v({node})" for node in nodes])
    except measure.MeasureError as problem:
        raise BudgetError(f"budget.py: {problem}") from None


def supply(folder):
    found = re.search(r"^\.param\s+vdd\s*=\s*\{?\s*([0-9.eE+-]+)", (folder / "header.spice").read_text(), re.M)
    if not found:
        raise BudgetError(f"budget.py: no .param vdd in {folder / 'header.spice'}")
    return float(found[1])


# The free cycle

def cycle_shape(waves, vdd, start):
    """Period, the last whole cycle's rising edge of the reference node, and for every node the phases of
    its 10, 50 and 90 % crossings on both edges."""
    reference = fold.crossings(waves["time"], waves[f"v({RING_NODES[0]})"], vdd / 2, True)
    reference = reference[reference > start]
    if len(reference) < 4:
        raise BudgetError(f"budget.py: {len(reference)} ring edges after {start * 1e9:.1f} ns, at least 4 needed")
    period = float(np.mean(np.diff(reference)))
    origin = reference[-2]
    phases = {}
    for node in RING_NODES:
        found = []
        for share in (0.1, 0.5, 0.9):
            for rising in (True, False):
                edges = fold.crossings(waves["time"], waves[f"v({node})"], share * vdd, rising)
                edges = edges[edges > origin - period]
                if len(edges) == 0:
                    raise BudgetError(f"budget.py: {node} never crosses {share * vdd:.2f} V")
                found.append(((edges[0] - origin) / period) % 1.0)
        phases[node] = found
    return period, origin, phases


def kick_targets():
    """Phases of each node's kicks, evenly over the cycle."""
    return {node: [k / KICKS_PER_NODE for k in range(KICKS_PER_NODE)] for node in RING_NODES}


def schedule(targets, origin, period, start, gap, triples=()):
    """Kick rows (time, node, phase, charge). Each triple (node, phase) comes first, three kicks at one
    phase with twice the charge in the middle, then each node's kicks in a block of their own. Every
    kick is placed at the first time at least gap periods after the last one at which the grid
    origin + k period has its phase, and a block takes its phases in the order that comes soonest.

    The free ring's period drifts by a few tenths of a percent over the run, so a phase planned from the
    cycle run can be off by a large part of the period late in the run. Within a block the drift is
    nearly common, so the block's kicks stay evenly spread; the measured phases are used in the fold."""
    rows, last = [], start

    def place(phase):
        cycles = math.ceil((last + gap * period - origin) / period - phase)
        return origin + (cycles + phase) * period

    for node, phase in triples:
        for charge in (CHARGE, 2 * CHARGE, CHARGE):
            last = place(phase)
            rows.append((last, node, phase, charge))
    for node, phases in targets.items():
        pending = list(phases)
        while pending:
            index = min(range(len(pending)), key=lambda k: place(pending[k]))
            phase = pending.pop(index)
            last = place(phase)
            rows.append((last, node, phase, CHARGE))
    return rows


def kick_sources(rows, sign):
    lines = ["* charge kicks, written by sim/budget.py"]
    for index, (at, node, _, charge) in enumerate(rows):
        peak = sign * charge / KICK_HALF_WIDTH
        lines.append(f"ikick{index} 0 {node} pwl(0 0 {at - KICK_HALF_WIDTH:.6e} 0 {at:.6e} {peak:.6e} "
                     f"{at + KICK_HALF_WIDTH:.6e} 0)")
    return "\n".join(lines) + "\n"


def bias_gain(times, halves, step_at, period, volts):
    """Fractional frequency change per volt on vbn and on vbp, from the slope of the paired edges'
    half difference while each step is held (+volts in one run, -volts in the other)."""
    gains = []
    for index in range(2):
        begin = step_at + (2 * index * STEP_PERIODS + STEP_PERIODS - STEP_READ) * period
        end = step_at + (2 * index * STEP_PERIODS + STEP_PERIODS) * period
        inside = (times > begin) & (times < end)
        if inside.sum() < 4:
            raise BudgetError(f"budget.py: {inside.sum()} edges in bias step {index + 1}, at least 4 needed")
        slope = np.polyfit(times[inside], halves[inside], 1)[0]
        gains.append(-slope / volts)
    return gains


def linearity(shifts, charges):
    """(index, ratio) of every kick of twice the charge: its shift over the mean shift of the single
    kicks on either side of it, which cancels the slow drift of the phase between the three."""
    found = []
    for index in range(1, len(charges) - 1):
        if charges[index] == 2 * CHARGE and charges[index - 1] == charges[index + 1] == CHARGE:
            found.append((index, shifts[index] / ((shifts[index - 1] + shifts[index + 1]) / 2)))
    if not found:
        raise BudgetError("budget.py: no kick of twice the charge between two single ones")
    return found


def worst_linearity(ratios):
    """The ratio farthest from 2."""
    if not ratios:
        raise BudgetError("budget.py: no linearity ratio")
    return max(ratios, key=lambda ratio: abs(ratio - 2))


# Noise

def subckt_devices(design, name):
    """Kit MOSFET instances of one subcircuit of the design, lower case."""
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", design, re.S | re.M | re.I)
    if not body:
        raise BudgetError(f"budget.py: the design has no subcircuit {name}")
    devices = []
    for line in body[0].splitlines():
        words = line.split(" $")[0].split()
        if words and words[0].lower().startswith("x"):
            model_name = [word for word in words[1:] if "=" not in word][-1].lower()
            if re.search(r"(^|__)[np]fet", model_name):
                devices.append((words[0].lower(), model_name))
    if not devices:
        raise BudgetError(f"budget.py: subcircuit {name} has no kit MOSFET")
    return devices


def noise_vector(instance, device, model_name):
    return f"onoise.m.{instance}.{device}.m{model_name}"


def ring_devices(design):
    """(vector, source) of every device whose noise can reach a ring node: the line's and the
    multiplexer's."""
    found = []
    for device, model_name in subckt_devices(design, "line"):
        source = "starve" if STARVE.match(device) else "switch"
        found.append((noise_vector("xline", device, model_name), source))
    mux = [(noise_vector("xrefbuf", device, model_name), "mux")
           for device, model_name in subckt_devices(design, "refbuf") if MULTIPLEXER.match(device)]
    if not mux:
        raise BudgetError("budget.py: refbuf has no multiplexer devices (XMm, XMo)")
    return found + mux


def block_totals(block, instance):
    """Density at each frequency of every noise source of one block instance added up: each device's
    or resistor's total, never its parts (a part's name is its total's with one more .name or _name)."""
    names = set(block)
    prefixes = (f"onoise.m.{instance}.", f"onoise_r.{instance}.")
    total, count = 0.0, 0
    for name in names:
        if not name.startswith(prefixes):
            continue
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent in names:
            continue
        total = total + block[name]
        count += 1
    if count == 0:
        raise BudgetError(f"budget.py: the noise table has no source in {instance}")
    return total


def held_sources(values):
    lines = ["* ring nodes held at one phase, written by sim/budget.py"]
    for index, node in enumerate(RING_NODES):
        lines.append(f"vhold{index} {node} 0 dc {values[index]:.6f}")
        lines.append(f"hsense{index} sense{index} 0 vhold{index} 1")
    return "\n".join(lines) + "\n"


def sensed_pairs(isf):
    """(phase index, node index) of the noise runs: a node is sensed at a noise phase only where its
    ISF, within half a noise step either side, reaches NEGLIGIBLE of its largest value. Elsewhere its
    noise is taken as zero, which moved no source by more than 0.1 % at tt and saves a quarter of
    the runs."""
    grid = np.arange(GRID) / GRID
    pairs = []
    for phase in range(NOISE_PHASES):
        for index, node in enumerate(RING_NODES):
            phases, h = isf[node]
            values = np.abs(fold.periodic(phases, h, grid))
            distance = np.abs((grid - phase / NOISE_PHASES + 0.5) % 1.0 - 0.5)
            if values[distance <= 0.5 / NOISE_PHASES].max() >= NEGLIGIBLE * values.max():
                pairs.append((phase, index))
    return pairs


def noise_control(points, pairs, ring_vectors):
    """Control block: at each phase the held values, and the noise current into each node that pairs
    senses there; then the DAC's noise on the frequency node."""
    names = " ".join(vector + suffix for vector in ring_vectors for suffix in ("", ".1overf"))
    lines = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for phase, values in enumerate(points):
        sensed = [index for at, index in pairs if at == phase]
        if not sensed:
            continue
        lines += [f"alter vhold{index} dc={value:.6f}" for index, value in enumerate(values)]
        for index in sensed:
            lines += [f"noise v(sense{index}) vinput lin 2 {NOISE_LOW:g} {NOISE_HIGH:g} 1", "setplot noise1",
                      f"wrdata ring_noise.txt {names}", "destroy all"]
    lines += [f"noise v(frequency) vinput {DAC_FREQUENCIES} 1", "setplot noise1",
              "wrdata dac_noise.txt all", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def dac_frequencies():
    count = int(DAC_FREQUENCIES.split()[1])
    low, high = (float(value) for value in DAC_FREQUENCIES.split()[2:])
    decades = math.log10(high / low)
    return np.array([low * 10 ** (k / count) for k in range(int(math.floor(decades * count + 1e-6)) + 1)])


# Fold of the ring

def ring_rates(isf, pairs, noise_blocks, devices, frequencies):
    """Rate densities (1/Hz over frequencies) of each source of the ring, summed over nodes and devices.

    isf maps node to (phases, h); noise_blocks holds one block for each (phase index, node index) of
    pairs, in that order, and a node's noise is zero at the phases where it was not sensed."""
    grid = np.arange(GRID) / GRID
    noise_grid = np.arange(NOISE_PHASES) / NOISE_PHASES
    rates = {}
    for index, node in enumerate(RING_NODES):
        phases, h = isf[node]
        h_grid = fold.periodic(phases, h, grid)
        blocks = {phase: block for (phase, at), block in zip(pairs, noise_blocks) if at == index}
        for vector, source in devices:
            samples = np.zeros((NOISE_PHASES, 3))
            for phase, block in blocks.items():
                samples[phase] = fold.device_noise(block, vector)
            if not np.any(samples[:, :2] > 0):
                continue
            exponents = [fold.flicker_exponent(low, high, NOISE_LOW, NOISE_HIGH) for _, low, high in samples]
            rate = fold.rate_psd(h_grid, fold.periodic(noise_grid, samples[:, 0], grid),
                                 fold.periodic(noise_grid, samples[:, 1], grid),
                                 fold.periodic(noise_grid, exponents, grid), NOISE_LOW, frequencies)
            rates[source] = rates.get(source, 0.0) + rate
    return rates


# The injected edge

def edge_shape(waves, vdd):
    """Start and end (s, from the reference's crossing) of every path node's transition in the shape cycle,
    at 10 and 90 % in the direction it moves."""
    edge = EDGE_FIRST + EDGE_SHAPE_CYCLE * EDGE_CYCLE
    reference = fold.crossings(waves["time"], waves["v(ref_in)"], vdd / 2, True)
    reference = reference[np.abs(reference - edge) < EDGE_CYCLE / 4]
    if len(reference) != 1:
        raise BudgetError(f"budget.py: the reference does not rise once near {edge * 1e9:.2f} ns")
    shape = {}
    for node in EDGE_NODES:
        moves = []
        for rising in (True, False):
            found = fold.crossings(waves["time"], waves[f"v({node})"], vdd / 2, rising) - reference[0]
            found = found[(found > 0) & (found < EDGE_WINDOW[1])]
            moves += [(float(found[0]), rising)] if len(found) else []
        if not moves:
            raise BudgetError(f"budget.py: {node} does not switch within {EDGE_WINDOW[1] * 1e9:.2f} ns of the reference edge")
        middle, rising = min(moves)
        ends = []
        for share in ((0.1, 0.9) if rising else (0.9, 0.1)):
            found = fold.crossings(waves["time"], waves[f"v({node})"], share * vdd, rising) - reference[0]
            found = found[np.abs(found - middle) < EDGE_CYCLE / 4]
            if len(found) != 1:
                raise BudgetError(f"budget.py: {node} crosses {share * vdd:.2f} V {len(found)} times around its edge")
            ends.append(float(found[0]))
        shape[node] = tuple(ends)
    return reference[0], shape


def edge_offsets(shape):
    """(node, offset from the reference's crossing) of each kick: even points from a little before the
    node's transition to a little after it."""
    targets = []
    for node in EDGE_NODES:
        start, end = shape[node]
        span = end - start
        targets += [(node, float(offset)) for offset in
                    np.linspace(start - EDGE_MARGIN * span, end + EDGE_MARGIN * span, EDGE_POINTS)]
    return targets


def edge_cycles(origin, count):
    """Starts of the kicked cycles and of the quiet ones, one quiet cycle first and one after every
    EDGE_QUIET - 1 kicked ones, and one last."""
    kicked, quiet = [], []
    cycle = 1
    while len(kicked) < count:
        if (cycle - 1) % EDGE_QUIET == 0:
            quiet.append(origin + cycle * EDGE_CYCLE)
        else:
            kicked.append(origin + cycle * EDGE_CYCLE)
        cycle += 1
    quiet.append(origin + cycle * EDGE_CYCLE)
    return kicked, quiet


def edge_held(waves, moment):
    return [float(np.interp(moment, waves["time"], waves[f"v({node})"])) for node in EDGE_STATE + EDGE_NODES]


def edge_held_sources(values):
    lines = ["* the edge's state held at one point, written by sim/budget.py"]
    for index, node in enumerate(EDGE_STATE + EDGE_NODES):
        lines.append(f"vhold{index} {node} 0 dc {values[index]:.6f}")
        lines.append(f"hsense{index} sense{index} 0 vhold{index} 1")
    return "\n".join(lines) + "\n"


def edge_noise_control(points, sensed, vectors):
    """Control block: at each point, the held state and the noise current into the sensed node."""
    lines = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for values, node in zip(points, sensed):
        lines += [f"alter vhold{index} dc={value:.6f}" for index, value in enumerate(values)]
        index = (EDGE_STATE + EDGE_NODES).index(node)
        names = " ".join(vector + suffix for vector in vectors[node] for suffix in ("", ".1overf"))
        lines += [f"noise v(sense{index}) vinput lin 2 {NOISE_LOW:g} {NOISE_HIGH:g} 1", "setplot noise1",
                  f"wrdata edge_noise.txt {names}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc"]) + "\n"


def edge_rates(targets, h, blocks, vectors, frequencies, periods):
    """Rate densities of the reference path and of the clock gate, each node's sensitivity and noise
    integrated over its transition and spread over the period at which the edge comes (periods)."""
    rates = {}
    for node in EDGE_NODES:
        chosen = [index for index, (name, _) in enumerate(targets) if name == node]
        offsets = np.array([targets[index][1] for index in chosen])
        sensitivity = h[chosen]
        source = "ref" if EDGE_NODES.index(node) < EDGE_REFERENCE else "gate"
        period = periods[source]
        for vector in vectors[node]:
            samples = np.array([fold.device_noise(blocks[index], vector) for index in chosen])
            exponents = np.array([fold.flicker_exponent(low, high, NOISE_LOW, NOISE_HIGH) for _, low, high in samples])
            white = np.trapezoid(sensitivity ** 2 * samples[:, 0], offsets) / period
            root = np.sqrt(samples[:, 1])[:, None] * (NOISE_LOW / frequencies[None, :]) ** (exponents[:, None] / 2)
            flicker = (np.trapezoid(sensitivity[:, None] * root, offsets, axis=0) / period) ** 2
            rates[source] = rates.get(source, 0.0) + white + flicker
    return rates


def write_phase_noise(path, frequencies, densities, total, corner, folder, period, points=120):
    """Single-sideband phase noise by source at the output of the given period, dBc/Hz, for
    doc/plots/phase_noise.py."""
    f_out = 1 / period
    chosen = np.unique(np.round(np.geomspace(1, len(frequencies), points)).astype(int) - 1)
    columns = [frequencies[chosen]] + [fold.phase_noise_dbc(densities[source][chosen], f_out) for source in SOURCES]
    columns.append(fold.phase_noise_dbc(total[chosen], f_out))
    lines = [f"# budget estimate at {corner} (schematic blocks, the TDC left out), python3 sim/budget.py "
             f"--corner {corner}, run folder {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}",
             "# single-sideband phase noise at the output, dBc/Hz",
             "f_hz " + " ".join(f"{source}_dbc" for source in SOURCES) + " total_dbc"]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def free_cycle(corner, folder, band, code, cpu):
    """The free cycle without kicks: its supply, period, origin, node crossings, waves and netlist."""
    cycle_folder = folder / "cycle"
    _, cpu["cycle"] = run_bench(RING_DECK, corner, cycle_folder,
                                [("band", band), ("code", code), ("tstop", "14n"), ("tmax", "6.25p")],
                                {"kicks.spice": "* no kicks\n"})
    vdd = supply(cycle_folder)
    waves = read_waves(cycle_folder / "ring.dat", RING_NODES)
    period, origin, crossings = cycle_shape(waves, vdd, START)
    return {"vdd": vdd, "period": period, "origin": origin, "crossings": crossings, "waves": waves,
            "design": (cycle_folder / "design.spice").read_text()}


def measure_ring(corner, folder, band, code, cycle, cpu, pool):
    """The paired kick runs, side by side in pool, and the bias steps after them. Returns the cycle's
    shape, the ISF of every node and the ring's bias gains."""
    vdd, period, origin, crossings = cycle["vdd"], cycle["period"], cycle["origin"], cycle["crossings"]
    triples = [(node, crossings[node][index]) for node, index in LINEARITY]
    rows = schedule(kick_targets(), origin, period, START, GAP, triples)
    step_at = rows[-1][0] + 2 * period
    stop = step_at + (4 * STEP_PERIODS + 1) * period
    jobs = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        params = [("band", band), ("code", code), ("tstop", f"{stop:.6e}"),
                  ("tmax", f"{period / STEPS_PER_PERIOD:.4e}"), ("step_at", f"{step_at:.6e}"),
                  ("step_length", f"{STEP_PERIODS * period:.6e}"), ("step_n", f"{sign * STEP_VOLTS:g}"),
                  ("step_p", f"{sign * STEP_VOLTS:g}")]
        jobs[name] = pool.submit(run_bench, RING_DECK, corner, folder / f"kicks_{name}", params,
                                 {"kicks.spice": kick_sources(rows, sign)})
    runs = {}
    for name, job in jobs.items():
        _, cpu[f"kicks_{name}"] = job.result()
        runs[name] = read_waves(folder / f"kicks_{name}" / "ring.dat", RING_NODES)

    times, halves = fold.paired_edges(runs["plus"], runs["minus"], [f"v({node})" for node in RING_NODES],
                                      vdd / 2, START - period)
    kick_times = np.array([row[0] for row in rows])
    before = times < step_at
    shifts, spread = fold.ring_shifts(times[before], halves[before], kick_times, SETTLE * period)
    reference = fold.crossings(runs["plus"]["time"], fold.mean_wave(runs["plus"], runs["minus"], "v(ring)"),
                               vdd / 2, True)
    phases = fold.kick_phases(kick_times, reference, period)
    gains = bias_gain(times, halves, step_at, period, STEP_VOLTS)
    print(f"isf_kicks = {len(rows)}")
    print(f"isf_spread_ps = {spread.max() * 1e12:.4f}")
    print(f"gain_vbn_per_v = {gains[0]:.4f}")
    print(f"gain_vbp_per_v = {gains[1]:.4f}")

    h = shifts / np.array([row[3] for row in rows])
    with open(folder / "isf.txt", "w") as table:
        table.write("# node phase h_s_per_c charge_c, ISF from paired charge kicks (estimate)\n")
        for row, phase, value in zip(rows, phases, h):
            table.write(f"{row[1]} {phase:.5f} {value:.6e} {row[3]:.3e}\n")
    isf = {}
    for node in RING_NODES:
        chosen = [(phase, value) for row, phase, value in zip(rows, phases, h) if row[1] == node and row[3] == CHARGE]
        isf[node] = (np.array([item[0] for item in chosen]), np.array([item[1] for item in chosen]))
    grid = np.arange(GRID) / GRID
    spreads = {node: math.sqrt(float(np.mean(fold.periodic(*isf[node], grid) ** 2))) for node in RING_NODES}
    print("note: rms ISF by node, s/C: " + ", ".join(f"{node} {value:.0f}" for node, value in spreads.items()))

    # A kick too large to be linear or edges that disagree make every figure after them wrong
    ratios = linearity(shifts, [row[3] for row in rows])
    for index, ratio in ratios:
        print(f"note: at {rows[index][1]} twice the charge gave {ratio:.3f} times the shift")
    worst = worst_linearity([ratio for _, ratio in ratios])
    print(f"isf_linearity = {worst:.3f}")
    if abs(worst - 2) > LINEARITY_TOLERANCE * 2:
        raise BudgetError(f"budget.py: twice the charge gave {worst:.3f} times the shift, so the kicks are not linear")
    if spread.max() > SPREAD_TOLERANCE * np.abs(shifts).max():
        raise BudgetError(f"budget.py: the paired edges spread by {spread.max() * 1e12:.3f} ps after a kick")
    return {"vdd": vdd, "period": period, "origin": origin, "waves": cycle["waves"], "isf": isf, "gains": gains,
            "design": cycle["design"]}


def measure_noise(corner, folder, band, code, ring, cpu):
    """Noise currents into the ring's nodes at the cycle's points, and the DAC's frequency noise."""
    devices = ring_devices(ring["design"])
    at = ring["origin"] + np.arange(NOISE_PHASES) / NOISE_PHASES * ring["period"]
    points = [[float(np.interp(moment, ring["waves"]["time"], ring["waves"][f"v({node})"])) for node in RING_NODES]
              for moment in at]
    pairs = sensed_pairs(ring["isf"])
    noise_folder = folder / "noise"
    for name in ("ring_noise.txt", "dac_noise.txt"):
        (noise_folder / name).unlink(missing_ok=True)
    gain_n, gain_p = ring["gains"]
    _, cpu["noise"] = run_bench(NOISE_DECK, corner, noise_folder,
                                [("band", band), ("code", code), ("gain_n", f"{gain_n:.6g}"), ("gain_p", f"{gain_p:.6g}")],
                                {"held.spice": held_sources(points[0]),
                                 "noise_control.spice": noise_control(points, pairs, [vector for vector, _ in devices])})
    blocks = fold.read_noise_blocks(noise_folder / "ring_noise.txt", len(pairs), [NOISE_LOW, NOISE_HIGH])
    dac_block = fold.read_noise_blocks(noise_folder / "dac_noise.txt", 1, dac_frequencies())[0]
    print(f"noise_runs = {len(pairs)}")
    return {"devices": devices, "pairs": pairs, "blocks": blocks, "dac": block_totals(dac_block, "xdac")}


def measure_edge(corner, folder, band, code, ring, cpu):
    """The injected edge: its shape, one kick a cycle against quiet cycles, and noise at the kicks' points.
    It runs beside the ring's kicks, so its figures are returned as lines for main to print in order."""
    vdd = ring["vdd"]
    columns = EDGE_STATE + EDGE_NODES
    _, cpu["edge"] = run_bench(EDGE_DECK, corner, folder / "edge",
                               [("band", band), ("code", code), ("cycles", EDGE_SHAPE_CYCLE + 2), ("tmax", EDGE_STEP)],
                               {"kicks.spice": "* no kicks\n"})
    waves = read_waves(folder / "edge" / "edge.dat", columns)
    origin, shape = edge_shape(waves, vdd)
    targets = edge_offsets(shape)
    kicked, quiet = edge_cycles(origin, len(targets))
    rows = [(start + offset, node, 0.0, CHARGE) for start, (node, offset) in zip(kicked, targets)]
    cycles = round((max(kicked[-1], quiet[-1]) - EDGE_FIRST) / EDGE_CYCLE) + 1
    _, cpu["edge_kicks"] = run_bench(EDGE_DECK, corner, folder / "edge_kicks",
                                     [("band", band), ("code", code), ("tmax", EDGE_STEP), ("cycles", cycles)],
                                     {"kicks.spice": kick_sources(rows, 1)})
    run = read_waves(folder / "edge_kicks" / "edge.dat", columns)
    output = fold.crossings(run["time"], run["v(clk_out)"], vdd / 2, True)
    shifts, spread = fold.driven_shifts(output, kicked, quiet, EDGE_WINDOW)
    h = shifts / CHARGE
    lines = [f"edge_kicks = {len(targets)}", f"edge_spread_ps = {spread * 1e12:.4f}"]
    if spread > SPREAD_TOLERANCE * np.abs(shifts).max():
        raise BudgetError(f"budget.py: the quiet cycles' output edges spread by {spread * 1e12:.3f} ps")
    with open(folder / "edge_isf.txt", "w") as table:
        table.write("# node offset_s h_s_per_c, the injected edge's sensitivity at clk_out, kicks against quiet cycles (estimate)\n")
        for (node, offset), value in zip(targets, h):
            table.write(f"{node} {offset:.4e} {value:.6e}\n")

    vectors = {}
    for index, node in enumerate(EDGE_NODES):
        block = "refbuf" if index < EDGE_REFERENCE else "cgate"
        vectors[node] = [noise_vector(f"x{block}", device, model_name)
                         for device, model_name in subckt_devices(ring["design"], block)]
    points = [edge_held(waves, origin + offset) for _, offset in targets]
    noise_folder = folder / "edge_noise"
    (noise_folder / "edge_noise.txt").unlink(missing_ok=True)
    _, cpu["edge_noise"] = run_bench(EDGE_NOISE_DECK, corner, noise_folder, [("band", band), ("code", code)],
                                     {"held.spice": edge_held_sources(points[0]),
                                      "noise_control.spice": edge_noise_control(points, [node for node, _ in targets], vectors)})
    blocks = fold.read_noise_blocks(noise_folder / "edge_noise.txt", len(targets), [NOISE_LOW, NOISE_HIGH])
    return {"targets": targets, "h": h, "blocks": blocks, "vectors": vectors, "lines": lines}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder (default build/runs/budget/CORNER)")
    parser.add_argument("--band", type=int, help="band, with --code instead of the line search")
    parser.add_argument("--code", type=int, help="DAC code, with --band")
    args = parser.parse_args()
    if (args.band is None) != (args.code is None):
        raise BudgetError("budget.py: --band and --code go together")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "budget"
    else:
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "budget" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    started = time.monotonic()

    # operating point
    if args.band is None:
        band, code, exact, cpu["line"] = operating_point(args.corner, folder)
        print(f"lock_code_estimate = {exact:.1f}")
    else:
        band, code = args.band, args.code
    print(f"band = {band}")
    print(f"code = {code}")

    # The two kick runs and the injected edge's runs need only the free cycle, so they run side by
    # side (three ngspice runs at most, each on one thread); the ring's noise follows the kicks.
    cycle = free_cycle(args.corner, folder, band, code, cpu)
    print(f"f_mhz = {1e-6 / cycle['period']:.2f}")
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        edge_job = pool.submit(measure_edge, args.corner, folder, band, code, cycle, cpu)
        ring = measure_ring(args.corner, folder, band, code, cycle, cpu, pool)
        noise = measure_noise(args.corner, folder, band, code, ring, cpu)
        edge = edge_job.result()
    for line in edge["lines"]:
        print(line)

    # fold
    frequencies = fold.band()
    reference_period = 1e-6 / REFERENCE_MHZ
    rates = ring_rates(ring["isf"], noise["pairs"], noise["blocks"], noise["devices"], frequencies)
    rates.update(edge_rates(edge["targets"], edge["h"], edge["blocks"], edge["vectors"], frequencies,
                            {"ref": reference_period, "gate": ring["period"]}))
    rates["dac"] = np.exp(np.interp(np.log(frequencies), np.log(dac_frequencies()),
                                    np.log(np.maximum(noise["dac"], 1e-300))))
    densities = {source: fold.time_psd(frequencies, rates[source],
                                       ring["period"] if source == "gate" else reference_period) for source in SOURCES}
    jitter = {source: fold.rms_jitter(frequencies, density) for source, density in densities.items()}
    write_phase_noise(folder / "phase_noise.txt", frequencies, densities, sum(densities.values()), args.corner,
                      folder, ring["period"])

    print("note: every rj figure is an estimate, from charge-kick ISFs and .noise at frozen points of the cycle")
    for source in SOURCES:
        print(f"rj_{source}_ps = {jitter[source] * 1e12:.3f}")
    print(f"rj_ring_ps = {math.sqrt(sum(jitter[source] ** 2 for source in RING_SOURCES)) * 1e12:.3f}")
    print(f"rj_ps = {math.sqrt(sum(value ** 2 for value in jitter.values())) * 1e12:.3f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print("note: ngspice CPU, " + ", ".join(f"{name} {cpu[name]:.1f} s" for name in CPU_PARTS if name in cpu))
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    main()
