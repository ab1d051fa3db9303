#!/usr/bin/env python3
"""Closed-loop run of benches/loop.sp at one corner: lock from a preset, a reference phase step, and the
loop's lock, jitter, step-response and power figures."""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from run import prepare, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
CPU_MINUTES = 60
RATIO = 8

# The run starts with the eight ring periods this much longer than the reference period
START_ERROR = 300e-12
# Reference phase step after lock, positive when the reference comes later
STEP = 300e-12
# Locked cycles before the step, cycles after it, and the bound on the whole run if lock never comes
HOLD_CYCLES = 10
AFTER_CYCLES = 10
MAX_CYCLES = 96
# Register preset of the TDC trim, until the trim comes from a measurement at the corner
TRIM_PRESET = 6

# Free-running ring measurement: the first band pair, the codes measured in a candidate band, and
# the start-up left out before the ring's period is taken
FIRST_BANDS = (3, 5)
BAND_CODES = (16, 64, 112)
RING_SETTLE = 2e-9
# Internal nodes that the loop deck writes out and that a stand-in names differently
STAND_IN_NODES = {"refbuf": ("xcore.xrefbuf.ref", "xcore.xrefbuf.refb")}
FET = re.compile(r"(^|__)[np]fet")
STEP_AT = re.compile(r"^step_at_s = (\S+)", re.M)

RING_DECK = """\
Tutvane free-running ring at preset points: the loop's core with its controls held, injection off
.include "header.spice"
.include "design.spice"
.param ref_period={period}
.csparam vdd={{vdd}}

vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 2n 100p 100p {{ref_period/2-100p}} {{ref_period}})
rref ref_source ref_in 50

* controls, active low at the core: bias on, divider running, injection, calibration and gate off
{controls}
vbias bias_en_n 0 0
vinj inj_en_n 0 {{vdd}}
vcal cal_n 0 {{vdd}}
vdivrst div_rst_n_n 0 0
vgate gate_en_n 0 {{vdd}}

xcore ref_in dac0_n dac1_n dac2_n dac3_n dac4_n dac5_n dac6_n band0_n band1_n band2_n
+ trim0_n trim1_n trim2_n trim3_n bias_en_n inj_en_n cal_n div_rst_n_n gate_en_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 clk_ref clk_div clk_out vdda vddd 0 tutvane_core
cload clk_out 0 250f
{loads}

.ic v(xcore.mux_out)=0
.option method=trap
.save v(xcore.ring)

.control
set wr_singlescale
set wr_vecnames
{points}
quit
.endc
.end
"""


