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
import model  # noqa: E402
from run import prepare, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop.sp"
TRIM_DECK = ROOT / "benches" / "trim_search.sp"
CPU_MINUTES = 60

# The run starts with the eight ring periods this much longer than the reference period
START_ERROR = 300e-12
# Reference phase step after lock, positive when the reference comes later
STEP = 300e-12
# Locked cycles before the step, cycles after it, and the bound on the whole run if lock never comes
HOLD_CYCLES = 8
AFTER_CYCLES = 10
MAX_CYCLES = 144
# Register writes during the bias step: control with skip_cal set, so that the logic takes band,
# dac_preset and trim as written
ADDRESS = {"control": 0, "band": 1, "dac_preset": 2, "trim": 3, "ki_acq": 4, "ki_fine": 5, "status": 7,
           "scale_01": 10}
SKIP_CAL = 0x08
# skip_cal also skips the gain count, so ki_fine and the band's mantissa are written as the logic's
# slope count would set them from the line's counts at this corner (model.slope_gains)
KI_ACQ = model.KI_ACQ

# The free ring is measured on the loop's own core after this start-up, for 1.5 reference periods
RING_SETTLE = 2e-9

# Internal nodes that the loop deck writes out and that a stand-in names differently
STAND_IN_NODES = {"refbuf": ("xcore.xrefbuf.ref", "xcore.xrefbuf.refb")}
FET = re.compile(r"(^|__)[np]fet")
STEP_AT = re.compile(r"^step_at_s = (\S+)", re.M)
HOLD_END = re.compile(r"^hold_end_s = (\S+)", re.M)
TRIM_CODE = re.compile(r"^trim_code = (\S+)\s*$", re.M)

RING_DECK = """\
Tutvane free-running ring on the loop's core, its controls held at a preset and injection off
.include "header.spice"
.include "design.spice"
.param ref_period={period}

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

* the loop deck's solver settings, so that the ring runs at the loop's own period
.ic v(xcore.mux_out)=0
.option method=trap klu
.save v(xcore.ring)
.tran 5p {span:.4g} 0 25p

.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(xcore.ring)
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


def register_writes(writes, reference_period, read=0):
    """Sources that write each (address, value) through the register port, one a reference cycle from
    the third cycle, each set up half a cycle before the rising edge that samples it. The address then
    stays at read."""
    def slot(index):
        return 2e-9 + (index + 2.5) * reference_period

    def source(name, node, levels, last="0"):
        points, level = ["0 0"], "0"
        for index, new in enumerate(levels + [last]):
            if new != level:
                points += [f"{slot(index):.6g} {level}", f"{slot(index) + 100e-12:.6g} {new}"]
                level = new
        return f"{name} {node} 0 pwl({' '.join(points)})"

    def bit(value, index):
        return "{vdd}" if (value >> index) & 1 else "0"

    lines = [source("vwe", "we", ["{vdd}"] * len(writes))]
    lines += [source(f"vaddr{index}", f"addr{index}", [bit(address, index) for address, _ in writes],
                     bit(read, index)) for index in range(4)]
    lines += [source(f"vwdata{index}", f"wdata{index}", [bit(value, index) for _, value in writes])
              for index in range(8)]
    return "\n".join(lines) + "\n"


def ring_deck(band, code, trim, reference_period):
    """Deck text that runs the free ring on the core at one band, code and trim."""
    def held(name, bits, value):
        return "\n".join(f"v{name}{bit} {name}{bit}_n 0 {{vdd * {1 - ((value >> bit) & 1)}}}" for bit in range(bits))

    nodes = ["clk_ref", "clk_div"] + [f"q{bit}" for bit in range(9)]
    return RING_DECK.format(
        period=f"{reference_period:.6g}", span=1.5 * reference_period + RING_SETTLE,
        controls="\n".join([held("dac", 7, code), held("band", 3, band), held("trim", 4, trim)]),
        loads="\n".join(f"cl_{node} {node} 0 2f" for node in nodes))


def ring_period(path, vdd, settle=RING_SETTLE):
    """Mean period (s) of the ring's rising edges after settle, from a wrdata table."""
    try:
        table = measure.read_table(path, columns=["time", measure.RING])
    except measure.MeasureError as problem:
        raise SystemExit(f"loop.py: {problem}") from None
    edges = measure.crossings(table["time"], table[measure.RING], vdd / 2, rising=True)
    edges = edges[edges > settle]
    if len(edges) < 5:
        raise SystemExit(f"loop.py: {path} holds {len(edges)} ring edges after {settle * 1e9:.0f} ns, "
                         "at least 5 needed")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def free_ring_error(corner, folder, band, code, trim, reference_period, stand_ins=()):
    """Eight-period error (s, positive when slow) of the loop's own ring at band and code, and the
    run's ngspice CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder.parent / f"{folder.name}.sp"
    source.write_text(ring_deck(band, code, trim, reference_period))
    deck = prepare(source, corner, folder, stand_ins=stand_ins)
    _, cpu = simulate(deck, folder, minutes=CPU_MINUTES)
    return 8 * ring_period(folder / "ring.dat", supply_of(folder / "header.spice")) - reference_period, cpu


def core_trim(corner, folder, band, code):
    """Trim code that the logic's search finds on the core's own calibration path (benches/trim_search.sp
    at band and DAC code), and the run's ngspice CPU seconds."""
    deck = prepare(TRIM_DECK, corner, folder, params=[("band", str(band)), ("code", str(code))])
    set_params(deck, [("band", str(band)), ("code", str(code))])
    log, cpu = simulate(deck, folder, minutes=CPU_MINUTES)
    return searched_trim(log), cpu


def searched_trim(log):
    """trim_code from a trim_search log; fails when it is missing or not a code of 0 to 15."""
    found = TRIM_CODE.findall(log)
    if len(found) != 1:
        raise SystemExit(f"loop.py: the trim search printed {len(found)} trim_code lines, one expected")
    try:
        value = float(found[0])
    except ValueError:
        value = -1.0
    if not 0 <= value <= 15 or value != int(value):
        raise SystemExit(f"loop.py: trim_code = {found[0]} is not a code of 0 to 15")
    return int(value)


def corrected_start(code, error, step, start_error=START_ERROR):
    """Start code moved so that the error measured at code (s, positive when slow) becomes
    start_error, at step seconds of eight-period error a code."""
    if step <= 0:
        raise SystemExit(f"loop.py: a DAC step of {step * 1e12:.1f} ps is not positive")
    return int(min(127, max(0, round(code + (error - start_error) / step))))


def model_response(blocks, cycles, folder):
    """The model's step response in ps, less its own settled level (the mean of its last half), so that
    it compares with the transistors' error less their level before the step."""
    errors = np.asarray(model.step_response(blocks, step_ps=STEP * 1e12, cycles=cycles, folder=folder))
    return errors - float(np.mean(errors[len(errors) // 2:]))


def run_deck(folder, corner, params, writes, reference_period, stand_ins):
    """Run the loop deck in folder; returns (deck path, ngspice log, CPU seconds, vdd)."""
    deck = prepare(DECK, corner, folder, params=params, stand_ins=stand_ins)
    set_params(deck, params)
    (folder / "registers.spice").write_text("* register writes, made by sim/loop.py\n"
                                            + register_writes(writes, reference_period, ADDRESS["status"]))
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
    parser.add_argument("--band", type=int, help="band, with --preset instead of the block measurement")
    parser.add_argument("--preset", type=int, help="DAC preset code, with --band")
    parser.add_argument("--trim", type=int, help="TDC trim (default: the block measurement's)")
    parser.add_argument("--ki-acq", type=int, help="ki_acq to write, with --band")
    parser.add_argument("--ki-fine", type=int, help="ki_fine to write, with --band")
    parser.add_argument("--scale", type=int, help="the band's gain mantissa to write, with --band")
    parser.add_argument("--hold", type=int, default=HOLD_CYCLES, help="locked cycles before the step")
    parser.add_argument("--no-step", action="store_true", help="end after the held cycles, with no step")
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
    if (args.band is None) != (args.preset is None):
        raise SystemExit("loop.py: --band and --preset go together")
    gains = {"ki_acq": args.ki_acq, "ki_fine": args.ki_fine, "scale": args.scale}
    if args.band is None and any(value is not None for value in gains.values()):
        raise SystemExit("loop.py: --ki-acq, --ki-fine and --scale go with --band")
    if args.hold < 1:
        raise SystemExit(f"loop.py: --hold {args.hold} holds no locked cycle")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "loop"
    else:
        name = args.corner + ("" if args.ref_mhz == 100 else f"_{args.ref_mhz:g}mhz")
        name += "".join(f"_{block}" for block in stand_ins)
        folder = Path(args.out) if args.out else ROOT / "build" / "runs" / "loop" / name
    reference_period = 1e-6 / args.ref_mhz
    params = [tuple(item.split("=", 1)) for item in args.param]
    step = 0.0 if args.no_step else STEP
    params += [("ref_mhz", f"{args.ref_mhz:g}"), ("cycles", str(args.cycles)), ("step", f"{step * 1e12:g}p"),
               ("hold_cycles", str(args.hold)), ("after_cycles", str(AFTER_CYCLES))]
    started = time.monotonic()

    # block measurements at the corner: band, preset and trim
    blocks, cpu_blocks = None, 0.0
    if args.band is None:
        blocks = model.measure_blocks(args.corner, folder / "blocks", args.ref_mhz, START_ERROR * 1e12)
        band, preset = blocks.band, blocks.start_code
        cpu_blocks = blocks.cpu_s
        print(f"lock_code_estimate = {blocks.lock_code:.1f}")
        print(f"dac_step_ps = {blocks.dac_step_ps:.1f}")
        print(f"model_start_code = {preset}")

        # The line bench has no TDC on the ring, so the code is checked once on the core itself
        error, cpu = free_ring_error(args.corner, folder / "ring", band, preset, blocks.trim, reference_period,
                                     stand_ins)
        cpu_blocks += cpu
        print(f"ring_error_ps = {error * 1e12:.1f} at code {preset}")
        preset = corrected_start(preset, error, blocks.dac_step_ps * 1e-12)

        # The TDC bench's trim can differ from the core's calibration path by a few codes, so the
        # trim is searched on the core as the logic does it, at the lock code, without stand-ins
        # (the stand-ins lack the nodes that its bench reads).
        if args.trim is not None:
            trim = args.trim
        elif stand_ins:
            trim = blocks.trim
        else:
            lock_code = int(min(127, max(0, round(preset + START_ERROR * 1e12 / blocks.dac_step_ps))))
            trim, cpu = core_trim(args.corner, folder / "trim", band, lock_code)
            cpu_blocks += cpu
            print(f"model_trim = {blocks.trim}")
    else:
        band, preset, trim = args.band, args.preset, args.trim
    print(f"preset_band = {band}")
    print(f"preset_code = {preset}")
    print(f"blocks_cpu_s = {cpu_blocks:.1f}")
    writes = [(ADDRESS["control"], SKIP_CAL), (ADDRESS["band"], band), (ADDRESS["dac_preset"], preset)]
    if trim is not None:
        print(f"trim = {trim}")
        writes.append((ADDRESS["trim"], trim))
    if blocks is not None:
        gains = {"ki_acq": KI_ACQ, "ki_fine": blocks.parameters["ki_fine"], "scale": blocks.parameters["scale"]}
        gain = model.acquisition_gain(blocks.dac_step_ps, blocks.tdc_step_ps, KI_ACQ, gains["scale"])
        print(f"acquisition_scale = {gains['scale']}")
        print(f"acquisition_gain = {gain:.3f}")
    for name in ("ki_acq", "ki_fine"):
        if gains[name] is not None:
            print(f"{name} = {gains[name]}")
            writes.append((ADDRESS[name], gains[name]))
    if gains["scale"] is not None:
        if blocks is None:
            print(f"scale = {gains['scale']}")
        writes.append((ADDRESS["scale_01"] + band // 2, gains["scale"] | gains["scale"] << 4))

    # closed loop
    deck, log, cpu_loop, vdd = run_deck(folder, args.corner, params, writes, reference_period, stand_ins)
    mosfets = count_mosfets(deck, folder / "design.spice")
    command = [sys.executable, str(ROOT / "sim" / "measure.py"), str(folder / "loop.dat"), "--vdd", str(vdd)]
    cpu_model = 0.0
    if args.no_step:
        if not HOLD_END.search(log):
            print("loop.py: lock never came, so the run held no locked cycles", file=sys.stderr)
    elif not STEP_AT.search(log):
        print("loop.py: lock never came, so the reference took no phase step", file=sys.stderr)
    elif blocks is None:
        command += ["--step-ps", f"{STEP * 1e12:g}"]
        print("loop.py: no block measurement, so agree_pct is not measured", file=sys.stderr)
    else:
        command += ["--step-ps", f"{STEP * 1e12:g}"]
        before = os.times()
        response = model_response(blocks, AFTER_CYCLES - 1, folder / "model")
        after = os.times()
        cpu_model = sum(after[:4]) - sum(before[:4])
        (folder / "model_response.txt").write_text(
            "# model eight-period error after the step less its settled level, ps a cycle\n"
            + "".join(f"{value:.2f}\n" for value in response))
        command += ["--model", str(folder / "model_response.txt")]
    measured = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(measured.stdout)
    sys.stderr.write(measured.stderr)
    print(f"mosfets = {mosfets}")
    print(f"loop_cpu_s = {cpu_loop:.1f}")
    print(f"model_cpu_s = {cpu_model:.1f}")
    print(f"cpu_s = {cpu_blocks + cpu_loop + cpu_model:.1f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    if measured.returncode != 0:
        raise SystemExit(f"loop.py: measure.py failed on {folder / 'loop.dat'}")


if __name__ == "__main__":
    main()