def logical_lines(path, follow=True, seen=None):
    """SPICE lines of a file (and its includes if follow), continuations joined, comments dropped."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen or not path.is_file():
        return
    seen.add(path)
    line = ""
    for raw in path.read_text(errors="replace").splitlines() + [""]:
        text = raw.split("$ ")[0].rstrip()
        if text.startswith("+"):
            line += " " + text[1:]
            continue
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            if follow:
                included = Path(words[1].strip("\"'"))
                yield from logical_lines(included if included.is_absolute() else path.parent / included, follow, seen)
        elif words:
            yield line
        line = "" if text.lstrip().startswith("*") else text.strip()


def instance_target(words):
    """Subcircuit or model name of an X line: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def count_mosfets(deck, design):
    """MOSFET instances under the deck's top level, each X line of a kit fet counted once."""
    bodies, top, current = {}, [], None
    for path, follow in ((design, True), (deck, False)):
        for line in logical_lines(path, follow):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = bodies.setdefault(words[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                (top if current is None else current).append(instance_target(words))

    memo = {}

    def inside(name, trail=()):
        if name in memo:
            return memo[name]
        if name in trail:
            raise SystemExit(f"loop.py: subcircuit {name} instantiates itself")
        memo[name] = sum(weight(target, trail + (name,)) for target in bodies.get(name, []))
        return memo[name]

    def weight(target, trail=()):
        if FET.search(target):
            return 1
        return inside(target, trail) if target in bodies else 0

    return sum(weight(target) for target in top)


def code_for(points, mhz):
    """DAC code giving mhz, or None outside the band's reach. Three or more points take a quadratic
    through them, because the ring's frequency bends over with the DAC current; two take a line."""
    codes = np.array([code for code, _ in points], dtype=float)
    freqs = np.array([f for _, f in points], dtype=float)
    if not freqs.min() <= mhz <= freqs.max() or len(points) < 2:
        return None
    fit = np.polyfit(codes, freqs, 2 if len(points) >= 3 else 1)
    fit[-1] -= mhz
    roots = [root.real for root in np.atleast_1d(np.roots(fit))
             if abs(root.imag) < 1e-9 and codes.min() - 1e-9 <= root.real <= codes.max() + 1e-9]
    return min(roots) if roots else None


def choose_preset(table, reference_period, ratio=RATIO, start_error=START_ERROR):
    """(band, preset code, estimated lock code): the band whose mid code lies nearest the target, among
    those that reach both the target and the frequency with start_error of eight-period error."""
    target = ratio / reference_period / 1e6
    start = ratio / (reference_period + start_error) / 1e6
    fits = [(abs(dict(points).get(64, points[len(points) // 2][1]) - target), band)
            for band, points in table.items()
            if code_for(points, target) is not None and code_for(points, start) is not None]
    if not fits:
        raise SystemExit(f"loop.py: no band reaches both {start:.1f} and {target:.1f} MHz")
    band = min(fits)[1]
    return band, round(code_for(table[band], start)), code_for(table[band], target)


def band_estimate(low, high, target):
    """Band whose mid code should lie nearest target (MHz), from the mid-code frequencies of two bands
    (band, MHz), since adjacent bands are a near-constant ratio apart."""
    (band_low, f_low), (band_high, f_high) = low, high
    if f_low <= 0 or f_high <= 0 or band_low == band_high:
        raise SystemExit("loop.py: the first two ring points give no band ratio")
    ratio = (f_high / f_low) ** (1 / (band_high - band_low))
    if ratio <= 1:
        raise SystemExit(f"loop.py: the ring does not speed up from band {band_low} to {band_high}")
    return int(min(7, max(0, round(band_low + np.log(target / f_low) / np.log(ratio)))))


def next_band(band, points, reference_period, ratio=RATIO, start_error=START_ERROR):
    """The band to measure next, or None when this band reaches both the start and the target."""
    freqs = [f for _, f in points]
    if ratio / reference_period / 1e6 > max(freqs):
        return band + 1 if band < 7 else None
    if ratio / (reference_period + start_error) / 1e6 < min(freqs):
        return band - 1 if band > 0 else None
    return None


def ring_frequency(path, vdd, settle=RING_SETTLE):
    """Mean frequency (MHz) of the ring's rising edges after settle, from a wrdata table."""
    try:
        table = measure.read_table(path, columns=["time", measure.RING])
    except measure.MeasureError as problem:
        raise SystemExit(f"loop.py: {problem}") from None
    edges = measure.crossings(table["time"], table[measure.RING], vdd / 2, rising=True)
    edges = edges[edges > settle]
    if len(edges) < 5:
        raise SystemExit(f"loop.py: {path} holds {len(edges)} ring edges after {settle * 1e9:.0f} ns, "
                         "at least 5 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def ring_deck(points, reference_period, trim=TRIM_PRESET):
    """Deck text that runs the free ring at each (band, code) and writes ring_B_C.dat."""
    def held(name, bits, value):
        return "\n".join(f"v{name}{bit} {name}{bit}_n 0 {{vdd * {1 - ((value >> bit) & 1)}}}" for bit in range(bits))

    nodes = ["clk_ref", "clk_div"] + [f"q{bit}" for bit in range(9)]
    lines = []
    span = 1.5 * reference_period + RING_SETTLE
    for band, code in points:
        for bit in range(3):
            lines.append(f"alter vband{bit} dc = {1 - ((band >> bit) & 1)} * vdd")
        for bit in range(7):
            lines.append(f"alter vdac{bit} dc = {1 - ((code >> bit) & 1)} * vdd")
        lines += [f"tran 5p {span:.4g} 0 25p", f"wrdata ring_{band}_{code}.dat v(xcore.ring)", "destroy all"]
    return RING_DECK.format(
        period=f"{reference_period:.6g}",
        controls="\n".join([held("dac", 7, 64), held("band", 3, 0), held("trim", 4, trim)]),
        loads="\n".join(f"cl_{node} {node} 0 2f" for node in nodes),
        points="\n".join(lines))


def ring_points(points, corner, folder, reference_period, stand_ins):
    """{(band, code): MHz} of the free-running ring, and ngspice's CPU seconds, from one run."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder.parent / f"{folder.name}.sp"
    source.write_text(ring_deck(points, reference_period))
    deck = prepare(source, corner, folder, stand_ins=stand_ins)
    _, cpu = simulate(deck, folder, minutes=CPU_MINUTES)
    vdd = supply_of(folder / "header.spice")
    return {(band, code): ring_frequency(folder / f"ring_{band}_{code}.dat", vdd) for band, code in points}, cpu


def presets(corner, folder, reference_period, stand_ins=()):
    """Band, DAC preset and trim for a start with START_ERROR of eight-period error, from short runs
    of the free ring at the corner; returns (band, preset, trim, lock code estimate, CPU seconds)."""
    target = RATIO / reference_period / 1e6
    first, cpu = ring_points([(band, 64) for band in FIRST_BANDS], corner, folder / "ring_0", reference_period,
                             stand_ins)
    low, high = ((band, first[(band, 64)]) for band in FIRST_BANDS)
    band = band_estimate(low, high, target)
    table, tried = {}, set()
    while band is not None and band not in tried:
        tried.add(band)
        found, spent = ring_points([(band, code) for code in BAND_CODES], corner,
                                   folder / f"ring_{len(tried)}", reference_period, stand_ins)
        cpu += spent
        table[band] = sorted((code, mhz) for (_, code), mhz in found.items())
        for code, mhz in table[band]:
            print(f"ring band {band} code {code}: f_mhz = {mhz:.1f}")
        band = next_band(band, table[band], reference_period)
    chosen, preset, lock_code = choose_preset(table, reference_period)
    return chosen, preset, TRIM_PRESET, lock_code, cpu


def model_step_response(corner, reference_period):
    """The model's eight-period error after a STEP phase step, cycle by cycle in ps, or None while
    sim/model.py does not exist."""
    if not (ROOT / "sim" / "model.py").is_file():
        return None
    import model
    return model.step_response(corner, reference_period=reference_period, step=STEP)


def run_deck(folder, corner, params, stand_ins):
    """Run the loop deck in folder; returns (deck path, ngspice log, CPU seconds, vdd)."""
    deck = prepare(DECK, corner, folder, params=params, stand_ins=stand_ins)
    set_params(deck, params)
    for block in stand_ins:
        if block in STAND_IN_NODES:
            ours, theirs = STAND_IN_NODES[block]
            deck.write_text(deck.read_text().replace(f"v({ours})", f"v({theirs})"))
    (folder / "loop.dat").unlink(missing_ok=True)
    log, cpu = simulate(deck, folder, minutes=CPU_MINUTES)
    return deck, log, cpu, supply_of(folder / "header.spice")


def set_params(deck, params):
    """Give the deck's own .param defaults the run's values, since its cards follow the header."""
    text = deck.read_text()
    for name, value in params:
        text, found = re.subn(rf"^(\.param\b.*?\b{re.escape(name)}\s*=\s*)\S+", rf"\g<1>{value}", text,
                              flags=re.M | re.I)
        if not found:
            raise SystemExit(f"loop.py: the deck has no .param {name}")
    deck.write_text(text)


def supply_of(header):
    found = re.search(r"^\.param\s+vdd\s*=\s*\{?\s*([0-9.eE+-]+)", header.read_text(), re.M)
    if not found:
        raise SystemExit(f"loop.py: no .param vdd in {header}")
    return float(found[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ref-mhz", type=float, default=100.0, help="reference frequency (MHz)")
    parser.add_argument("--stand-in", default="", help="comma-separated blocks taken from model/standins/")
    parser.add_argument("--cycles", type=int, default=MAX_CYCLES, help="reference cycles at most")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for the deck")
    parser.add_argument("--out", help="run folder (default build/runs/loop/CORNER[_REFMHZ][_stand-ins])")
    args = parser.parse_args()

    stand_ins = [name for name in args.stand_in.split(",") if name]
    if stand_ins and "SIGNOFF_NETLIST" in os.environ:
        raise SystemExit("loop.py: behavioural stand-ins never run under sign-off")
    if not 75 <= args.ref_mhz <= 100:
        raise SystemExit(f"loop.py: the reference runs at 75 to 100 MHz, not {args.ref_mhz:g}")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        name = args.corner + ("" if args.ref_mhz == 100 else f"_{args.ref_mhz:g}mhz")
        name += "".join(f"_{block}" for block in stand_ins)
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "loop" / name
    reference_period = 1e-6 / args.ref_mhz
    params = [tuple(item.split("=", 1)) for item in args.param]
    params += [("ref_mhz", f"{args.ref_mhz:g}"), ("cycles", str(args.cycles)), ("step", f"{STEP * 1e12:g}p"),
               ("hold_cycles", str(HOLD_CYCLES)), ("after_cycles", str(AFTER_CYCLES))]
    started = time.monotonic()

    # preset from the free ring, unless given
    cpu_blocks = 0.0
    if not any(name in ("band", "dac_preset") for name, _ in params):
        band, preset, trim, lock_code, cpu_blocks = presets(args.corner, folder / "blocks", reference_period,
                                                            stand_ins)
        print(f"preset_band = {band}")
        print(f"preset_code = {preset}")
        print(f"lock_code_estimate = {lock_code:.1f}")
        print(f"trim = {trim}")
        params += [("band", str(band)), ("dac_preset", str(preset)), ("trim", str(trim))]
    print(f"blocks_cpu_s = {cpu_blocks:.1f}")

    # closed loop
    deck, log, cpu_loop, vdd = run_deck(folder, args.corner, params, stand_ins)
    mosfets = count_mosfets(deck, folder / "design.spice")
    command = [sys.executable, str(ROOT / "sim" / "measure.py"), str(folder / "loop.dat"), "--vdd", str(vdd)]
    if STEP_AT.search(log):
        command += ["--step-ps", f"{STEP * 1e12:g}"]
        response = model_step_response(args.corner, reference_period)
        if response is not None:
            (folder / "model_response.txt").write_text(
                "# model eight-period error after the step, ps a cycle\n" + "".join(f"{value}\n" for value in response))
            command += ["--model", str(folder / "model_response.txt")]
        else:
            print("loop.py: no sim/model.py yet, so agree_pct is not measured", file=sys.stderr)
    else:
        print("loop.py: lock never came, so the reference took no phase step", file=sys.stderr)
    measured = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(measured.stdout)
    sys.stderr.write(measured.stderr)
    print(f"mosfets = {mosfets}")
    print(f"loop_cpu_s = {cpu_loop:.1f}")
    print(f"cpu_s = {cpu_blocks + cpu_loop:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    if measured.returncode != 0:
        raise SystemExit(f"loop.py: measure.py failed on {folder / 'loop.dat'}")


if __name__ == "__main__":
    main()
